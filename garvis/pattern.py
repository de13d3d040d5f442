"""Bench pattern: 16 cycles of writes and reads on the extracted 16x16, driven by a periphery of kit devices.

Sign-off runs it as a command at each of the row's corners (python3 -m garvis.pattern): it finds the far-end
wordline nodes in the netlist that sign-off extracted, writes the deck, runs ngspice in SIGNOFF_DIR and prints
pattern.errors, pattern.min_diff_mv and the wordline delays.
"""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import benches, design, measure, spice

ROWS = 16
COLUMNS = 16
ARRAY = "garvis_array16x16"

# A read is wrong when its differential has the wrong sign or is under this threshold, the input offset that a
# clocked sense amplifier of kit devices would have to overcome: 6 sigma of a StrongARM latch with an
# nfet_01v8 input pair of 1/0.5 um at 1.7 V common mode, 234.9 mV at ss_m40 over 100 seeds, its worst corner
# (runs/sense_offset.md, make sense-offset)
THRESHOLD_MV = 235.0

# TIMING, in ps from the start of each cycle. The gate sources switch at two times a cycle: at its start the
# wordline of the last cycle falls, the precharge turns on and the write drivers off, and when the precharge
# ends the wordline rises with the write drivers and their data. Every source edge is a breakpoint that cuts
# the transient's step, and a factorisation of the rc-extracted 16x16 costs about 0.15 s, so the edges are
# kept together. The sense time was set from the far-end column (runs/pattern.md, section Timing).
TIMING = {
    "cycle_ps": 1500,
    "edge_ps": 50,
    "precharge_ps": 500,     # then the wordline's driver input falls
    "sense_ps": 700,         # after the middle of the driver input's edge
    "end_ps": 800,           # settle after the last cycle before the storage nodes are read
    "step_ps": 500,          # largest transient step
}

# The deck's own simulator options. At the retention benches' gmin=1e-18 abstol=1e-20 a row transient stopped
# at its first time point (fourth review, finding 18). reltol is 1e-2, which make pattern-report compares with
# TIGHT at tt_27.
OPTIONS = "gmin=1e-12 abstol=1e-10 reltol=1e-2 vntol=1e-5"
TIGHT = {"options": "gmin=1e-12 abstol=1e-12 reltol=1e-3", "step_ps": 100}

BITLINES_FILE = "pattern_bitlines.txt"
WORDLINES_FILE = "pattern_wordlines.txt"
CELLS_FILE = "pattern_cells.txt"
WRITES_FILE = "pattern_writes.txt"


class PatternError(RuntimeError):
    pass


# WORDS: a bit per column, column 0 first
def checkerboard():
    return tuple(column % 2 for column in range(COLUMNS))


def corner():
    """Ones in the end columns only."""
    return tuple(int(column in (0, COLUMNS - 1)) for column in range(COLUMNS))


def complement(word):
    return tuple(1 - bit for bit in word)


WORDS = {"checkerboard": checkerboard(), "checkerboard'": complement(checkerboard()),
         "corner": corner(), "corner'": complement(corner())}


@dataclass(frozen=True)
class Cycle:
    kind: str       # "write" or "read"
    row: int
    word: str = ""  # a key of WORDS for a write


# both end rows and two middle rows are written, then each neighbour of theirs with the complement, and each
# written row is read back; rows 3 and 12, never written, are read, and the end rows are read once more after
# the middle rows' writes have driven every bitline both ways
CYCLES = (
    Cycle("write", 0, "checkerboard"), Cycle("write", 1, "checkerboard'"),
    Cycle("write", 15, "corner"), Cycle("write", 14, "corner'"),
    Cycle("write", 7, "checkerboard'"), Cycle("write", 8, "checkerboard"),
    Cycle("write", 6, "checkerboard"), Cycle("write", 9, "checkerboard'"),
    Cycle("read", 0), Cycle("read", 15), Cycle("read", 7), Cycle("read", 8),
    Cycle("read", 3), Cycle("read", 12), Cycle("read", 0), Cycle("read", 15),
)


def initial_state(rows=ROWS, columns=COLUMNS):
    """Q of every cell at the start, set by .ic: a checkerboard whose row 0 is the complement of the
    checkerboard word, so that the first writes flip every cell they reach."""
    return {(row, column): (row + column + 1) % 2 for row in range(rows) for column in range(columns)}


