"""runs/pattern.md from the pattern runs of a sign-off run, beside a hand RC estimate of the far-end wordline
delay and an estimate of one read's differential from the bitcell's read current and the bitline capacitance."""

import argparse
import re
import sys
from pathlib import Path

from . import benches, design, layout, pattern, runner, spec, spice, tiler
from .arrayleakage import checkerboard

# poly's sheet resistance in the kit's Magic technology file (resist allpolynonres, 48200 milliohm per square)
POLY_OHMS_PER_SQUARE = 48.2
# the gate oxide of nfet_01v8 in the kit's models (toxe 4.148 nm, epsrox 3.9)
COX_F_PER_UM2 = 3.9 * 8.854e-12 / 4.148e-9 * 1e-12
# a distributed RC line driven by a step reaches 50% at its far end after 0.38 RC
DISTRIBUTED_50 = 0.38
FREQUENCY = 1e6
CHECK_CORNER = "tt_27"
# the second method must agree within this ratio either way, which a factor of 2 in either input exceeds
AGREEMENT_RATIO = 1.5


class ReportError(RuntimeError):
    pass


# THE WORDLINE BY HAND
def wordline_length_um(sizing):
    """Poly from the centre of the near-end wordline label (column 0) to the far access gate (column 15)."""
    array = tiler.place(sizing, pattern.ROWS, pattern.COLUMNS)
    bitcell = layout.bitcell(sizing)
    label = tiler._label(bitcell, "WL")
    x = layout.bitcell_geometry(sizing)[0]
    lefts = {instance.column: instance.x for instance in array.instances if instance.name.startswith("xr0c")}
    near = lefts[0] + (label.x1 + label.x2) / 2
    far = lefts[pattern.COLUMNS - 1] + x["ax1"] + sizing.ax.l / 2
    return far - near


def wordline_wire_f(netlist_path, row=0):
    """The extracted capacitance of every piece of WL{row} to other nets, in F."""
    piece = re.compile(rf"^WL{row}(__\S+)?$")
    total = 0.0
    for line in Path(netlist_path).read_text().splitlines():
        parts = line.split()
        if len(parts) < 4 or not parts[0].upper().startswith("C"):
            continue
        ends = [bool(piece.match(node)) for node in parts[1:3]]
        if ends[0] != ends[1]:
            total += float(parts[3])
    if total <= 0:
        raise ReportError(f"{netlist_path}: no capacitance on WL{row}")
    return total


def hand_wordline(sizing, netlist_path):
    """The poly line's resistance, its capacitance (access gates by the oxide, wire from the extraction) and the
    far end's 50% delay after the near end's, for a step."""
    length = wordline_length_um(sizing)
    resistance = POLY_OHMS_PER_SQUARE * length / layout.RULES["poly.1a"]
    gates = 2 * pattern.COLUMNS * COX_F_PER_UM2 * sizing.ax.w * sizing.ax.l
    wire = wordline_wire_f(netlist_path)
    delay = DISTRIBUTED_50 * resistance * (gates + wire)
    return {"length_um": length, "ohms": resistance, "gates_f": gates, "wire_f": wire, "delay_ps": delay * 1e12}


# THE READ BY HAND
def bitline_capacitance_f(folder, header_path, netlist_path, supply, column=pattern.COLUMNS - 1):
    """BL{column}'s capacitance by an AC run of the extracted array with the bench's periphery off."""
    folder = runner.fresh(folder)
    result = folder / "capacitance.txt"
    text = benches.environment().get_template("bitline_cap.sp.j2").render(
        header_path=header_path, netlist_path=netlist_path, array=pattern.ARRAY, rows=pattern.ROWS,
        columns=pattern.COLUMNS, column=column, supply=f"{supply:g}", periphery=design.periphery(),
        pattern=checkerboard(), frequency=f"{FREQUENCY:g}", result_file=result.name)
    try:
        spice.batch(text, folder, "capacitance")
    except spice.SpiceError as error:
        raise ReportError(f"bitline capacitance: {error}") from None
    try:
        name, value = result.read_text().split()
        capacitance = float(value)
    except (OSError, ValueError):
        raise ReportError(f"{result}: missing or garbled") from None
    if name != "capacitance_f" or not capacitance > 0:
        raise ReportError(f"{result}: no positive capacitance")
    return capacitance


def read_current_ua(folder, process, temp):
    """The extracted bitcell's read current at 1.8 V, as the read_current row's bench prints it."""
    runner.simulate("read", folder, process, temp, netlist="extracted")
    found = re.search(r"^current_ua = (\S+)", (Path(folder) / "run.log").read_text(), re.M)
    if not found:
        raise ReportError(f"{folder}: bench read printed no current_ua")
    return float(found.group(1))


