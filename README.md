# Garvis

Garvis sizes a 6T SRAM bitcell on SKY130 for standby supply scaling near its data retention
voltage (DRV), draws the bitcell, its canary twin and the well tap under the kit's logic rules,
and signs them off on extracted netlists over 15 corners. The canary is the bitcell core behind a
PMOS header whose gate, VCTRL, raises its DRV above the array's. Arrays and the canary bank
follow in later releases. Every device is an `nfet_01v8` or a `pfet_01v8`.

## Running it

Two commands do all the set-up on a fresh machine (a virtual environment in `.venv` with the
packages of `pyproject.toml`):

    make signoff     # build netlists, layouts and benches from design/sizing.toml, then signoff run signoff/bitcell.toml
    make test        # the unit tests and one ngspice case of each retention comparison
    make agreement   # every retention comparison at four corners into runs/agreement.md
    make size        # the size search: writes design/sizing.toml and runs/size_search.md (about 7 minutes on 8 cores)
    make characterise  # hold, read, write and drv at the 15 corners and drv's 50 samples into runs/characterisation.md
    make benchmark   # garvis characterise against signoff sim on the same benches into runs/benchmark.md
    make mc2000      # 2000 DRV samples at tt_27 and the highest corner into runs/drv_mc2000.csv and .md; restartable
    make configure   # the canary header and VCTRL levels into design/sizing.toml, and runs/standby_power.md
    make signoff-array  # build the 8x8 and 16x16 arrays, then signoff run signoff/array.toml
    make antenna     # Magic's antenna check of both arrays, which sign-off does not run
    make array-cells # butterflies and DRV of five cells inside the extracted 16x16 into runs/array_cells.md
    make crossings   # the cells at 1.62 and 1.98 V, under mismatch, with scaled wiring and moved VCTRL, into runs/crossings.md
    make sense-offset    # a StrongARM latch's input offset under mismatch, bench pattern's sense threshold, into runs/sense_offset.md
    make array-leakage   # the 16x16's standby current at three supplies beside the lone bitcell, into runs/array_leakage.md
    make pattern-report  # bench pattern's runs of the last make signoff-array, with the hand estimates, into runs/pattern.md

The project needs these tools on the machine: `signoff`, Magic, Netgen, KLayout and ngspice, with
the sky130A kit under `$PDK_ROOT`. `signoff` is the project's sign-off. Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, the one list of what is not met or not built yet.

The packages named by the plan (numpy, scipy, spicelib, jinja2, gdstk, pytest) are all served by
the registry, so none was replaced.

## Layout

| Path | Contents |
|---|---|
| `design/sizing.toml` | device sizes, the one source for netlists and layouts |
| `garvis/netlist.py` | writes `cells/*.spice`, the schematics that LVS and the benches use |
| `garvis/extract.py` | the order in which Magic extracts each cell's devices, which the netlists follow |
| `garvis/layout.py` | design rule table and the Magic Tcl generators of `garvis_bitcell`, `garvis_canary`, `garvis_tap` and `garvis_edge` |
| `garvis/tiler.py` | the placement list of an array, and the array's netlist and Magic script written from it |
| `garvis/antenna.py` | `make antenna`: Magic's antenna check of a drawn array |
| `garvis/arraycells.py` | `make array-cells`: five cells of the extracted 16x16 against the lone cell |
| `garvis/templates/` | Jinja2 bench templates, rendered into `build/benches/` |
| `garvis/measure.py`, `garvis/post.py` | signed butterfly SNM, DRV, the held-state rule, search checks, the replica vote and the bench post scripts |
| `garvis/spice.py`, `garvis/runner.py` | the sizer's model header, batch ngspice runs through spicelib, and benches run outside sign-off |
| `garvis/devices.py`, `garvis/device_parameters.csv` | alpha-power fits of single nfet_01v8 and pfet_01v8 devices at each corner, and the generated table |
| `garvis/equations.py` | hand equations: cell, pull-up and access ratios, read disturb voltage, write trip estimate |
| `garvis/montecarlo.py`, `garvis/drvmodel.py` | `make mc2000`, each state's DRV over 2000 seeds, and the SNM-based model of the worst DRV of N cells |
| `garvis/characterise.py`, `garvis/size.py` | `garvis characterise` and `garvis size`, the benches over corners and seeds in parallel, and the size search |
| `garvis/agreement.py` | `make agreement`: each retention figure against a second method at tt_27, ss_m40, sf_125 and fs_125 |
| `garvis/report.py` | `garvis report`: the strict DRV gap from sign-off's values file |
| `garvis/configure.py` | `garvis configure`: the canary header and its eight VCTRL levels, confirmed by bench gap |
| `garvis/crossings.py` | `make crossings`: the cells where supply, mismatch, wiring and VCTRL cross beyond the 15 corners, checked against `signoff sim` |
| `garvis/leakage.py` | bench `leakage`, the bitcell's standby current, and the sum over its leaking devices as a second method |
| `garvis/pattern.py`, `garvis/patternreport.py` | bench `pattern` of the arrays' sign-off, 16 cycles on the extracted 16x16 with a periphery of kit devices, and `make pattern-report` |
| `garvis/arrayleakage.py` | bench `leakage` of the arrays' sign-off, the 16x16's standby current, and `make array-leakage` |
| `garvis/senseoffset.py` | `make sense-offset`: the input offset of a StrongARM latch of kit devices, which sets bench pattern's sense threshold |
| `signoff/` | sign-off configuration, the locked limits and `pending` |
| `doc/design_review.rst` | findings of the design reviews and what covers each |
| `runs/` | measured CI times and characterisation reports |
| `tests/faults/` | patches that plant a deliberate fault in a copy of the project |

