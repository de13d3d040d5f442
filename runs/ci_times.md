# CI times

## Benches pattern and leakage, commit 1fafcef

`bash .ci/run` on a clean clone of commit 1fafcef beside a copy of the shared folder, with CI=true and
an empty HOME, on this workplace's 8-core machine, took 21 min 19 s of wall time and 95 min 28 s of
CPU time, user and system, with nothing else running. The array's sign-off now runs bench
`pattern` at four corners and bench `leakage` at 15, and the test step holds 584 tests and 3
expected failures.

| Step | Wall on 8 cores | CPU | Projected on 2 cores | Plan's budget on 2 cores |
|---|---|---|---|---|
| install | 34 s | 33 s | 34 s | |
| build | 6 s | 6 s | 6 s | 2 min |
| test | 2 min 49 s | 2 min 52 s | 2 min 52 s | 3 min |
| bitcell sign-off | 10 min 47 s | 59 min 4 s | 29 min 32 s | |
| gap report | 0.2 s | 0.2 s | 0.2 s | |
| antenna check of both arrays | 8 s | 8 s | 8 s | 4 min with DRC, LVS and extraction |
| array sign-off: DRC, LVS, extraction, `array_cell`, `pattern`, `leakage` and three faults | 6 min 55 s | 32 min 45 s | 16 min 22 s | 2 min for `array_cell`, 6 min for `pattern`, 2 min for `leakage` |
| total | 21 min 19 s | 95 min 28 s | about 50 min | 60 min |

The projection halves each step's CPU time. In the array's sign-off the four `pattern` runs took
351 to 373 s each (fs_125 the shortest, sf_m40 the longest), 24 min in all, and the 15 `leakage`
runs 20 to 25 s each, 5 min 43 s in all, each measured from its command file to its last log with
the runs sharing the machine. Alone, a `leakage` run took 12.7 s, most of it ngspice reading the
16x16. Both benches are over the plan's budget, which `signoff/pending` keeps open. The sections
below are the older runs.

## Bench array_cell and the layout faults, commit 30223a3

`bash .ci/run` on a clean clone of commit 30223a3 beside a copy of the shared folder, with CI=true
and an empty HOME, on this workplace's 8-core machine, took 22 min 47 s of wall time and 77 min 54 s
of CPU time, user and system. Five ngspice runs of `make array-cells` shared the machine throughout,
so the wall times here are longer than the machine alone would give. The array's sign-off now runs
bench `array_cell` at three corners and the three layout faults, and the test step holds 514 tests
and 3 expected failures.

| Step | Wall on 8 cores | CPU | Projected on 2 cores | Plan's budget on 2 cores |
|---|---|---|---|---|
| install | 40 s | 38 s | 40 s | |
| build | 7 s | 7 s | 7 s | 2 min |
| test | 3 min 31 s | 3 min 31 s | 3 min 31 s | 3 min |
| bitcell sign-off | 17 min 4 s | 70 min 5 s | 35 min 3 s | |
| gap report | 0.4 s | 0.4 s | 0.4 s | |
| antenna check of both arrays | 10 s | 9 s | 10 s | 4 min with DRC, LVS and extraction |
| array sign-off: DRC, LVS, extraction, `array_cell` and three faults | 1 min 16 s | 3 min 23 s | 1 min 41 s | 2 min for `array_cell` |
| total | 22 min 47 s | 77 min 54 s | about 41 min | 60 min |

Run alone with `signoff sim signoff/array.toml array_cell -j 2`, the bench took 77 s of wall time
for its three corners. The sections below are the older runs.

## The arrays, commit 0bc2443

`bash .ci/run` on a clean clone of commit 0bc2443 beside a copy of the shared folder, with CI=true
and an empty HOME, on this workplace's 8-core machine, took 19 min 3 s of wall time and 80 min 55 s
of CPU time, user and system. The build now draws the edge and both arrays, and two steps follow
the bitcell's sign-off: Magic's antenna check of both arrays and `signoff run signoff/array.toml`,
whose DRC, LVS and extraction pass on both arrays. The test step holds 500 tests and 3 expected
failures. The bitcell's sign-off took 846 s of wall and 4538 s of CPU here, against 512 s and
2786 s at commit 5e80803 with the same benches and cells, so the machine ran slower in this run,
and the 2-core projection of that step is taken from its CPU time.

