# Sizer runs against sign-off's

Made by `make benchmark` (runs/benchmark.py) at commit 418676d, one command after the other on the same machine, each with every core. Both ran bench hold, read, write and drv at the 15 corners without mismatch and bench drv at 50 fixed seeds at tt_27, on the schematic of the same sizing.

| command | wall time (s) |
|---|---|
| `signoff sim signoff/bitcell.toml hold read write drv --schematic` | 33.8 |
| `garvis characterise --samples 50` | 12.8 |

The sizer's runs took 2.64 times less wall time.

| row | where | signoff sim (mV) | garvis characterise (mV) | difference (mV) |
|---|---|---|---|---|
| hold_snm | tt_27 | 712.38 | 712.32 | -0.06 |
| hold_snm | ff_125 | 631.63 | 631.61 | -0.02 |
| read_snm | tt_27 | 314.13 | 314.13 | -0.00 |
| read_snm | sf_125 | 236.04 | 236.03 | -0.01 |
| write_trip | tt_27 | 727.51 | 727.51 | +0.00 |
| write_trip | fs_125 | 611.06 | 611.06 | -0.00 |
| drv_corners | tt_27 | 199.89 | 199.89 | -0.00 |
| drv_corners | fs_125 | 451.29 | 451.29 | +0.00 |
| drv_mc | tt_27 sample 41, the worst | 323.38 | 323.38 | +0.00 |

The table shows each row at tt_27 and at its worst corner, and the worst DRV sample. All 110 figures that the two runs have in common were compared, and the largest difference is 0.25 mV (hold_snm at ss_m40), within the 2 mV allowed.
