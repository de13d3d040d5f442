"""Signed butterfly SNM and the checks on search records that the bench post scripts use."""

import math
import re
from pathlib import Path

import numpy as np

ROOT2 = math.sqrt(2.0)


class MeasureError(ValueError):
    pass


def read_table(path, columns=2):
    """Rows of floats from an ngspice wrdata file; anything short, empty or unparsed fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} columns, got {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite: {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return np.array(rows)


def read_storage_nodes(path):
    """Q and QB of each bitcell of an array by (row, column), from lines 'xr{row}c{column} q qb'."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise MeasureError(f"{path}: missing") from None
    cells = {}
    for number, line in enumerate(lines, 1):
        parts = line.split()
        found = re.match(r"^xr(\d+)c(\d+)$", parts[0]) if len(parts) == 3 else None
        if not found:
            raise MeasureError(f"{path}:{number}: not 'name q qb': {line.strip()!r}")
        try:
            cells[(int(found.group(1)), int(found.group(2)))] = (float(parts[1]), float(parts[2]))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    return cells


def cells_not_holding(cells, state, supply):
    """The cells, sorted, whose expected high node is not above the other by more than half the supply in volts;
    state is each cell's expected Q. A cell of state missing from cells fails."""
    missing = sorted(set(state) - set(cells))
    if missing:
        raise MeasureError(f"{len(missing)} cells not read, the first xr{missing[0][0]}c{missing[0][1]}")
    return [key for key, bit in sorted(state.items())
            if (cells[key][0] - cells[key][1] if bit else cells[key][1] - cells[key][0]) <= supply / 2]


def read_vtc(path):
    """A transfer curve, (input, output) pairs; needs at least three points."""
    table = read_table(path, 2)
    if len(table) < 3:
        raise MeasureError(f"{path}: {len(table)} points is too few for a transfer curve")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: the swept input is not strictly rising")
    return table[:, 0], table[:, 1]


def _rotated(q, qb):
    """Sorts a curve in the (Q, QB) plane by u = (Q - QB)/sqrt2 and gives v = (Q + QB)/sqrt2."""
    u = (q - qb) / ROOT2
    v = (q + qb) / ROOT2
    order = np.argsort(u, kind="stable")
    u, v = u[order], v[order]
    if np.any(np.diff(u) <= 0):
        raise MeasureError("a transfer curve folds back on itself; it is not an inverter's")
    return u, v


# largest swing of a free node, in volts, under which a latch counts as having no gain
NO_GAIN_V = 1e-3


def lobes(forward, reverse):
    """Signed side of the largest square in each lobe of the butterfly, in volts.

    forward is (Q, QB) with Q forced, reverse is (QB, Q) with QB forced. The first value
    belongs to the lobe of the state Q = 0, the second to Q = 1. A lobe that has closed gives
    the negative of the largest square that fits the wrong way round on its side of Q = QB.
    """
    q_forced, qb_read = (np.asarray(a, dtype=float) for a in forward)
    qb_forced, q_read = (np.asarray(a, dtype=float) for a in reverse)

    # A latch with no gain left, such as a cell at 50 mV at fs_m40, holds each free node at one level
    # whatever the forced one does, so its two curves meet only at a corner of the square. It holds no
    # state, and both lobes read zero, as a closed butterfly does at its fold.
    if np.ptp(qb_read) < NO_GAIN_V and np.ptp(q_read) < NO_GAIN_V:
        return 0.0, 0.0

    u_a, v_a = _rotated(q_forced, qb_read)
    u_b, v_b = _rotated(q_read, qb_forced)

    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    if not low < 0 < high:
        raise MeasureError("the two transfer curves do not overlap across Q = QB")

    # both curves are piecewise linear in u, so the extremes sit on their breakpoints
    grid = np.union1d(u_a, u_b)
    grid = np.union1d(grid[(grid >= low) & (grid <= high)], [low, 0.0, high])
    gap = np.interp(grid, u_a, v_a) - np.interp(grid, u_b, v_b)

    zero_side = grid <= 0
    one_side = grid >= 0
    return float(np.max(gap[zero_side]) / ROOT2), float(np.max(-gap[one_side]) / ROOT2)


def snm(forward, reverse):
    """The smaller signed lobe, in volts."""
    return min(lobes(forward, reverse))


def lobes_from_files(forward_path, reverse_path):
    return lobes(read_vtc(forward_path), read_vtc(reverse_path))


def snm_from_files(forward_path, reverse_path):
    return min(lobes_from_files(forward_path, reverse_path))


def search_result(records, resolution):
    """Boundary of a bracketed search from its records, (value, held) in the order run.

    The first two records are the bracket ends. They must disagree, or the search is void and
    there is no figure. The boundary is the middle of the narrowest held/lost pair, which must
    be no wider than resolution.
    """
    if len(records) < 2:
        raise MeasureError(f"a search needs its two bracket ends, got {len(records)} records")
    (first, first_held), (second, second_held) = records[0], records[1]
    if first_held == second_held:
        state = "held" if first_held else "lost"
        raise MeasureError(f"void search: the state is {state} at both ends, {first} and {second}")
    held = [value for value, is_held in records if is_held]
    lost = [value for value, is_held in records if not is_held]
    held_end = first if first_held else second
    lost_end = second if first_held else first
    rising = held_end > lost_end
    nearest_held = min(held) if rising else max(held)
    nearest_lost = max(lost) if rising else min(lost)
    if (nearest_held - nearest_lost) * (1 if rising else -1) <= 0:
        raise MeasureError("the search records contradict each other: a lost value lies beyond a held one")
    width = abs(nearest_held - nearest_lost)
    # ngspice prints six significant digits, so each value may be off by half a unit in the sixth
    printing = 5e-6 * (abs(nearest_held) + abs(nearest_lost))
    if width > resolution + printing:
        raise MeasureError(f"the search stopped {width:g} wide, wider than {resolution:g}")
    return 0.5 * (nearest_held + nearest_lost)