| Step | Wall on 8 cores | CPU | Projected on 2 cores | Plan's budget on 2 cores |
|---|---|---|---|---|
| install | 39 s | 38 s | 39 s | |
| build, with the edge and both arrays | 7 s | 7 s | 7 s | 2 min |
| test | 3 min 37 s | 3 min 40 s | 3 min 37 s | 3 min |
| bitcell sign-off | 14 min 6 s | 75 min 38 s | 37 min 49 s | |
| gap report | 0.3 s | 0.3 s | 0.3 s | |
| antenna check of both arrays | 9 s | 9 s | 9 s | 4 min with the next |
| array sign-off: DRC, LVS and extraction of both arrays | 25 s | 44 s | 25 s | 4 min with the one above |
| total | 19 min 3 s | 80 min 55 s | about 43 min | 60 min |

The array steps take 34 s of wall time on 2 cores, against the 4 minutes that the plan gives DRC,
LVS, extraction and the antenna check of both arrays. The sections below are the older runs.

## The present cell, commit 5e80803

`bash .ci/run` on a clean clone of commit 5e80803 beside a copy of the shared folder, with CI=true
and an empty HOME, on this workplace's 8-core machine with nothing else running, took 11 min 23 s
of wall time and 49 min 17 s of CPU time, user and system. The cell is PD 0.6/0.15, AX 0.6/0.2 and
PU 0.5/0.15 um with the canary header 0.5/2 um at 65 to 205 mV, and the test step holds 451 tests
and 3 expected failures.

| Step | Wall on 8 cores | CPU | Projected on 2 cores |
|---|---|---|---|
| install | 25 s | 24 s | 25 s |
| build | 2 s | 2 s | 2 s |
| test | 2 min 24 s | 2 min 26 s | 2 min 24 s |
| sign-off | 8 min 32 s | 46 min 26 s | 23 min 13 s |
| gap report | 0.2 s | 0.2 s | 0.2 s |
| total | 11 min 23 s | 49 min 17 s | about 26 min |

Run one at a time, 45 `gap` decks of this sign-off step, samples 1 to 3 at each corner, took 1.47 s
on average against the plan's 2 s (ss_m40 1.89 s, the longest corner). Summed from deck to log,
bench `drv` took 359 s, just under its 3 min on 2 cores, `gap` 1022 s and `canary` 41 s.
The sections below are the older runs.

## The L 2 um canary, commit 1856228

`bash .ci/run` on a clean clone of commit 1856228 beside a copy of the shared folder, with CI=true
and an empty HOME, on this workplace's 8-core machine with nothing else running, took 9 min 32 s
of wall time and 41 min 40 s of CPU time, user and system. The canary header is now L 2 um with its levels from 45 to
185 mV (`make configure`), and the test step holds 418 tests.

| Step | Runs | Wall on 8 cores | CPU | Projected on 2 cores | Plan's budget on 2 cores |
|---|---|---|---|---|---|
| install | | 25 s | 24 s | 25 s | |
| build | | 2 s | 2 s | 2 s | 2 min |
| test | | 1 min 35 s | 1 min 37 s | 1 min 35 s | 3 min |
| sign-off | | 7 min 30 s | 39 min 30 s | 19 min 45 s | |
| of which `hold`, `read`, `write` at 15 corners | 45 | | 65 s | 33 s | 1 min |
| of which `drv`, 50 samples at tt_27 and 15 corners | 65 | | 298 s | 2 min 29 s | 3 min |
| of which `canary` at 15 corners | 15 | | 37 s, 10.5 s at ss_m40 | 19 s | 8 min (60 s a run) |
| of which `gap`, 50 samples at 15 corners | 750 | | 845 s | 7 min 3 s | 13 min (2 s a run) |
| of which the header-dropped fault: `gap`, 50 samples at 15 corners | 750 | | 760 s | 6 min 20 s | 3 to 12 min |
| gap report | | 0.2 s | 0.2 s | 0.2 s | |
| total | | 9 min 32 s | 41 min 40 s | about 22 min | 60 min |

