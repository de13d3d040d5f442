# Standby leakage of the 16x16

Made by `python -m garvis.arrayleakage --netlist /tmp/tmp.Ao5xA7hOpL/main/build/signoff/array/netlists/garvis_array16x16.spice --workers 4` at commit 1fafcef with local changes, on the rc-extracted 16x16 that sign-off extracts for the arrays' configuration. The 45 runs took 162 s with 4 workers.

The array holds a checkerboard with every wordline on VSS and every bitline at the supply. The standby supply is each corner's highest bitcell DRV over the 50 samples of bench gap plus 50 mV, from the strict gap table of the sign-off step of .ci/run at commit 5e80803. The set is the lowest canary set of the standby power table of the canary configuration, where the lone bitcell's leakage (schematic, bench leakage) was measured. Per cell is the array's supply current over 256. The taps and edges hold no device, so the array's current over 256 should equal the lone cell's, and the columns of the difference are the second method for both benches. The lone cell's figures are printed to four digits.

| corner | standby supply (mV) | array at it (nA) | at 1.8 V (nA) | per cell (pA) | lone cell (pA) | array less lone (%) | set (mV) | array at the set (nA) | per cell (pA) | lone cell (pA) | array less lone (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 373.58 | 1.183 | 11.19 | 43.71 | 43.71 | +0.00 | 463.11 | 1.382 | 5.397 | 5.397 | +0.00 |
| tt_m40 | 311.38 | 0.0008086 | 0.3253 | 1.271 | 1.271 | -0.03 | 430.57 | 0.001067 | 0.004169 | 0.004169 | +0.00 |
| tt_125 | 444.68 | 407.9 | 1522 | 5945 | 5946 | -0.01 | 520.53 | 444.4 | 1736 | 1736 | +0.01 |
| ss_27 | 343.12 | 0.1523 | 1.483 | 5.795 | 5.795 | -0.01 | 417.17 | 0.1695 | 0.6622 | 0.6622 | -0.01 |
| ss_m40 | 279.64 | 5.526e-05 | 0.469 | 1.832 | 1.832 | -0.00 | 401.86 | 6.959e-05 | 0.0002718 | 0.0002718 | +0.02 |
| ss_125 | 423.10 | 109.3 | 355.5 | 1388 | 1388 | +0.03 | 466.93 | 114.1 | 445.7 | 445.7 | -0.00 |
| ff_27 | 393.90 | 8.616 | 97.49 | 380.8 | 380.8 | +0.00 | 514.78 | 10.98 | 42.89 | 42.89 | -0.01 |
| ff_m40 | 334.23 | 0.01226 | 0.8701 | 3.399 | 3.399 | -0.01 | 476.50 | 0.01856 | 0.07251 | 0.07251 | -0.00 |
| ff_125 | 458.64 | 1402 | 6014 | 2.349e+04 | 2.35e+04 | -0.03 | 576.03 | 1625 | 6346 | 6346 | -0.00 |
| sf_27 | 216.16 | 0.05611 | 0.8907 | 3.479 | 3.479 | +0.01 | 509.04 | 0.09795 | 0.3826 | 0.3826 | +0.00 |
| sf_m40 | 226.32 | 0.0001014 | 0.3063 | 1.196 | 1.196 | +0.03 | 530.10 | 0.0002017 | 0.0007878 | 0.0007878 | +0.00 |
| sf_125 | 268.21 | 39.54 | 220.1 | 859.9 | 859.9 | +0.00 | 484.16 | 51.91 | 202.8 | 202.8 | -0.01 |
| fs_27 | 560.20 | 37.09 | 161.8 | 632.1 | 632.1 | -0.01 | 560.72 | 37.11 | 145 | 145 | -0.02 |
| fs_m40 | 518.31 | 0.1451 | 1.799 | 7.027 | 7.027 | +0.00 | 524.36 | 0.1469 | 0.5739 | 0.5739 | +0.00 |
| fs_125 | 610.99 | 2989 | 7821 | 3.055e+04 | 3.056e+04 | -0.03 | 616.23 | 3004 | 1.173e+04 | 1.173e+04 | +0.04 |

The highest standby current is 2989 nA at fs_125.