`make lock` copies the locked limits from the shared folder; CI never reads it and `signoff run`
compares the copies.

## Benches

| Bench | Method | Figures |
|---|---|---|
| `hold`, `read` | forced-node butterflies on one instance, signed lobe squares | `snm_mv`, `current_ua` |
| `write` | bisection of `BL` with the held-state test | `trip_mv` |
| `drv` | signed hold SNM on a 10 mV grid of VDD, zero by interpolation | `drv_mv` |
| `retention` | bisection of VDD from each written state, settled by transients | `drv_mv`, `state0_mv`, `state1_mv` |
| `gap` | the bitcell from both states and one canary set at the lowest VCTRL, seven supplies bisected together | `drv_gap_mv`, `canary_drv_mv`, `bitcell_drv_mv` |
| `canary` | each of the eight sets at its VCTRL, without mismatch | `drv_N_mv`, `min_step_mv` |
| `confirm` | one cell searched alone in a narrow bracket, with ten times the settle and reltol at 1e-4 | second method for a canary figure |
| `leakage` | operating point of the bitcell holding a 0 with the wordline low and both bitlines at the supply | `current_pa`, `bitline_pa`, `power_pw` |
| `array_cell` | a corner and a middle cell of the 8x8 and the lone cell, bisected on VDD in held-state operating points from both written states while every other cell holds a checkerboard, then read at the corner's supply | `drv_mv`, `drv_shift_mv`, `read_flips` |

The retention benches settle each cell for 1e4 s from its written state and call it held when its
split has the written sign and exceeds 10% of the higher storage node, that share has not fallen
below half of what it was at 1e3 s, and the higher node exceeds 20 mV. `gap` and `canary` are in
the sign-off configuration and settle with a lower floor of ngspice's truncation test, a 0.1 mV
voltage tolerance and device bypass (`garvis/templates/settle_options.j2`); `retention` and
`confirm` keep the former settings, are second methods and run in the tests and in
`make agreement` only. `make gap-report` writes the strict gap of each corner from the last
sign-off run's values.
The canary is extracted with capacitance only and the bitcell with resistance too; `runs/extraction_rc.md` compares
the DC figures with and without resistance.

## Arrays

`garvis_array8x8` and `garvis_array16x16` are tiled from one placement list (`garvis/tiler.py`),
from which both the netlist in `cells/` and the Magic script are written, with the cell sizes and
pin positions taken from the layout generators. Odd rows are mirrored about X, so that neighbouring
rows share a rail. Each row has a tap at both ends and after every eighth bitcell, and the poly
wordline runs through the taps. A `garvis_edge` row below and above the array closes the outer VSS
rails and carries the bitlines to the edge. Over each tap column a metal2 strap, VDD and VSS in
turn, joins every rail of its net through via1. The array's ports are drawn and labelled in its own
top cell.

| Array | Size (um) | Area (um2) | Bitcell share |
|---|---|---|---|
| `garvis_array8x8` | 21.38 x 25.11 | 536.85 | 92.1% |
| `garvis_array16x16` | 42.15 x 49.63 | 2091.90 | 94.5% |

| Port | Layer and place |
|---|---|
| `BL0`.., `BLB0`.. | metal2, at the top edge over each column's bitlines |
| `WL0`.. | local interconnect, on the wordline pad of the row's first bitcell |
| `VDD`, `VSS` | metal1, on the rails of the bottom row's first bitcell |

Bench `array_cell` in `signoff/array.toml` holds two rows of the project's own at tt_27, sf_125 and
fs_125: the DRV of a corner and a middle cell of the 8x8 within 5 mV of the lone cell's either way,
and no written state upset by its raised wordline at the corner's supply. ngspice solves every
point of a DC sweep afresh in the kit's compatibility mode, so a written state is held through node
sets at each operating point rather than carried from one point to the next. The 8x8 is extracted
with capacitance only, because the bench is DC and its operating points were slow on the
resistor nodes. Three layout faults patch the bitcell generator: a metal2 short of `BL` to `BLB`
and an access gate cut from the wordline must fail LVS, and a wordline pad 10 nm inside `poly.2` of
the mirrored row must fail DRC.