A bench's CPU is the sum of each run's time from its deck to its log in the run folders of
sign-off, with eight runs at once. Run one at a time, 45 `gap` decks of this sign-off step,
samples 1 to 3 at each corner, took 1.50 s on average against the plan's 2 s: tt_27 1.31 s,
tt_m40 1.20 s, tt_125 1.40 s, ss_27 1.51 s, ss_m40 2.16 s, ss_125 1.61 s, ff_27 1.60 s, ff_m40
1.58 s, ff_125 1.54 s, sf_27 1.29 s, sf_m40 1.45 s, sf_125 1.41 s, fs_27 1.41 s, fs_m40 1.45 s,
fs_125 1.55 s. The canary's lower levels settle faster than the former 300 mV set, and bench
`drv`, whose deck did not change, fits its budget in this run. The sections below are the older
runs.

## The hand-picked cell, commit bc8a25d

Measured with `bash .ci/run` on a clean clone of commit bc8a25d beside a copy of the shared folder,
with CI=true and an empty HOME, on this workplace's 8-core machine. One other ngspice process, a
second-method search of one canary, ran beside it throughout. `.ci/run` prints each step's wall
time and the user and system CPU time of all that the step ran. The run took 14 min 3 s of wall
time and 74 min of CPU time.

The 2-core column divides a step's CPU time by two where its runs are independent (the sign-off
step), and never goes under the step's longest single run; the other steps run one process and
keep their wall time.

| Step | Runs | Wall on 8 cores | CPU | Projected on 2 cores | Plan's budget on 2 cores |
|---|---|---|---|---|---|
| install (venv and pip) | | 44 s | 43 s | 44 s | |
| build: netlists, layouts, benches | | 3 s | 3 s | 3 s | 2 min |
| test: the extraction of two cells and pytest (241 tests, one process) | | 2 min 18 s | 2 min 21 s | 2 min 18 s | 3 min |
| of which the agreement cases in ngspice (three in `tests/test_agreement.py`, timed by `pytest --durations` in a run of their own) | 3 | about 45 s | about 45 s | about 45 s | 5 min |
| sign-off, `signoff run signoff/bitcell.toml` | | 10 min 58 s | 70 min 55 s | 35 min 27 s | |
| of which `hold`, `read`, `write` at 15 corners | 45 | | 99 s | 50 s | 1 min |
| of which `drv`, 50 samples at tt_27 and 15 corners | 65 | | 556 s | 4 min 38 s | 3 min |
| of which `canary` at 15 corners | 15 | | 149 s, 55 s at ss_m40 | 75 s | 8 min (60 s a run) |
| of which `gap`, 50 samples at 15 corners | 750 | | 1759 s | 14 min 39 s | 13 min (2 s a run) |
| of which the header-dropped fault: `gap`, 50 samples at 15 corners | 750 | 3 min 50 s | 1338 s | 11 min 9 s | 3 to 12 min |
| of which extraction, DRC, LVS, LEF, post scripts | | | 354 s | 2 min 57 s | 2 min (DRC, LVS, PEX) |
| gap report | | 0.3 s | 0.3 s | 0.3 s | |
| total | | 14 min 3 s | 74 min | about 39 min | 60 min |

The plan's budgets are those of its section CI and budgets. Two steps are over theirs: `gap` at
14 min 39 s against 13 min, because a run averages more than 2 s, and `drv` at 4 min 38 s against
3 min, since its grid grew to 800 mV. The fault runs the whole row: `signoff` names a row's items
by the row alone, so no fault can name one corner, and the plan counted 64 minutes for that case.
The arrays, with 15 minutes of the plan's budget, are not built yet, so the total projects to about
39 minutes.

The CPU of the benches is the sum of each run's time from its deck to its log in the run folders of
sign-off, one ngspice thread a run with eight running at once; the rest of the step's CPU, 354 s,
is the extraction, DRC, LVS and LEF checks and the post scripts.

## The searched cell, commit 0dac83e

