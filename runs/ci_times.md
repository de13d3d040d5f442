# CI times

Measured with `bash .ci/run` on a clean clone of commit 924c5a6, with CI=true and an empty HOME,
on this workplace's 8-core machine. The run took 19 min 38 s of wall time and 46 min 2 s of CPU
time (user and system). The 2-core column divides each step's CPU time by two where the step
runs in parallel, and never goes under the step's longest single run.

| Step | Runs | Wall on 8 cores | Projected on 2 cores | Budget on 2 cores |
|---|---|---|---|---|
| install (venv and pip) | | 44 s | 44 s | |
| build: netlists, layouts, benches | | 3 s | 3 s | 2 min |
| pytest (148 tests, one process) | | 59 s | 1 min | 3 min |
| drc, lvs, pex, lef of three cells | | 13 s | 30 s | 2 min |
| `hold`, `read`, `write` at 15 corners | 45 | about 15 s | 1 min | 1 min |
| `drv`, 50 samples at tt_27 and 15 corners | 65 | about 45 s | 3 min | 3 min |
| `canary` at 15 corners | 15 | 16 min 50 s | 18 min | 2 min |
| total | | 19 min 38 s | about 25 min | 50 min |

The `canary` bench carries the run. Twelve corners take 11 to 30 s a run, while the -40 C
corners took 62 s (fs_m40), 125 s (ff_m40), 326 s (tt_m40), 445 s (sf_m40) and about 17 min
(ss_m40), because every time point of the 1000 s settle needs many more Newton steps at those
currents. The ss_m40 run alone sets the step's wall time on any number of cores.

## Benches that CI does not run

The `gap` bench is kept out of the configuration. On the extracted cells one run took 7.9 s
alone at tt_27 (24 transients of about 140 time points) and 51.6 s alone at tt_m40; under
`make gap-study` on 8 cores the 51 runs at tt_27 took 67 s, and the ss_m40 runs 3 to 4
min each. The `drv_gap` and `drv_gap_3sigma` rows share 750 runs, about a third of them at -40 C,
and the header-dropped fault would repeat them. Against the plan's 1.5 s a run that is several
CPU-hours, so both stay open in `signoff/pending` until the held-state test is faster when cold.