Instances are named `xr{row}c{column}` (bitcells), `xt{row}_{k}` (taps) and `xe{b,t}c{column}`
(edges) in the netlist and in the layout. Make merges each array's netlist with its cells' into
`build/spice/` for LVS, and Magic writes the merged GDS. `signoff/array.toml` judges the two arrays;
the tap and the edge hold no device and are judged inside them.

Bench `pattern` writes and reads the rc-extracted 16x16 in 16 cycles at tt_27, ss_m40, sf_m40 and
fs_125, through a periphery of kit devices in the bench: a PMOS precharge pair with an equaliser
and a write driver of two series NMOS on each bitline, and an inverter on each wordline. A read
is wrong when its differential at the sense point is under 235 mV, 6 sigma of a StrongARM
latch's input offset (`runs/sense_offset.md`), and every storage node is read at the end. It
runs as a command of the configuration (`python3 -m garvis.pattern`), because it finds the
far-end wordline node of each row in the extracted netlist, and its transient starts from
initial values on every piece of the extracted nets. Bench `leakage` reads the 16x16's supply
current in standby at each corner's worst bitcell DRV of bench gap plus 50 mV, from
`runs/bitcell_gap.md`. `runs/pattern.md` and `runs/array_leakage.md` compare both with a second
method.

## Sizer

`garvis size` picks the widths and lengths of PD, AX and PU on a grid (`GRID` in `garvis/size.py`)
and writes them, with the margins and tails it found, to `design/sizing.toml`. The PU length
follows the PD length, since the two share a gate column in the layout, and the area of each
candidate is the layout generator's own, so the area row is met before anything is simulated.
A seed draws each device's mismatch in netlist order, so every candidate's netlists, like the
committed ones, list their devices in the order that Magic extracts them from the candidate's own
layout, and a seed draws the same cell as on sign-off's extracted netlist.
The search then narrows the grid in four steps:

1. The hand equations rank the candidates by the smaller of the estimated read margin at sf_125
   and the estimated write trip at fs_125, each against the starting sizes, and pass the best 48
   on. They drop only a candidate that a read upsets or a bitline at 0 V can't write.
2. Each of those runs hold, read and write at the 15 corners and drv at tt_27 without mismatch, on
   its own schematic netlists. A candidate must meet every row there, DRV included.
3. The first 10 seeds of read at sf_125 and write at fs_125 pick the 6 leading candidates.
4. The leading candidates run drv at the 50 fixed seeds of the `drv_mc` row, and read and write
   at the 50 seeds of the two tail corners.

Candidates that meet every row, DRV by its worst sample, rank by the smaller margin of the array
tails (mean less 4.5 sigma of read SNM at sf_125 and write trip at fs_125); the rest rank by their
smallest margin. The sizer renders the sign-off templates with its own header: 5 mV butterfly
steps, a 50 ps write transient step, and bench `drv` as a coarse pass and a pass on the sign-off
grid around the first crossing, which gives the whole grid's figure. `make benchmark` compares
these runs with `signoff sim` on the same benches.

Note that in the kit's corner files sf is the fast NMOS, slow PMOS corner (the nfet's vth0 27 mV
lower, the pfet's 37 mV higher in magnitude) and fs the reverse, so read SNM is worst at sf_125
and write trip at fs_125.

## Canary configuration

`garvis configure` (`make configure`) chooses the canary header and its eight VCTRL levels,
referred to VSS, for an array of N cells (256 by default, the 16x16 array). Every header has the
pull-up's width, 0.42 um, since the header sits in the pull-up band, and the search compares its
lengths. The steps are:

1. Bench `canary` without mismatch on the schematic gives each header's set DRV against VCTRL
   from 0 to 750 mV at every corner.
2. The worst bitcell at each corner is the larger of the worst of the 50 bitcells of bench `gap`
   and the array estimate for N cells. The estimate is the DRV model's, raised to the Monte
   Carlo's worst of N where `runs/drv_mc2000.csv` holds N samples at the corner. Elsewhere it
   carries the model's measured shortfall from the same process's nearest corner, or the largest
   one measured, and the model is fitted on 50 samples that the command writes to
   `runs/drv_corners.csv`.
3. Bench `gap` at the present header and level over the 50 seeds gives each corner's offsets,
   the distance of the worst paired sample and of the mean less 3 sigma from the nominal set.
   The lowest level of each header is the least one at which the nominal set plus each offset,
   and the nominal set less the worst bitcell, reach 30 mV plus a 5 mV guard at every corner.
4. The three leading headers by mean excess run bench `gap` at their own level, and the choice is
   made again on their own offsets. The chosen level is confirmed by bench `gap`; a miss raises
   it by the shortfall, three times at most.
5. The levels rise in equal steps, the least whose set DRVs stay 10 mV plus two bisection steps
   of bench `canary` apart at every corner.

The command writes the header and levels to `design/sizing.toml` and `runs/standby_power.md`,
which holds the excess at every corner, the standby power table, the headers compared and the
levels trimmed per process corner and per corner. Every stage keeps its result in
`build/configure` under a digest of its inputs, so a second run repeats only what changed.