def estimated_differential_mv(current_ua, interval_ps, capacitance_f):
    """The differential a constant read current builds on the bitline in the interval."""
    if capacitance_f <= 0 or interval_ps <= 0:
        raise ReportError(f"an interval of {interval_ps:g} ps or a capacitance of {capacitance_f:g} F")
    return 1e3 * current_ua * 1e-6 * interval_ps * 1e-12 / capacitance_f


def agrees(simulated_mv, estimated_mv, ratio=AGREEMENT_RATIO):
    return 1 / ratio <= simulated_mv / estimated_mv <= ratio


def check_read(run_folder, far_nodes, supply, current_ua, capacitance_f, index=None, column=pattern.COLUMNS - 1):
    """One read of the far column: the simulated differential at the sense time against the read current over
    the interval from the far end's wordline reaching 50% to the sense time."""
    reads, _ = pattern.expected()
    index = min(reads) if index is None else index
    cycle = pattern.CYCLES[index]
    time, bitlines = pattern.read_columns(Path(run_folder) / pattern.BITLINES_FILE, [f"bl{column}", f"blb{column}"])
    wtime, wordlines = pattern.read_columns(Path(run_folder) / pattern.WORDLINES_FILE, [f"far{cycle.row}"])
    sense = pattern.sense_time_ps(index) * 1e-12
    start = pattern.wordline_edge_ps(index) * 1e-12
    far50 = pattern.crossing(wtime, wordlines[f"far{cycle.row}"], supply / 2, start)
    simulated = 1000 * abs(pattern.at(time, bitlines[f"bl{column}"], sense) - pattern.at(time, bitlines[f"blb{column}"], sense))
    interval = 1e12 * (sense - far50)
    estimated = estimated_differential_mv(current_ua, interval, capacitance_f)
    return {"cycle": index + 1, "row": cycle.row, "column": column, "simulated_mv": simulated, "interval_ps": interval,
            "estimated_mv": estimated, "agrees": agrees(simulated, estimated)}


def threshold_time_ps(run_folder, column=pattern.COLUMNS - 1):
    """The longest time, over the reads, from the driver edge to the column's differential reaching the sense
    threshold in its expected sense, between the transient's time points."""
    reads, _ = pattern.expected()
    time, bitlines = pattern.read_columns(Path(run_folder) / pattern.BITLINES_FILE, [f"bl{column}", f"blb{column}"])
    longest = 0.0
    for index, word in reads.items():
        sign = 1 if word[column] else -1
        signed = [sign * (high - low) for high, low in zip(bitlines[f"bl{column}"], bitlines[f"blb{column}"])]
        start = pattern.wordline_edge_ps(index) * 1e-12
        reached = pattern.crossing(time, signed, pattern.THRESHOLD_MV / 1000, start)
        longest = max(longest, 1e12 * (reached - start))
    return longest


def slope_current_ua(run_folder, capacitance_f, index, column=0, upper=1.5, lower=1.0):
    """The current that discharges the low bitline of one read between upper and lower volts, from its slope on
    capacitance_f: the near column, whose wordline is up within about 100 ps."""
    reads, _ = pattern.expected()
    line = f"blb{column}" if reads[index][column] else f"bl{column}"
    time, bitlines = pattern.read_columns(Path(run_folder) / pattern.BITLINES_FILE, [line])
    start = pattern.wordline_edge_ps(index) * 1e-12
    first = pattern.crossing(time, bitlines[line], upper, start, rising=False)
    second = pattern.crossing(time, bitlines[line], lower, start, rising=False)
    return 1e6 * capacitance_f * (upper - lower) / (second - first)


# THE SIMULATOR SETTINGS
def tight_run(folder, header_path, netlist_path, supply, far_nodes):
    """The bench's deck at tighter settings (pattern.TIGHT), run in folder, for comparison with a sign-off run."""
    folder = runner.fresh(folder)
    timing = dict(pattern.TIMING, step_ps=pattern.TIGHT["step_ps"])
    text = pattern.deck(header_path, netlist_path, supply, design.periphery(), far_nodes, timing=timing,
                        options=pattern.TIGHT["options"])
    pattern.run(text, folder)
    return folder


def largest_change_mv(run_folder, other_folder):
    """The largest change of any read's differential at its sense time between two runs, and where."""
    first = pattern.sense_differentials_mv(run_folder)
    second = pattern.sense_differentials_mv(other_folder)
    key = max(first, key=lambda key: abs(first[key] - second[key]))
    return abs(first[key] - second[key]), key


