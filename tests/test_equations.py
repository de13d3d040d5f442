import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from garvis import design, devices, equations, measure, netlist, runner, spice

ROOT = Path(__file__).resolve().parents[1]
# the equations are held to the cell that the size search chose at commit 1d329c2, on which their figures
# below were measured, so that a new choice of sizes does not move them
SIZING = design.load(ROOT / "tests" / "cases" / "sized_1d329c2.toml")
SWAPPED = dataclasses.replace(SIZING, pd=SIZING.ax, ax=SIZING.pd)
# off the table's grid in W, so that its access ratio is interpolated
WIDER = dataclasses.replace(SIZING, pd=design.Device(0.8, 0.15), ax=design.Device(0.45, 0.15),
                            pu=design.Device(0.6, 0.15))
DOUBLED = {name: dataclasses.replace(SIZING, **{name: design.Device(2 * SIZING.device(name).w, SIZING.device(name).l)})
           for name in ("pd", "pu")}
TRIP_CORNERS = ("tt_27", "fs_125")
NFET, PFET = devices.MODELS


def on_currents_ua(folder, corner, parts):
    """Currents of (model, w, l) devices at |Vgs| = |Vds| = VDD, each device on its own ammeter."""
    process, temp = devices.corner_conditions(corner)
    lines = [f"* garvis test: on-currents at {corner}", spice.header(process, temp), "vdd vdd 0 1.8"]
    for index, (model, w, l) in enumerate(parts):
        if model == NFET:
            lines += [f"vm{index} vdd d{index} 0", f"x{index} d{index} vdd 0 0 {model} W={w:g} L={l:g}"]
        else:
            lines += [f"vm{index} d{index} 0 0", f"x{index} d{index} 0 vdd vdd {model} W={w:g} L={l:g}"]
    lines += [".control", "op", "print " + " ".join(f"i(vm{index})" for index in range(len(parts))), ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", folder)
    found = dict(re.findall(r"^i\(vm(\d+)\) = (\S+)", log, re.M))
    if len(found) != len(parts):
        pytest.fail(f"{folder}: {len(found)} of {len(parts)} currents printed")
    return [1e6 * abs(float(found[str(index)])) for index in range(len(parts))]


@pytest.fixture(scope="module")
def on_ua(tmp_path_factory, kit):
    """On-currents at tt_27 of each candidate's PD and AX as nfets, and its PU and AX as pfets."""
    candidates = {"today": SIZING, "wider": WIDER}
    parts = [(model, size.w, size.l) for sizing in candidates.values()
             for model, size in ((NFET, sizing.pd), (NFET, sizing.ax), (PFET, sizing.pu), (PFET, sizing.ax))]
    currents = iter(on_currents_ua(tmp_path_factory.mktemp("on"), "tt_27", parts))
    return {name: dict(zip(("pd", "ax", "pu", "pfet_ax"), (next(currents) for _ in range(4))))
            for name in candidates}


@pytest.fixture(scope="module")
def bench(tmp_path_factory, kit):
    """Figures of a bench for a candidate at a corner, each run once; the candidate's cells are
    written into a root of their own."""
    found = {}

    def run(name, corner, sizing=SIZING):
        key = (name, corner, sizing)
        if key not in found:
            root = tmp_path_factory.mktemp("root")
            netlist.write_all(sizing, root / "cells")
            folder = tmp_path_factory.mktemp(f"{name}_{corner}")
            process, temp = devices.corner_conditions(corner)
            with pytest.MonkeyPatch.context() as patch:
                patch.setenv("SIGNOFF_VDD", "1.8")
                figures = runner.simulate(name, folder / "run", process, temp, sizing=sizing, root=root)
            found[key] = (figures, folder / "run")
        return found[key]

    return run


@pytest.fixture(scope="module")
def trip_table(tmp_path_factory, kit):
    """The device table with fits at the doubled widths above its top, at the corners of the trip shifts.

    The table's top width is fitted again beside them and must read as the table does.
    """
    base = devices.load()
    top = base.widths_um[-1]
    widths = [top, *sorted({cell.device(name).w for name, cell in DOUBLED.items() if cell.device(name).w > top})]
    grid = [(w, l) for w in widths for l in base.lengths_um]
    grids = {}
    for corner in TRIP_CORNERS:
        process, temp = devices.corner_conditions(corner)
        for model in devices.MODELS:
            rows = devices.characterize(model, process, temp, tmp_path_factory.mktemp(f"fit_{corner}"), grid)
            fitted = np.array([dataclasses.astuple(params) for *_, params in rows])
            fitted = fitted.reshape(len(widths), len(base.lengths_um), -1)
            if fitted[0, :, :-1] != pytest.approx(base.grids[model, corner][-1, :, :-1], rel=1e-4):
                pytest.fail(f"{model} at {corner}: the fits at W = {top:g} um differ from {base.path}")
            grids[model, corner] = np.concatenate([base.grids[model, corner], fitted[1:]])
    return devices.Table(tuple(base.widths_um) + tuple(widths[1:]), base.lengths_um, grids, base.path)


def read_disturb_mv(folder):
    table = measure.read_table(folder / "read_qb.txt", columns=2)
    rows = np.isclose(table[:, 0], 1.8)
    if not rows.any():
        pytest.fail(f"{folder}: the butterfly never forced QB to 1.8 V")
    return 1000 * table[rows][-1, 1]


def hold_trip_mv(folder):
    """Where the forced-Q transfer curve of the hold bench crosses QB = Q."""
    forced, free = measure.read_vtc(folder / "hold_q.txt")
    gap = free - forced
    crossing = np.flatnonzero(np.diff(np.sign(gap)) < 0)[0]
    return 1000 * np.interp(0.0, gap[crossing:crossing + 2][::-1], forced[crossing:crossing + 2][::-1])


# alpha-power fit

@pytest.mark.parametrize("known", [devices.Parameters(0.45, 1.3, 180.0, 0.9, 0.08),
                                   devices.Parameters(0.75, 1.6, 60.0, 1.1, 0.2)])
def test_fit_recovers_known_parameters(known):
    vgs, vds = (grid.ravel() for grid in np.meshgrid(np.arange(0, 1.8001, 0.05), np.arange(0, 1.8001, 0.05)))
    found = devices.fit(vgs, vds, devices.current_ua(known, vgs, vds))

    for name in ("vt_v", "alpha", "b_ua", "p", "lambda_per_v"):
        assert getattr(found, name) == pytest.approx(getattr(known, name), rel=1e-4, abs=1e-5), name
    assert found.worst_error_pct < 0.01


def test_current_is_continuous_at_vdsat():
    params = devices.Parameters(0.45, 1.3, 180.0, 0.9, 0.08)
    vdsat = params.p * (1.5 - params.vt_v) ** (params.alpha / 2)

    below, above = devices.current_ua(params, 1.5, [vdsat - 1e-6, vdsat + 1e-6])

    assert below == pytest.approx(above, rel=1e-5)


# table

def table_lines():
    return devices.TABLE.read_text().splitlines()


def written(tmp_path, lines):
    path = tmp_path / "device_parameters.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_table_holds_every_corner_and_size():
    table = devices.load()

    assert table_lines()[0].startswith("# Generated by python -m garvis.devices")
    assert table.widths_um == devices.GRID_W_UM
    assert table.lengths_um == devices.GRID_L_UM
    assert len(table.grids) == len(devices.MODELS) * len(devices.CORNERS)


def test_missing_table_fails(tmp_path):
    with pytest.raises(devices.DeviceError, match="not found"):
        devices.load(tmp_path / "absent.csv")


def test_garbled_row_fails(tmp_path):
    lines = table_lines()
    fields = lines[5].split(",")
    fields[4] = "0.8o"
    lines[5] = ",".join(fields)

    with pytest.raises(devices.DeviceError, match="line 6: not a number"):
        devices.load(written(tmp_path, lines))


def test_missing_row_fails(tmp_path):
    lines = [line for line in table_lines() if not line.startswith(f"{PFET},ss_m40,0.7,0.2,")]

    with pytest.raises(devices.DeviceError, match="pfet_01v8 at ss_m40 lacks 1 sizes: W=0.7 L=0.2"):
        devices.load(written(tmp_path, lines))


def test_duplicated_row_fails(tmp_path):
    lines = table_lines()

    with pytest.raises(devices.DeviceError, match="repeats"):
        devices.load(written(tmp_path, lines + [lines[40]]))


def test_missing_column_fails(tmp_path):
    column = devices.COLUMNS.index("lambda_per_v")
    lines = [line if line.startswith("#") else ",".join(field for index, field in enumerate(line.split(","))
                                                          if index != column)
             for line in table_lines()]

    with pytest.raises(devices.DeviceError, match="columns"):
        devices.load(written(tmp_path, lines))


@pytest.mark.parametrize("w, l", [(0.4, 0.15), (1.05, 0.2), (0.55, 0.14), (0.55, 0.35)])
def test_sizes_outside_the_grid_fail(w, l):
    with pytest.raises(devices.DeviceError, match="outside"):
        devices.parameters(NFET, "tt_27", w, l)


@pytest.mark.parametrize("model, corner", [(NFET, "nokit_27"), (NFET, "tt_85"),
                                           ("sky130_fd_pr__nfet_g5v0d10v5", "tt_27")])
def test_unknown_model_or_corner_fails(model, corner):
    with pytest.raises(devices.DeviceError, match="unknown"):
        devices.parameters(model, corner, 0.55, 0.15)


@pytest.mark.parametrize("model", devices.MODELS)
def test_interpolation_lies_between_grid_sizes(model):
    def on_ua(w, l):
        return devices.current_ua(devices.parameters(model, "tt_27", w, l), 1.8, 1.8)

    assert on_ua(0.42, 0.15) < on_ua(0.5, 0.15) < on_ua(0.55, 0.15)
    assert on_ua(0.55, 0.2) < on_ua(0.55, 0.175) < on_ua(0.55, 0.15)
    low, high = sorted(devices.parameters(model, "tt_27", w, 0.15).vt_v for w in (0.42, 0.55))
    assert low <= devices.parameters(model, "tt_27", 0.5, 0.15).vt_v <= high


# equations without a simulator

def test_equations_fail_off_the_table():
    with pytest.raises(equations.EquationError, match="unknown corner"):
        equations.read_disturb_mv(SIZING, "nokit_27")
    with pytest.raises(equations.EquationError, match="outside"):
        equations.write_trip_mv(dataclasses.replace(SIZING, pd=design.Device(1.2, 0.15)), "tt_27")


def test_swapping_pd_and_ax_moves_the_read_figures():
    assert equations.cell_ratio(SWAPPED) == pytest.approx(1 / equations.cell_ratio(SIZING))
    assert equations.cell_ratio(SWAPPED) < 1 < equations.cell_ratio(SIZING)
    assert equations.read_disturb_mv(SWAPPED, "tt_27") > equations.read_disturb_mv(SIZING, "tt_27") + 100


def test_trip_fails_where_both_devices_are_off():
    # at ss_m40 the fitted thresholds of PD and PU add up to about 1.85 V
    with pytest.raises(equations.EquationError, match=r"thresholds of PD and PU add up to 1\.8[5-9]\d V"):
        equations.inverter_trip_mv(SIZING, "ss_m40")


def test_read_margin_is_trip_less_disturb():
    margin = equations.inverter_trip_mv(SIZING, "fs_m40") - equations.read_disturb_mv(SIZING, "fs_m40")

    assert equations.read_margin_mv(SIZING, "fs_m40") == pytest.approx(margin)


# equations against ngspice
# Ratios of W/L track the simulated on-currents within 6% for equal lengths. Velocity saturation puts
# the current ratio of PD 0.65/0.15 to AX 0.5/0.2 at 1.47 against 1.73 (-15%), so the window is 25%,
# which still loses a doubled, halved or inverted ratio. access_ratio comes from the table's
# on-currents, which the fit meets exactly on the grid.

@pytest.mark.parametrize("candidate, sizing", [("today", SIZING), ("wider", WIDER)])
def test_cell_ratio_against_on_currents(on_ua, candidate, sizing):
    currents = on_ua[candidate]

    assert equations.cell_ratio(sizing) == pytest.approx(currents["pd"] / currents["ax"], rel=0.25)


@pytest.mark.parametrize("candidate, sizing", [("today", SIZING), ("wider", WIDER)])
def test_pullup_ratio_against_on_currents(on_ua, candidate, sizing):
    currents = on_ua[candidate]

    assert equations.pullup_ratio(sizing) == pytest.approx(currents["pu"] / currents["pfet_ax"], rel=0.25)


@pytest.mark.parametrize("candidate, sizing", [("today", SIZING), ("wider", WIDER)])
def test_access_ratio_against_on_currents(on_ua, candidate, sizing):
    currents = on_ua[candidate]

    assert equations.access_ratio(sizing, "tt_27") == pytest.approx(currents["ax"] / currents["pu"], rel=0.03)


# read bench, tt_27 / sf_125 / swapped at tt_27: estimate 252 / 281 / 447 mV against 231 / 263 / 417
@pytest.mark.parametrize("corner, sizing", [("tt_27", SIZING), ("sf_125", SIZING), ("tt_27", SWAPPED)],
                         ids=["tt_27", "sf_125", "swapped_tt_27"])
def test_read_disturb_against_the_read_bench(bench, corner, sizing):
    _, folder = bench("read", corner, sizing)

    assert equations.read_disturb_mv(sizing, corner) == pytest.approx(read_disturb_mv(folder), rel=0.15)


def test_inverter_trip_against_the_hold_bench(bench):
    _, folder = bench("hold", "tt_27")

    assert equations.inverter_trip_mv(SIZING, "tt_27") == pytest.approx(hold_trip_mv(folder), rel=0.1)


# Trip shifts of the cell with PD or PU twice as wide, against the hold bench: at fs_125 the estimate
# moves -56.9 and +47.8 mV where the bench moves -76.8 and +54.5 mV, and a doubled PD current in the
# trip equation would give -41.7 and +34.2 mV, both outside the window. The doubled PD, 1.3 um, lies
# above the device table, so trip_table fits it.
TT_27_TRIP_MISS = ("at the tt_27 trip both devices sit under the floor of their fits (FIT_FLOOR in garvis/devices.py): "
                   "PD's gate at 839 mV against 900 mV, PU's at 961 against 975 mV, where the fitted currents fall "
                   "too steeply; the estimate moves -20.3 mV with PD doubled and +30.2 mV with PU doubled, against "
                   "-43.0 and +50.0 mV in the hold bench")


@pytest.mark.parametrize("corner", [
    pytest.param("tt_27", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=TT_27_TRIP_MISS)),
    "fs_125"])
