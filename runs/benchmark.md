# Sizer runs against sign-off's

Made by `make benchmark` (runs/benchmark.py) at commit cfc114f, one command after the other on the same machine, each with every core. Both ran bench hold, read, write and drv at the 15 corners without mismatch and bench drv at 50 fixed seeds at tt_27, on the schematic of the same sizing.

| command | wall time (s) |
|---|---|
| `signoff sim signoff/bitcell.toml hold read write drv --schematic` | 54.1 |
| `garvis characterise --samples 50` | 20.5 |

The sizer's runs took 2.64 times less wall time.

| row | where | signoff sim (mV) | garvis characterise (mV) | difference (mV) |
|---|---|---|---|---|
| hold_snm | tt_27 | 711.31 | 711.29 | -0.02 |
| hold_snm | sf_125 | 631.98 | 631.93 | -0.05 |
| read_snm | tt_27 | 358.85 | 358.82 | -0.03 |
| read_snm | sf_125 | 276.05 | 276.02 | -0.03 |
| write_trip | tt_27 | 700.71 | 700.71 | -0.00 |
| write_trip | fs_125 | 567.55 | 567.55 | +0.00 |
| drv_corners | tt_27 | 185.77 | 185.77 | -0.00 |
| drv_corners | fs_125 | 437.19 | 437.19 | -0.00 |
| drv_mc | tt_27 sample 47, the worst | 288.48 | 288.48 | +0.00 |

The largest difference is 0.05 mV, within the 2 mV allowed.
