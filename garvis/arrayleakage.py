"""Bench leakage: the standby current of the extracted 16x16 at the worst bitcell DRV of bench gap plus 50 mV.

Sign-off runs it as a command at each corner (python3 -m garvis.arrayleakage bench). `make array-leakage` runs the
same deck at 1.8 V and at the lowest canary set's supply of runs/standby_power.md as well, beside the lone
bitcell's bench leakage, into runs/array_leakage.md.
"""

import argparse
import os
import re
import sys
import time
from pathlib import Path

from . import benches, runner, spec, spice
from .measure import MeasureError, cells_not_holding, read_storage_nodes

ARRAY = "garvis_array16x16"
ROWS = 16
COLUMNS = 16
CELLS = ROWS * COLUMNS
MARGIN_MV = 50.0
GAP_TABLE = "runs/bitcell_gap.md"
POWER_TABLE = "runs/standby_power.md"
SAMPLES = 50
CURRENTS_FILE = "leakage_currents.txt"
CELLS_FILE = "leakage_cells.txt"


class ArrayLeakageError(RuntimeError):
    pass


# THE SUPPLIES
def _table_rows(text, path, first):
    """The rows of the markdown table whose header starts with first, as lists of stripped cells."""
    lines = text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.startswith(f"| {first} |"))
    except StopIteration:
        raise ArrayLeakageError(f"{path}: no table headed '{first}'") from None
    header = [cell.strip() for cell in lines[start].strip().strip("|").split("|")]
    rows = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])
    for row in rows:
        if len(row) != len(header):
            raise ArrayLeakageError(f"{path}: a row of {len(row)} cells under a header of {len(header)}: {row}")
    return header, rows


def _number(text, path, what):
    try:
        return float(text)
    except ValueError:
        raise ArrayLeakageError(f"{path}: {what} is not a number: {text!r}") from None


def gap_supplies(path=GAP_TABLE):
    """The sign-off run that the strict gap table names, and each corner's highest bitcell DRV over its
    samples in mV. A corner with fewer than all its samples fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError:
        raise ArrayLeakageError(f"{path}: missing") from None
    found = re.search(r"the values of (.+?)\. Do not edit", text)
    if not found:
        raise ArrayLeakageError(f"{path}: the table does not name the run it came from")
    header, rows = _table_rows(text, path, "Corner")
    try:
        samples = header.index("Samples")
        worst = header.index("Highest bitcell DRV (mV)")
    except ValueError:
        raise ArrayLeakageError(f"{path}: no column 'Samples' or 'Highest bitcell DRV (mV)'") from None
    supplies = {}
    for row in rows:
        if row[samples] != f"{SAMPLES} of {SAMPLES}":
            raise ArrayLeakageError(f"{path}: {row[0]} has {row[samples]} samples, not all {SAMPLES}")
        supplies[row[0]] = _number(row[worst], path, f"the highest bitcell DRV of {row[0]}")
    return found.group(1), supplies


def set_supplies(path=POWER_TABLE):
    """Each corner's lowest canary set in mV and the lone bitcell's leakage in pA at 1.8 V and at that set, from
    the standby power table of the canary configuration."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError:
        raise ArrayLeakageError(f"{path}: missing") from None
    header, rows = _table_rows(text, path, "corner | set (mV)")
    columns = {"set_mv": "set (mV)", "full_pa": "current at 1.8 V (pA)", "set_pa": "at the set (pA)"}
    try:
        index = {key: header.index(name) for key, name in columns.items()}
    except ValueError:
        raise ArrayLeakageError(f"{path}: the standby power table lacks one of {', '.join(columns.values())}") from None
    return {row[0]: {key: _number(row[i], path, f"{columns[key]} of {row[0]}") for key, i in index.items()}
            for row in rows}


def standby_supply_mv(corner, path=GAP_TABLE):
    run, supplies = gap_supplies(path)
    if corner not in supplies:
        raise ArrayLeakageError(f"{path}: no row for corner {corner}")
    return supplies[corner] + MARGIN_MV


