# CI times

Measured with `bash .ci/run` on a clean clone of commit bcd5373, with CI=true and an empty HOME,
on this workplace's 8-core machine. The run took 11 min 42 s of wall time and 33 min 40 s of CPU
time (user and system). The 2-core column divides each step's CPU time by two where the step
runs in parallel, and never goes under the step's longest single run.

| Step | Runs | Wall on 8 cores | Projected on 2 cores | Budget on 2 cores |
|---|---|---|---|---|
| install (venv and pip) | | 33 s | 33 s | |
| build: netlists, layouts, benches | | 2 s | 2 s | 2 min |
| pytest (225 tests, one process), with the extraction of the two cells | | 3 min 2 s | 3 min 2 s | 3 min |
| of which the retention agreement cases in ngspice (three in `tests/test_agreement.py`) | | about 1 min 50 s | about 1 min 50 s | 5 min |
| drc, lvs, pex, lef of three cells | | 13 s | 30 s | 2 min |
| `hold`, `read`, `write` at 15 corners | 45 | 103 s of CPU | 1 min | 1 min |
| `drv`, 50 samples at tt_27 and 15 corners | 65 | 506 s of CPU | 4 min 15 s | 3 min |
| `canary` at 15 corners | 15 | 1183 s of CPU, 402 s for ss_m40 | 10 min | 8 min (60 s a corner) |
| total | | 11 min 42 s | about 20 min | 55 min |

The `canary` bench settles every cell for 1e4 s, because at ss_m40 a canary's VVDD is still
sagging 100 s after the write and its high sets take thousands of seconds to flip. Twelve corners
take 20 to 36 s a run, while the -40 C corners took 36 s (ff_m40), 109 s (fs_m40), 112 s
(tt_m40), 263 s (sf_m40) and 402 s (ss_m40). The ss_m40 run alone sets the step's wall time on
any number of cores; it took over 17 minutes before the canary was extracted without resistance.
The `drv` bench grew from 46 to 61 supplies when its grid was raised to 800 mV.

## Benches that CI does not run

The `gap` bench is kept out of the configuration. With the bitcell extracted with resistance and
the canary without, one run on the extracted cells took 12 to 16 s at tt_27, 17 to 19 s at fs_125
and 20 to 53 s at ss_m40 in `make agreement` (7 runs at a time on 8 cores), and `make gap-study`
ran its 150 runs at three corners in 18 min 27 s of wall time and 91 min of CPU time. The
`drv_gap` and `drv_gap_3sigma` rows share 750 runs, and the header-dropped fault would repeat
them: several CPU-hours against the plan's 2 s a run, so both stay open in `signoff/pending`.

`make agreement` (every retention comparison at tt_27, ss_m40 and fs_125) is not run in CI. A
whole run with 7 workers took about an hour, most of it the second method's 1e5 s settles at ss_m40
on the seven cells of bench `gap`, each of which took 15 to 25 minutes. The committed
`runs/agreement.md` comes from a run that kept the finished runs of the one before and redid the 19
whose records held a cell judged held with its higher node under 20 mV, the only records that the
last change of the held-state rule could turn.