# THE REPORT
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m garvis.patternreport")
    parser.add_argument("--runs", default="build/signoff/array/spec/pattern")
    parser.add_argument("--netlist", default="build/extracted/garvis_array16x16.spice")
    parser.add_argument("--limits", default="signoff/array.limits.toml")
    parser.add_argument("--out", default="build/pattern_report")
    parser.add_argument("--report", default="runs/pattern.md")
    parser.add_argument("--run", default="`make signoff-array`", help="names the sign-off run in the report")
    parser.add_argument("--kept-tight", action="store_true",
                        help="read the tighter run that an earlier call left in OUT/tight rather than run it again")
    arguments = parser.parse_args(argv)
    try:
        limits = spec.load(arguments.limits)
        corners = [limits.corner(name) for name in limits.row("pattern").corners]
        sizing = design.load()
        netlist = Path(arguments.netlist)
        rows = sorted({cycle.row for cycle in pattern.CYCLES})
        far = pattern.far_end_nodes(netlist, rows, pattern.COLUMNS - 1)
        found = {}
        for corner in corners:
            folder = Path(arguments.runs) / corner.name
            if not folder.is_dir():
                raise ReportError(f"{folder}: no pattern run at {corner.name}")
            found[corner.name] = pattern.figures(folder, runner.SUPPLY_V, far)
            found[corner.name]["threshold_ps"] = threshold_time_ps(folder)
        hand = hand_wordline(sizing, netlist)
        corner = limits.corner(CHECK_CORNER)
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        header = out / "header.spice"
        header.write_text(spice.header(corner.process, corner.temp) + "\n")
        capacitance = bitline_capacitance_f(out / "capacitance", header.resolve(), netlist.resolve(), runner.SUPPLY_V)
        current = read_current_ua(out / "read", corner.process, corner.temp)
        check = check_read(Path(arguments.runs) / CHECK_CORNER, far, runner.SUPPLY_V, current, capacitance)
        if arguments.kept_tight:
            tight = out / "tight"
        else:
            tight = tight_run(out / "tight", header.resolve(), netlist.resolve(), runner.SUPPLY_V, far)
        tight_figures = pattern.figures(tight, runner.SUPPLY_V, far)
        change = largest_change_mv(Path(arguments.runs) / CHECK_CORNER, tight)
        slope = slope_current_ua(tight, capacitance, check["cycle"] - 1)
    except (ReportError, pattern.PatternError, spec.SpecError, design.SizingError, runner.RunError,
            spice.SpiceError) as error:
        print(f"garvis: {error}", file=sys.stderr)
        return 1
    from .cli import _commit
    commit = _commit()
    command = "python -m garvis.patternreport " + " ".join(sys.argv[1:] if argv is None else argv)
    Path(arguments.report).write_text(report(found, hand, check, current, capacitance, arguments.run, commit,
                                             design.periphery(), tight_figures, change, slope, command))
    print(f"wrote {arguments.report}")
    return 0 if check["agrees"] else 1