def expected(cycles=CYCLES, rows=ROWS, columns=COLUMNS):
    """The word each read cycle must return, by cycle index, and the state every cell must hold at the end."""
    state = initial_state(rows, columns)
    reads = {}
    for index, cycle in enumerate(cycles):
        if cycle.kind == "write":
            for column, bit in enumerate(WORDS[cycle.word]):
                state[(cycle.row, column)] = bit
        elif cycle.kind == "read":
            reads[index] = tuple(state[(cycle.row, column)] for column in range(columns))
        else:
            raise PatternError(f"cycle {index}: unknown kind {cycle.kind!r}")
    return reads, state


def coverage(cycles=CYCLES, rows=ROWS, columns=COLUMNS):
    """What the plan asks of the cycles, each as a true or false entry."""
    reads, _ = expected(cycles, rows, columns)
    written = {cycle.row for cycle in cycles if cycle.kind == "write"}
    read = {cycle.row for cycle in cycles if cycle.kind == "read"}
    values = {column: {word[column] for word in reads.values()} for column in range(columns)}
    last = {}
    neighbours = True
    for cycle in cycles:
        if cycle.kind == "write":
            last[cycle.row] = WORDS[cycle.word]
        elif cycle.row in written:
            for neighbour in (cycle.row - 1, cycle.row + 1):
                if 0 <= neighbour < rows:
                    neighbours &= cycle.row in last and last.get(neighbour) == complement(last[cycle.row])
    return {
        "cycles": len(cycles) == 16,
        "end_rows_written_and_read": {0, rows - 1} <= written & read,
        "every_column_reads_both": all(values[c] == {0, 1} for c in range(columns)),
        "two_rows_never_written": len(read - written) >= 2,
        "written_rows_read_with_complement_neighbours": neighbours,
        "both_words_written": {cycle.word.rstrip("'") for cycle in cycles
                               if cycle.kind == "write"} == {"checkerboard", "corner"},
    }


# TIMES
def wordline_edge_ps(index, timing=TIMING):
    """The time the driver input of cycle index starts to fall, so that its wordline rises."""
    return index * timing["cycle_ps"] + timing["precharge_ps"]


def sense_time_ps(index, timing=TIMING):
    return wordline_edge_ps(index, timing) + timing["edge_ps"] / 2 + timing["sense_ps"]


def stop_ps(cycles=CYCLES, timing=TIMING):
    return len(cycles) * timing["cycle_ps"] + timing["end_ps"]


def _pwl(points, supply):
    """A PWL source text from (ps, level) points, each level a share of the supply."""
    text = " ".join(f"{time_ps:g}p {level * supply:g}" for time_ps, level in points)
    return f"pwl({text})"


def waves(cycles=CYCLES, timing=TIMING, columns=COLUMNS, rows=ROWS):
    """Each ideal gate source of the periphery as (ps, level) points, levels 0 or 1 of the supply.

    pre_b: the precharge gates, active low; enable: the write drivers' upper gates; one_c, zero_c: column c's
    lower gates, which pull BLB (to write a 1) or BL (to write a 0); in_r: row r's wordline driver input, high
    while the wordline is low. A data source keeps its last word through the reads that follow.
    """
    edge = timing["edge_ps"]
    signals = {"pre_b": [(0, 0)], "enable": [(0, 0)]}
    for column in range(columns):
        signals[f"one_{column}"] = [(0, 0)]
        signals[f"zero_{column}"] = [(0, 0)]
    for row in range(rows):
        signals[f"in_{row}"] = [(0, 1)]

    def step(name, at, level):
        points = signals[name]
        if points[-1][1] == level:
            return
        if at < points[-1][0]:
            raise PatternError(f"{name}: an edge at {at:g} ps starts before the last one ends, {points[-1][0]:g} ps")
        if at > points[-1][0]:
            points.append((at, points[-1][1]))
        points.append((at + edge, level))

    for index, cycle in enumerate(cycles):
        start = index * timing["cycle_ps"]
        if index:
            step(f"in_{cycles[index - 1].row}", start, 1)
        step("pre_b", start, 0)
        step("enable", start, 0)
        rising = wordline_edge_ps(index, timing)
        step("pre_b", rising, 1)
        step(f"in_{cycle.row}", rising, 0)
        if cycle.kind == "write":
            step("enable", rising, 1)
            for column, bit in enumerate(WORDS[cycle.word]):
                step(f"one_{column}", rising, bit)
                step(f"zero_{column}", rising, 1 - bit)
    end = len(cycles) * timing["cycle_ps"]
    step(f"in_{cycles[-1].row}", end, 1)
    step("pre_b", end, 0)
    step("enable", end, 0)
    return signals