`bash .ci/run` on a clean clone of commit 0dac83e beside a copy of the shared folder, with CI=true
and an empty HOME, on the same 8-core machine with nothing else running, took 17 min 46 s of wall
time and 77 min of CPU time. The sign-off step now also runs the pull-down fault, and the test step
holds 318 tests.

| Step | Wall on 8 cores | CPU | Projected on 2 cores |
|---|---|---|---|
| install | 46 s | 44 s | 46 s |
| build | 3 s | 3 s | 3 s |
| test | 2 min 44 s | 2 min 47 s | 2 min 44 s |
| sign-off | 14 min 12 s | 73 min 43 s | 36 min 52 s |
| of which the faults check (header dropped, pull-down shrink) | 6 min 20 s | | |
| gap report | 0.3 s | 0.3 s | 0.3 s |
| total | 17 min 46 s | 77 min | about 40 min |

Run one at a time, 45 `gap` decks of this sign-off step, samples 1 to 3 at each corner, took
2.13 s on average, against 2.02 s on the hand-picked cell: tt_27 1.55 s, tt_m40 1.79 s, tt_125
1.98 s, ss_27 1.83 s, ss_m40 5.05 s, ss_125 2.10 s, ff_27 1.68 s, ff_m40 1.85 s, ff_125 1.84 s,
sf_27 1.49 s, sf_m40 3.21 s, sf_125 2.00 s, fs_27 1.92 s, fs_m40 1.54 s, fs_125 2.12 s. The tables
below are of commit bc8a25d and the hand-picked cell.

## One run of each sign-off bench

| Bench | Mean a run in CI | Longest run in CI |
|---|---|---|
| `gap` | 2.34 s | 7.18 s (ss_m40) |
| `gap` under the header-dropped fault | 1.78 s | 2.58 s |
| `canary` | 9.96 s | 55.0 s (ss_m40); 40.8 s at fs_m40, 5.9 s or less elsewhere |
| `drv` | 8.56 s | 14.75 s |

`gap` a run in CI, mean at each corner: tt_27 1.96 s, tt_m40 2.11 s, tt_125 2.15 s, ss_27 2.04 s,
ss_m40 4.62 s, ss_125 2.26 s, ff_27 2.26 s, ff_m40 1.98 s, ff_125 2.20 s, sf_27 2.27 s, sf_m40
2.22 s, sf_125 2.13 s, fs_27 2.38 s, fs_m40 2.19 s, fs_125 2.41 s.

With eight runs at once a run is slower than alone. Run one at a time, 45 `gap` decks of the
sign-off run of commit eb5e77b, whose decks and cells equal this run's, samples 1 to 3 at each
corner, took 2.02 s on average against the plan's 2 s a run, which stays open as
`garvis:ci:gap_budget`. Mean at each corner, one at a time: tt_27 1.91 s, tt_m40 1.78 s, tt_125
1.55 s, ss_27 1.85 s, ss_m40 3.72 s, ss_125 1.72 s, ff_27 1.94 s, ff_m40 1.52 s, ff_125 2.16 s,
sf_27 1.98 s, sf_m40 2.57 s, sf_125 1.86 s, fs_27 1.72 s, fs_m40 2.21 s, fs_125 1.81 s. About
0.45 s of each run is ngspice loading the models and cells. Before the settles of `gap` and
`canary` were changed, a `gap` run took about 12 s at tt_27 and 20 to 53 s at ss_m40, and the
`canary` bench took 402 s at ss_m40 (commit bcd5373).

## Benches that CI does not run

`make agreement` (every retention comparison at tt_27, ss_m40, sf_125 and fs_125) is not run in CI. Its
second method settles each cell for 1e5 s with the former tolerances, and at ss_m40 one such search
in the cells of bench `gap` took 15 to 25 minutes on the hand-picked cell and up to 7.1 minutes on
the searched one. On the searched cells, the three corners tt_27, ss_m40 and fs_125 took 12 min 19 s with seven
workers at commit ef25aff, every run new, since the digest that `garvis.agreement` keeps beside each
run's figures covers the cell netlists. Adding sf_125 took 3 min 14 s more with five workers, the
other corners' figures being kept by that digest. The committed `runs/agreement.md` is the
matrix regenerated from those figures at commit 9d3e0c4.