def read_records(path):
    """Search records written by a bench, one 'value held' pair a line, held as 0 or 1."""
    table = read_table(path, 2)
    flags = table[:, 1]
    if not np.all((flags == 0) | (flags == 1)):
        raise MeasureError(f"{path}: the held column must be 0 or 1")
    return [(float(value), bool(flag)) for value, flag in table]


def split_share(state, q, qb):
    """Split in the written sense as a share of the higher storage node, the level the pull-ups see."""
    sense = 1 if state == 1 else -1
    higher = max(q, qb)
    return sense * (q - qb) / higher if higher > 0 else 0.0


def held(state, settled, early, ratio, keep, level):
    """Held-state rule for a cell settled from its written state; settled and early are (Q, QB) in volts.

    The share of the split in the higher storage node (VDD for the bitcell, VVDD for a held canary) must
    exceed ratio at the end, and must not have fallen below keep times its value at the earlier check.
    A cell that slides to its one equilibrium near Q = QB fails the first test, and one still
    draining towards it the second. A canary whose VVDD is still sagging keeps its share. The higher
    node must also exceed level, in volts: a canary whose VVDD has collapsed to a few millivolts can
    keep a share of its split from leakage offsets alone, with no latch gain left.
    """
    final = split_share(state, *settled)
    return final > ratio and max(settled) > level and final >= keep * split_share(state, *early)


# the decks echo six significant digits, so a share recomputed from a record is good to about 1e-5 of the
# share thresholds; within that the deck's own verdict, taken at full precision, stands. The level stays
# exact, because the canary searches end at a supply equal to it, where no record may read held.
PRINTED_TOLERANCE = 1e-4


def read_settled_records(path, state, ratio, keep, level):
    """Records of a retention search, 'mV held Q QB Q_early QB_early' a line, each verdict checked against held()."""
    table = read_table(path, 6)
    records = []
    for number, (supply_mv, flag, q, qb, q_early, qb_early) in enumerate(table, 1):
        if flag not in (0, 1):
            raise MeasureError(f"{path}:{number}: the held column must be 0 or 1")
        verdict = held(state, (q, qb), (q_early, qb_early), ratio, keep, level)
        near = {held(state, (q, qb), (q_early, qb_early), ratio * scale, keep * scale, level)
                for scale in (1 - PRINTED_TOLERANCE, 1 + PRINTED_TOLERANCE)}
        if len(near) == 2:
            verdict = bool(flag)
        if verdict != bool(flag):
            raise MeasureError(f"{path}:{number}: the deck read {'held' if flag else 'lost'} but the "
                               f"rule gives {'held' if verdict else 'lost'} for Q = {q:g}, QB = {qb:g}")
        records.append((float(supply_mv), verdict))
    return records


def drv(supplies, margins, flat):
    """Highest supply at which the signed SNM crosses zero, interpolated between grid points.

    supplies and margins are paired, in any order; the grid is scanned down from its top. The top
    must hold (positive margin) and some lower point must not, or there is no figure.

    A balanced cell below its DRV keeps one equilibrium on Q = QB, where its signed SNM reads
    zero rather than negative. Interpolating to such a point would return the grid point itself,
    so the zero is extrapolated from the two points above it instead, and kept within the step.
    flat is the largest magnitude, in the margins' unit, that counts as such a zero.
    """
    pairs = sorted(zip(supplies, margins), reverse=True)
    if len(pairs) < 2:
        raise MeasureError(f"a DRV needs at least two supplies, got {len(pairs)}")
    if len({supply for supply, _ in pairs}) != len(pairs):
        raise MeasureError("a supply appears twice in the DRV grid")
    top_supply, top_margin = pairs[0]
    if top_margin <= 0:
        raise MeasureError(f"void search: the SNM is {top_margin:g} at the top of the grid, {top_supply:g}")
    for index in range(1, len(pairs)):
        (upper, upper_margin), (lower, lower_margin) = pairs[index - 1], pairs[index]
        if lower_margin > 0:
            continue
        if lower_margin > -flat and index >= 2:
            above, above_margin = pairs[index - 2]
            slope = (above_margin - upper_margin) / (above - upper)
            if slope > 0:
                return min(upper, max(lower, upper - upper_margin / slope))
        return lower + (upper - lower) * (-lower_margin) / (upper_margin - lower_margin)
    raise MeasureError(f"void search: the SNM stays positive down to {pairs[-1][0]:g}")


def replica_drv(cells):
    """A cell, or a canary replica, fails when either of its states does: the higher DRV, or None
    where no state is lost within the bracket."""
    found = [value for value in cells if value is not None]
    return max(found) if found else None


def set_drv(replicas, needed=2):
    """A set fails when needed of its replicas have failed: the needed-th highest replica DRV."""
    found = sorted((value for value in replicas if value is not None), reverse=True)
    if len(found) < needed:
        raise MeasureError(f"only {len(found)} of {len(replicas)} replicas fail within the bracket, "
                           f"so the set never fails")
    return found[needed - 1]