# THE NETLIST
def _pieces(net):
    return re.compile(rf"^{re.escape(net)}(__\S+)?$")


def far_end_nodes(netlist_path, rows, column):
    """The wordline node at the access gates of the cell in column of each row, in an extracted netlist: the gate
    of the device between a piece of xr{row}c{column}_q and a piece of BL{column}.

    A netlist that has no such device for a row, or two with different gates, fails.
    """
    try:
        text = Path(netlist_path).read_text()
    except OSError as error:
        raise PatternError(f"{netlist_path}: {error.strerror}") from None
    bitline = _pieces(f"BL{column}")
    storages = {row: _pieces(f"xr{row}c{column}_q") for row in rows}
    found = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) < 6 or not parts[0].upper().startswith("X") or "nfet" not in parts[5]:
            continue
        drain, gate, source = parts[1:4]
        for row, storage in storages.items():
            if ((storage.match(drain) and bitline.match(source)) or (storage.match(source) and bitline.match(drain))):
                if not _pieces(f"WL{row}").match(gate):
                    raise PatternError(f"{netlist_path}: the access device of xr{row}c{column} has its gate on {gate}, "
                                       f"not on WL{row}")
                if found.get(row, gate) != gate:
                    raise PatternError(f"{netlist_path}: two access devices of xr{row}c{column}")
                found[row] = gate
    missing = [row for row in rows if row not in found]
    if missing:
        raise PatternError(f"{netlist_path}: no access device between xr{{row}}c{column}_q and BL{column} for rows "
                           f"{', '.join(map(str, missing))}; the bench needs the extracted netlist")
    return found


def high_pieces(netlist_path, state):
    """The nodes of the extracted array that start at the supply: every piece of VDD and of each bitline, and the
    pieces of each storage node that state holds high. The deck's transient starts from initial values, so every
    node that is not at 0 V must be named."""
    try:
        text = Path(netlist_path).read_text()
    except OSError as error:
        raise PatternError(f"{netlist_path}: {error.strerror}") from None
    nodes = set()
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0][:1].upper() not in "XRC":
            continue
        ends = [part for part in parts[1:] if "=" not in part]
        nodes.update(ends[:4] if parts[0][:1].upper() == "X" else ends[:2])
    high = re.compile(r"^(VDD|BLB?\d+)__\S+$")
    storage = re.compile(r"^xr(\d+)c(\d+)_(q|qb)__\S+$")
    found = []
    for node in sorted(nodes):
        if high.match(node):
            found.append(node)
            continue
        match = storage.match(node)
        if match:
            bit = state.get((int(match.group(1)), int(match.group(2))))
            if bit is None:
                raise PatternError(f"{netlist_path}: {node} belongs to no cell of the array")
            if bit == (match.group(3) == "q"):
                found.append(node)
    if not found:
        raise PatternError(f"{netlist_path}: no piece of VDD or a bitline; the bench needs the extracted netlist")
    return found


# THE DECK
def deck(header_path, netlist_path, supply, periphery, far_nodes, cycles=CYCLES, timing=TIMING, options=OPTIONS):
    """The deck of one corner: header_path holds the models and netlist_path the extracted array."""
    rows = sorted({cycle.row for cycle in cycles})
    sources = {name: _pwl(points, supply) for name, points in waves(cycles, timing).items()}
    reads, _ = expected(cycles)
    senses = [(0, 0)] + [(sense_time_ps(index, timing), 0) for index in sorted(reads)]
    context = dict(header_path=header_path, netlist_path=netlist_path, array=ARRAY, rows=ROWS, columns=COLUMNS,
                   supply=f"{supply:g}", periphery=periphery, sources=sources, senses=_pwl(senses, supply),
                   initial=initial_state(), far_nodes=far_nodes, accessed=rows, options=options,
                   written=sorted({cycle.row for cycle in cycles if cycle.kind == "write"}),
                   high=high_pieces(netlist_path, initial_state()),
                   step_ps=timing["step_ps"], stop_ps=stop_ps(cycles, timing), bitlines_file=BITLINES_FILE,
                   writes_file=WRITES_FILE,
                   wordlines_file=WORDLINES_FILE, cells_file=CELLS_FILE)
    return benches.environment().get_template("pattern.sp.j2").render(**context)


