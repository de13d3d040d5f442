# DRV over 2000 Monte Carlo samples

Made by `make mc2000 (python -m garvis.montecarlo --samples 2000)` from samples run at commit b5f8fe2: bench drv's deck on the extracted bitcell, as sign-off's drv bench runs it, at tt_27 and at the corner with the highest DRV without mismatch, seeds 1 to 2000. Each state's DRV is where its own lobe of the butterfly closes, found on the sign-off grid around the crossing; the DRV is the higher of the two. The samples are in `runs/drv_mc2000.csv` and the histogram is `runs/drv_mc2000.svg`, both written by `garvis/montecarlo.py`.

| corner | DRV without mismatch (mV) | samples | mean (mV) | sigma (mV) | worst (mV) | 50% (mV) | 90% (mV) | 99% (mV) | 99.9% (mV) | wall time |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 185.77 | 2000 | 211.73 | 31.18 | 336.32 (seed 1447) | 211.72 | 251.84 | 287.31 | 311.15 | 13.4 min |
| fs_125 | 437.19 | 2000 | 460.65 | 29.12 | 568.18 (seed 905) | 460.91 | 497.25 | 534.25 | 555.12 | 11.7 min |

The wall time is that of the runs that made the samples, summed over restarts, on 8 cores.

At tt_27, 1994 samples kept one state down to 50 mV, the grid's foot, which is written as that state's DRV (a bound, not a figure), 0 lay above 500 mV, and 0 held a state above 800 mV, so their grid was raised.
At fs_125, 1554 samples kept one state down to 50 mV, the grid's foot, which is written as that state's DRV (a bound, not a figure), 167 lay above 500 mV, and 0 held a state above 800 mV, so their grid was raised.

## DRV model against Monte Carlo

Each corner is fitted on its first 200 seeds at most. mu0 and sigma0 are the mean and sample standard deviation of hold SNM at the lower reference supply V0, and k is the slope of SNM against supply from the regression of each sample's DRV on its SNM at V0. The model's DRV is the median of the worst of N cells (p = 0.5), the fair comparison with a single Monte Carlo draw of N cells. The Monte Carlo figure is the worst DRV of the first N seeds, and the model's error is the model less Monte Carlo, over Monte Carlo.

### tt_27

Fitted on the first 200 of 2000 seeds at V0 = 190.00 mV. mu0 = -5.47 mV and sigma0 = 10.51 mV. k = 0.3820 mV/mV by regression and 0.4759 mV/mV as the median two-point slope.

| N | model DRV (mV) | Monte Carlo worst (mV) | seed |
|---|---|---|---|
| 50 | 264.98 | 274.65 | 1 |
| 256 | 280.88 | 311.15 | 163 |
| 2000 | 297.69 | 336.32 | 1447 |
| 16384 | 312.52 | | |
| 131072 | 325.57 | | |

The model's error is -3.5% at N = 50 and -11.5% at N = 2000.

### fs_125

Fitted on the first 200 of 2000 seeds at V0 = 440.00 mV. mu0 = -6.18 mV and sigma0 = 11.80 mV. k = 0.4448 mV/mV by regression and 0.5561 mV/mV as the median two-point slope.

| N | model DRV (mV) | Monte Carlo worst (mV) | seed |
|---|---|---|---|
| 50 | 512.39 | 516.53 | 1 |
| 256 | 527.73 | 548.98 | 221 |
| 2000 | 543.94 | 568.18 | 905 |
| 16384 | 558.23 | | |
| 131072 | 570.81 | | |

The model's error is -0.8% at N = 50 and -4.3% at N = 2000.

The fits of 2 corners took 2.7 ms.