# THE DECK
def checkerboard():
    """Q of every cell by (row, column), as benches.checkerboard sets them."""
    return {benches.cell_position(cell["name"]): cell["state"] for cell in benches.checkerboard(ROWS, COLUMNS)}


def deck(header_path, netlist_path, supply_mv):
    return benches.environment().get_template("array_leakage.sp.j2").render(
        header_path=header_path, netlist_path=netlist_path, array=ARRAY, rows=ROWS, columns=COLUMNS,
        supply=f"{supply_mv / 1000:g}", pattern=checkerboard(), currents_file=CURRENTS_FILE, cells_file=CELLS_FILE)


def run(text, folder, timeout=1800):
    """Runs the deck in folder as leakage.sp, after removing the files of an earlier run; an error line or exit
    fails."""
    for name in (CURRENTS_FILE, CELLS_FILE):
        (Path(folder) / name).unlink(missing_ok=True)
    try:
        spice.batch(text, folder, "leakage", timeout)
    except spice.SpiceError as error:
        raise ArrayLeakageError(str(error)) from None


# THE POST
def read_currents(path):
    """The supply's and the bitlines' currents in A, from lines 'supply_a X' and 'bitline_a X'."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise ArrayLeakageError(f"{path}: missing") from None
    found = {}
    for number, line in enumerate(lines, 1):
        parts = line.split()
        if len(parts) != 2 or parts[0] not in ("supply_a", "bitline_a"):
            raise ArrayLeakageError(f"{path}:{number}: not 'supply_a X' or 'bitline_a X': {line.strip()!r}")
        found[parts[0]] = _number(parts[1], path, parts[0])
    for key in ("supply_a", "bitline_a"):
        if key not in found:
            raise ArrayLeakageError(f"{path}: no {key}")
    return found["supply_a"], found["bitline_a"]


def lost_cells(path, supply_mv):
    """Cells of the checkerboard whose higher node is not the written one by more than half the supply, by name."""
    try:
        lost = cells_not_holding(read_storage_nodes(path), checkerboard(), supply_mv / 1000)
    except MeasureError as error:
        raise ArrayLeakageError(f"{path}: {error}") from None
    return [f"xr{row}c{column}" for row, column in lost]


def figures(folder, supply_mv):
    folder = Path(folder)
    supply_a, bitline_a = read_currents(folder / CURRENTS_FILE)
    lost = lost_cells(folder / CELLS_FILE, supply_mv)
    if lost:
        raise ArrayLeakageError(f"{folder}: {len(lost)} cells lost their state at {supply_mv:g} mV, the first "
                                f"{lost[0]}, so the current is not that of a held array")
    return {"standby_na": 1e9 * supply_a, "bitline_na": 1e9 * bitline_a,
            "power_nw": supply_mv / 1000 * 1e9 * (supply_a + bitline_a), "cell_pa": 1e12 * supply_a / CELLS,
            "supply_mv": supply_mv}


def measure(folder, header_path, netlist_path, supply_mv):
    run(deck(header_path, netlist_path, supply_mv), folder)
    return figures(folder, supply_mv)


def command():
    """Sign-off's command: one corner at its worst bitcell DRV plus 50 mV."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"leakage: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        found = measure(folder, header, netlist, standby_supply_mv(corner))
    except ArrayLeakageError as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["bench"]:
        return command()
    return report_main(argv)


# THE REPORT
def _run(arguments):
    folder, process, temp, netlist, supply_mv = arguments
    folder = runner.fresh(folder)
    header = folder / "header.spice"
    header.write_text(spice.header(process, temp) + "\n")
    started = time.perf_counter()
    found = measure(folder, header.resolve(), Path(netlist).resolve(), supply_mv)
    found["seconds"] = time.perf_counter() - started
    return found