def report(found, hand, check, current_ua, capacitance_f, run, commit, periphery, tight, change, slope_ua,
           command="python -m garvis.patternreport"):
    timing = pattern.TIMING
    lines = [
        "# Write-and-read pattern on the extracted 16x16",
        "",
        f"Figures of bench pattern from {run}, read again by `{command}` at commit {commit}, which also made the "
        "estimates below.",
        "",
        "## Results",
        "",
        f"A read bit is an error when its differential at the sense point, BL less BLB, has the wrong sign or is "
        f"under {pattern.THRESHOLD_MV:g} mV, and a cell that does not hold its expected value at the end of the run "
        "is an error too. The smallest differential is signed, so a read of the wrong sign shows as negative.",
        "",
        "| corner | errors | reads wrong | cells wrong | smallest differential (mV) | at cycle, column | far-end wordline "
        "delay (ps) | far end at 90% (ps) | far column at the threshold (ps) | far-column write (ps) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, figures in found.items():
        write = "not measured" if figures["write_far_ps"] is None else f"{figures['write_far_ps']:.1f}"
        lines.append(f"| {name} | {figures['errors']} | {figures['read_errors']} | {figures['cell_errors']} | "
                     f"{figures['min_diff_mv']:.1f} | {figures['min_diff_cycle']}, {figures['min_diff_column']} | "
                     f"{figures['wl_far_delay_ps']:.1f} | {figures['wl_far_rise_ps']:.1f} | "
                     f"{figures['threshold_ps']:.0f} | {write} |")
    worst = max(found, key=lambda name: found[name]["wl_far_delay_ps"])
    lines += [
        "",
        "The far-end delay is the far access gate's 50% crossing less the wordline port's, the largest over the rows "
        "the cycles open. The 90% figure, the far column's time to reach the threshold in every read and the "
        "far-column cell's time to flip in every write that flips it are counted from the start of the driver "
        "input's edge, each the longest of its kind. The threshold time is interpolated between the transient's "
        f"time points, which lie up to {pattern.TIMING['step_ps']} ps apart while the bitlines move. The sense point "
        f"sits {pattern.TIMING['edge_ps'] / 2 + pattern.TIMING['sense_ps']:g} ps after the edge starts and the "
        f"wordline falls {pattern.TIMING['cycle_ps'] - pattern.TIMING['precharge_ps']} ps after it.",
        "",
        "## The wordline by hand",
        "",
        f"The poly wordline runs {hand['length_um']:.2f} um from the port to the far access gate at "
        f"{layout.RULES['poly.1a']:g} um wide, {hand['ohms'] / 1e3:.2f} kOhm at {POLY_OHMS_PER_SQUARE:g} Ohm per "
        f"square. It carries {2 * pattern.COLUMNS} access gates, {hand['gates_f'] * 1e15:.1f} fF by the oxide alone, "
        f"and {hand['wire_f'] * 1e15:.1f} fF of wiring in the extraction. A distributed line reaches 50% at its far "
        f"end {DISTRIBUTED_50:g} RC after a step at its near end, {hand['delay_ps']:.0f} ps. The bench's largest is "
        f"{found[worst]['wl_far_delay_ps']:.1f} ps at {worst}, a ratio of "
        f"{found[worst]['wl_far_delay_ps'] / hand['delay_ps']:.2f}. The inverter's edge is slower than a step, and "
        "the overlap and fringe capacitance of the gates is left out of the estimate.",
        "",
        "## One read by hand",
        "",
        f"Cycle {check['cycle']} reads row {check['row']}. In column {check['column']}, the far column, the "
        f"differential at the sense time is {check['simulated_mv']:.1f} mV at {CHECK_CORNER}. The extracted "
        f"bitcell's read current at 1.8 V is {current_ua:.2f} uA (bench read, the read_current row's), and "
        f"BL{check['column']} with the periphery off is {capacitance_f * 1e15:.2f} fF by an AC run of the extracted "
        f"array at {FREQUENCY / 1e6:g} MHz. Over the {check['interval_ps']:.0f} ps from the far end's wordline "
        f"reaching 50% to the sense time, that current gives {check['estimated_mv']:.1f} mV, a ratio of "
        f"{check['simulated_mv'] / check['estimated_mv']:.2f}. The check asks for a ratio within "
        f"{1 / AGREEMENT_RATIO:.2f} to {AGREEMENT_RATIO:g}, which a factor of 2 in the current, the interval or "
        f"the capacitance would leave, and the ratio is {'within' if check['agrees'] else 'outside'} it.",
        "",
        f"Where the bitline is still far from VSS, the slope gives the current. In the same read at {CHECK_CORNER}, "
        f"rerun with the tighter settings below, column 0's low bitline falls from 1.5 to 1.0 V at a rate that on "
        f"{capacitance_f * 1e15:.2f} fF is {slope_ua:.1f} uA, {slope_ua / current_ua:.2f} of bench read's current.",
        "",
        "## Timing",
        "",
        "| step | time in the cycle (ps) |",
        "|---|---|",
        "| last wordline's driver input rises, precharge on, write drivers off | 0 |",
        f"| precharge off, wordline driver input falls, write drivers on with their data in a write | "
        f"{timing['precharge_ps']} |",
        f"| sense point | {timing['precharge_ps'] + timing['edge_ps'] / 2 + timing['sense_ps']:g} |",
        f"| next cycle | {timing['cycle_ps']} |",
        "",
        f"Every source edge takes {timing['edge_ps']} ps, and the transient's step is at most {timing['step_ps']} ps. "
        f"The deck sets `{pattern.OPTIONS}`. Rerun at {CHECK_CORNER} with `{pattern.TIGHT['options']}` and a step of "
        f"at most {pattern.TIGHT['step_ps']} ps, the bench gives {tight['errors']} errors and a smallest differential "
        f"of {tight['min_diff_mv']:.1f} mV (against {found[CHECK_CORNER]['min_diff_mv']:.1f} mV), and no read's "
        f"differential moves by more than {change[0]:.1f} mV (cycle {change[1][0] + 1}, column {change[1][1]}).",
        "",
        "## The periphery",
        "",
        "| device | W/L (um) |",
        "|---|---|",
    ]
    lines += [f"| {name} | {device.w:g}/{device.l:g} |" for name, device in periphery.items()]
    lines.append("")
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
