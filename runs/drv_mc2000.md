# DRV over 2000 Monte Carlo samples

Made by `make mc2000 (python -m garvis.montecarlo --samples 2000)` from samples run at commit ed9be5f: bench drv's deck on the extracted bitcell, as sign-off's drv bench runs it, at tt_27 and at the corner with the highest DRV without mismatch, seeds 1 to 2000. Each state's DRV is where its own lobe of the butterfly closes, found on the sign-off grid around the crossing; the DRV is the higher of the two. The samples are in `runs/drv_mc2000.csv` and the histogram is `runs/drv_mc2000.svg`, both written by `garvis/montecarlo.py`.

| corner | DRV without mismatch (mV) | samples | mean (mV) | sigma (mV) | worst (mV) | 50% (mV) | 90% (mV) | 99% (mV) | 99.9% (mV) | wall time |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 199.89 | 2000 | 229.75 | 32.81 | 346.95 (seed 1707) | 228.36 | 272.96 | 308.95 | 327.71 | 9.9 min |
| fs_125 | 451.30 | 2000 | 476.15 | 31.78 | 597.04 (seed 1707) | 474.50 | 518.23 | 553.96 | 577.62 | 8.7 min |

The wall time is that of the runs that made the samples, summed over restarts, on 8 cores.

At tt_27, 1993 samples kept one state down to 50 mV, the grid's foot, which is written as that state's DRV (a bound, not a figure), 0 lay above 500 mV, and 0 held a state above 800 mV, so their grid was raised.
At fs_125, 1564 samples kept one state down to 50 mV, the grid's foot, which is written as that state's DRV (a bound, not a figure), 428 lay above 500 mV, and 0 held a state above 800 mV, so their grid was raised.

## DRV model against Monte Carlo

Each corner is fitted on its first 200 seeds at most. mu0 and sigma0 are the mean and sample standard deviation of hold SNM at the lower reference supply V0, and k is the slope of SNM against supply from the regression of each sample's DRV on its SNM at V0. The model's DRV is the median of the worst of N cells (p = 0.5), the fair comparison with a single Monte Carlo draw of N cells. The Monte Carlo figure is the worst DRV of the first N seeds, and the model's error is the model less Monte Carlo, over Monte Carlo.

### tt_27

Fitted on the first 200 of 2000 seeds at V0 = 200.00 mV. mu0 = -6.63 mV and sigma0 = 10.16 mV. k = 0.3349 mV/mV by regression and 0.4486 mV/mV as the median two-point slope.

| N | model DRV (mV) | Monte Carlo worst (mV) | seed |
|---|---|---|---|
| 50 | 286.68 | 323.38 | 41 |
| 256 | 304.22 | 337.80 | 163 |
| 2000 | 322.75 | 346.95 | 1707 |
| 16384 | 339.09 | | |
| 131072 | 353.48 | | |

The model's error is -11.3% at N = 50 and -7.0% at N = 2000.

### fs_125

Fitted on the first 200 of 2000 seeds at V0 = 460.00 mV. mu0 = -5.15 mV and sigma0 = 13.57 mV. k = 0.4632 mV/mV by regression and 0.5567 mV/mV as the median two-point slope.

| N | model DRV (mV) | Monte Carlo worst (mV) | seed |
|---|---|---|---|
| 50 | 535.71 | 560.75 | 41 |
| 256 | 552.64 | 574.44 | 163 |
| 2000 | 570.54 | 597.04 | 1707 |
| 16384 | 586.33 | | |
| 131072 | 600.22 | | |

The model's error is -4.5% at N = 50 and -4.4% at N = 2000.

The fits of 2 corners took 1.5 ms.
