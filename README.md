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
    make agreement   # every retention comparison at three corners into runs/agreement.md (its ss_m40 second-method runs take 15 to 25 minutes a cell)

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
| `garvis/layout.py` | design rule table and the Magic Tcl generators of `garvis_bitcell` and `garvis_tap` |
| `garvis/templates/` | Jinja2 bench templates, rendered into `build/benches/` |
| `garvis/measure.py`, `garvis/post.py` | signed butterfly SNM, DRV, the held-state rule, search checks, the replica vote and the bench post scripts |
| `garvis/spice.py`, `garvis/runner.py` | model header, batch ngspice runs and benches run outside sign-off (tests, studies) |
| `garvis/agreement.py` | `make agreement`: each retention figure against a second method at tt_27, ss_m40 and fs_125 |
| `garvis/report.py` | `garvis report`: the strict DRV gap from sign-off's values file |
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