def report_main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m garvis.arrayleakage")
    parser.add_argument("--limits", default="signoff/array.limits.toml")
    parser.add_argument("--netlist", default="build/signoff/array/netlists/garvis_array16x16.spice")
    parser.add_argument("--out", default="build/array_leakage")
    parser.add_argument("--report", default="runs/array_leakage.md")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--corners", nargs="*", help="default: every corner of the limits")
    arguments = parser.parse_args(argv)
    try:
        limits = spec.load(arguments.limits)
        corners = [limits.corner(name) for name in (arguments.corners or [corner.name for corner in limits.corners])]
        run_name, worst = gap_supplies()
        sets = set_supplies()
        if not Path(arguments.netlist).is_file():
            raise ArrayLeakageError(f"{arguments.netlist}: missing; make signoff-array extracts it")
        jobs = {}
        for corner in corners:
            for kind, supply_mv in (("standby", worst[corner.name] + MARGIN_MV), ("full", 1800.0),
                                    ("set", sets[corner.name]["set_mv"])):
                jobs[(corner.name, kind)] = (Path(arguments.out) / f"{corner.name}_{kind}", corner.process,
                                             corner.temp, arguments.netlist, supply_mv)
        started = time.perf_counter()
        found = runner.parallel(_run, jobs, arguments.workers, ArrayLeakageError, print, "leakage")
        seconds = time.perf_counter() - started
    except (ArrayLeakageError, spec.SpecError, runner.RunError, spice.SpiceError, KeyError) as error:
        print(f"garvis: {error}", file=sys.stderr)
        return 1
    command_line = "python -m garvis.arrayleakage " + " ".join(argv)
    Path(arguments.report).write_text(report(found, corners, run_name, sets, command_line.strip(), seconds,
                                             arguments.workers))
    print(f"wrote {arguments.report}")
    return 0


def agreement(array_pa, lone_pa):
    """The array's current per cell over the lone cell's, less one, in percent."""
    if lone_pa <= 0:
        raise ArrayLeakageError(f"the lone cell's current {lone_pa:g} pA is not positive")
    return 100 * (array_pa / lone_pa - 1)


def report(found, corners, run_name, sets, command_line, seconds, workers):
    from .cli import _commit
    commit = _commit()
    lines = [
        "# Standby leakage of the 16x16",
        "",
        f"Made by `{command_line}` at commit {commit}, on the rc-extracted 16x16 that sign-off extracts "
        f"for the arrays' configuration. The {len(found)} runs took {seconds:.0f} s with {workers} workers.",
        "",
        "The array holds a checkerboard with every wordline on VSS and every bitline at the supply. The standby "
        f"supply is each corner's highest bitcell DRV over the {SAMPLES} samples of bench gap plus "
        f"{MARGIN_MV:g} mV, from the strict gap table of {run_name}. The set is the lowest canary set of the "
        "standby power table of the canary configuration, where the lone bitcell's leakage (schematic, bench "
        "leakage) was measured. Per cell is the array's supply current over 256. The taps and edges hold no "
        "device, so the array's current over 256 should equal the lone cell's, and the columns of the difference "
        "are the second method for both benches. The lone cell's figures are printed to four digits.",
        "",
        "| corner | standby supply (mV) | array at it (nA) | at 1.8 V (nA) | per cell (pA) | lone cell (pA) | "
        "array less lone (%) | set (mV) | array at the set (nA) | per cell (pA) | lone cell (pA) | "
        "array less lone (%) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    worst = max(corners, key=lambda corner: found[(corner.name, "standby")]["standby_na"])
    for corner in corners:
        standby, full, at_set = (found[(corner.name, kind)] for kind in ("standby", "full", "set"))
        lone = sets[corner.name]
        lines.append(
            f"| {corner.name} | {standby['supply_mv']:.2f} | {standby['standby_na']:.4g} | {full['standby_na']:.4g} | "
            f"{full['cell_pa']:.4g} | {lone['full_pa']:.4g} | {agreement(full['cell_pa'], lone['full_pa']):+.2f} | "
            f"{at_set['supply_mv']:.2f} | {at_set['standby_na']:.4g} | {at_set['cell_pa']:.4g} | {lone['set_pa']:.4g} | "
            f"{agreement(at_set['cell_pa'], lone['set_pa']):+.2f} |")
    lines += ["", f"The highest standby current is {found[(worst.name, 'standby')]['standby_na']:.4g} nA at "
              f"{worst.name}.", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