# THE POST
def read_columns(path, names):
    """A wrdata file written with a single time scale and vector names: the time and each named column."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise PatternError(f"{path}: missing") from None
    if not lines:
        raise PatternError(f"{path}: empty")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise PatternError(f"{path}: no header of vector names")
    index = {}
    for name in names:
        if name not in header:
            raise PatternError(f"{path}: no column {name}")
        index[name] = header.index(name)
    time, data = [], {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        parts = line.split()
        if len(parts) != len(header):
            raise PatternError(f"{path}:{number}: {len(parts)} values for {len(header)} columns")
        try:
            values = [float(part) for part in parts]
        except ValueError:
            raise PatternError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise PatternError(f"{path}:{number}: a value that is not finite")
        time.append(values[0])
        for name in names:
            data[name].append(values[index[name]])
    if len(time) < 2 or any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise PatternError(f"{path}: the time column does not rise")
    return time, data


def at(time, values, when):
    """values linearly interpolated at when, which must lie within the run."""
    if not time[0] <= when <= time[-1]:
        raise PatternError(f"{when:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (when - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def crossing(time, values, level, after, rising=True):
    """The first time after 'after' at which values cross level in the direction given, interpolated."""
    for i in range(1, len(time)):
        if time[i] <= after:
            continue
        before, now = values[i - 1], values[i]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            return time[i - 1] + (level - before) / (now - before) * (time[i] - time[i - 1])
    raise PatternError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V after {after:g} s")


def read_errors(differentials_mv, word, threshold_mv=THRESHOLD_MV):
    """Errors of one read and its signed differentials: a bit is an error when its differential, BL less BLB,
    has the wrong sign for the expected bit or is smaller than the threshold."""
    errors, margins = 0, []
    for bit, difference in zip(word, differentials_mv, strict=True):
        signed = difference if bit else -difference
        margins.append(signed)
        if signed < threshold_mv:
            errors += 1
    return errors, margins


def write_time_ps(folder, cycles=CYCLES, timing=TIMING):
    """The longest time from a write's driver edge to the far-column cell's storage nodes crossing, over the
    writes that flip that cell, or None where none of them crossed before its wordline fell. A write that
    fails is counted by the end read, not here."""
    state = initial_state()
    column = COLUMNS - 1
    written = sorted({cycle.row for cycle in cycles if cycle.kind == "write"})
    time, splits = read_columns(Path(folder) / WRITES_FILE, [f"split{row}" for row in written])
    longest = None
    for index, cycle in enumerate(cycles):
        if cycle.kind != "write":
            continue
        bit = WORDS[cycle.word][column]
        flips = state[(cycle.row, column)] != bit
        for c, value in enumerate(WORDS[cycle.word]):
            state[(cycle.row, c)] = value
        if not flips:
            continue
        start = wordline_edge_ps(index, timing) * 1e-12
        try:
            taken = 1e12 * (crossing(time, splits[f"split{cycle.row}"], 0.0, start, rising=bool(bit)) - start)
        except PatternError:
            continue
        if taken <= timing["cycle_ps"] - timing["precharge_ps"]:
            longest = taken if longest is None else max(longest, taken)
    return longest


def read_bitlines(folder):
    """The time and every bitline of a run's bitline file."""
    names = [f"bl{c}" for c in range(COLUMNS)] + [f"blb{c}" for c in range(COLUMNS)]
    return read_columns(Path(folder) / BITLINES_FILE, names)