@pytest.mark.parametrize("name, sign", [("pd", -1), ("pu", 1)])
def test_trip_shift_of_a_doubled_device_against_the_hold_bench(bench, trip_table, corner, name, sign):
    _, cell_folder = bench("hold", corner)
    _, doubled_folder = bench("hold", corner, DOUBLED[name])
    simulated_mv = hold_trip_mv(doubled_folder) - hold_trip_mv(cell_folder)
    estimated_mv = (equations.inverter_trip_mv(DOUBLED[name], corner, trip_table)
                    - equations.inverter_trip_mv(SIZING, corner, trip_table))

    # the bench's own direction fails outright rather than as the listed miss
    if np.sign(simulated_mv) != sign:
        pytest.fail(f"{doubled_folder}: {name} doubled moves the bench's trip {simulated_mv:+.1f} mV")
    assert np.sign(estimated_mv) == sign
    assert abs(estimated_mv - simulated_mv) <= abs(simulated_mv) / 3, (estimated_mv, simulated_mv)


# The write estimate reads under the bench, since the latch regenerates before the node reaches the
# trip point: 0.88 of it at tt_27 and 0.81 at fs_125 (616 against 701 mV, 460 against 568 mV). The
# window keeps both and loses either one doubled or halved.
@pytest.mark.parametrize("corner", ["tt_27", "fs_125"])
def test_write_trip_against_the_write_bench(bench, corner):
    figures, _ = bench("write", corner)

    assert 0.65 < equations.write_trip_mv(SIZING, corner) / figures["trip_mv"] < 1.05


def test_write_trip_follows_a_swapped_candidate(bench):
    today, _ = bench("write", "tt_27")
    swapped, _ = bench("write", "tt_27", SWAPPED)

    assert swapped["trip_mv"] > today["trip_mv"] + 30
    assert equations.write_trip_mv(SWAPPED, "tt_27") > equations.write_trip_mv(SIZING, "tt_27") + 30