def sense_differentials_mv(folder, cycles=CYCLES, timing=TIMING, bitlines=None):
    """BL less BLB of every column at every read's sense time, by (cycle index, column); bitlines is the run's
    bitline file as read_bitlines gives it, read here where it is not given."""
    reads, _ = expected(cycles)
    time, bitlines = bitlines or read_bitlines(folder)
    found = {}
    for index in reads:
        when = sense_time_ps(index, timing) * 1e-12
        for c in range(COLUMNS):
            found[(index, c)] = 1000 * (at(time, bitlines[f"bl{c}"], when) - at(time, bitlines[f"blb{c}"], when))
    return found


def figures(folder, supply, far_nodes, cycles=CYCLES, timing=TIMING, threshold_mv=THRESHOLD_MV):
    """Errors, the smallest differential at the sense point and the wordline delays of one run's files."""
    folder = Path(folder)
    reads, state = expected(cycles)
    bitlines = read_bitlines(folder)
    time = bitlines[0]
    if time[-1] < stop_ps(cycles, timing) * 1e-12 * (1 - 1e-6):
        raise PatternError(f"{folder / BITLINES_FILE}: the run stopped at {time[-1]:g} s, before its end at "
                           f"{stop_ps(cycles, timing) * 1e-12:g} s")
    sensed = sense_differentials_mv(folder, cycles, timing, bitlines)
    errors, margins, where = 0, [], []
    for index, word in reads.items():
        differences = [sensed[(index, c)] for c in range(COLUMNS)]
        count, signed = read_errors(differences, word, threshold_mv)
        errors += count
        margins += signed
        where += [(index, column) for column in range(COLUMNS)]
    try:
        wrong = measure.cells_not_holding(measure.read_storage_nodes(folder / CELLS_FILE), state, supply)
    except measure.MeasureError as error:
        raise PatternError(str(error)) from None
    errors += len(wrong)
    least = min(range(len(margins)), key=lambda i: margins[i])
    rows = sorted(far_nodes)
    names = [f"near{row}" for row in rows] + [f"far{row}" for row in rows]
    wtime, wordlines = read_columns(folder / WORDLINES_FILE, names)
    delays50, delays90 = [], []
    for row in rows:
        first = next(index for index, cycle in enumerate(cycles) if cycle.row == row)
        start = wordline_edge_ps(first, timing) * 1e-12
        near50 = crossing(wtime, wordlines[f"near{row}"], supply / 2, start)
        far50 = crossing(wtime, wordlines[f"far{row}"], supply / 2, start)
        far90 = crossing(wtime, wordlines[f"far{row}"], 0.9 * supply, start)
        delays50.append(1e12 * (far50 - near50))
        delays90.append(1e12 * (far90 - start))
    return {"errors": errors, "read_errors": errors - len(wrong), "cell_errors": len(wrong),
            "write_far_ps": write_time_ps(folder, cycles, timing),
            "min_diff_mv": margins[least], "min_diff_cycle": where[least][0] + 1, "min_diff_column": where[least][1],
            "wl_far_delay_ps": max(delays50), "wl_far_rise_ps": max(delays90), "wrong_cells": wrong}


def main(argv=None):
    """Sign-off's command: one corner, in SIGNOFF_DIR, with SIGNOFF_HEADER and SIGNOFF_NETLIST."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"pattern: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except ValueError:
        print("pattern: SIGNOFF_VDD is not a number", file=sys.stderr)
        return 1
    try:
        periphery = design.periphery("design/sizing.toml")
        rows = sorted({cycle.row for cycle in CYCLES})
        far = far_end_nodes(netlist, rows, COLUMNS - 1)
        text = deck(header, netlist, supply, periphery, far)
        run(text, folder)
        found = figures(folder, supply, far)
    except (PatternError, design.SizingError, measure.MeasureError) as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1
    for key, value in found.items():
        if value is None:
            print(f"pattern: {key} not measured")
            continue
        if key == "wrong_cells":
            for row, column in value:
                print(f"pattern: xr{row}c{column} does not hold its expected value at the end")
            continue
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


def run(text, folder, timeout=3600):
    """Runs the deck in folder as pattern.sp; an error line or exit fails."""
    try:
        return spice.batch(text, folder, "pattern", timeout)
    except spice.SpiceError as error:
        raise PatternError(str(error)) from None


if __name__ == "__main__":
    sys.exit(main())
