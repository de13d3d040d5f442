from pathlib import Path

import pytest

from garvis import design, pattern, spice

SUPPLY = 1.8
FAR = {row: f"WL{row}__far" for row in sorted({cycle.row for cycle in pattern.CYCLES})}


def _write_run(folder, reads=None, state=None, differential_mv=400.0, changes=None, flipped=(), drop_cell=None,
               flip_ps=None, lag_ps=None):
    """A run folder as the deck leaves it: every read at its expected sign and differential_mv, with changes
    by (cycle index, column) in mV, and every cell at its expected end state but those flipped."""
    folder = Path(folder)
    reads, state = pattern.expected() if reads is None else (reads, state)
    changes = changes or {}
    times = [0.0]
    rows = {f"bl{c}": [SUPPLY] for c in range(pattern.COLUMNS)}
    rows.update({f"blb{c}": [SUPPLY] for c in range(pattern.COLUMNS)})
    for index, word in sorted(reads.items()):
        # precharged at the driver edge, then the differential at the sense time
        times.append(pattern.wordline_edge_ps(index) * 1e-12)
        for column in range(pattern.COLUMNS):
            rows[f"bl{column}"].append(SUPPLY)
            rows[f"blb{column}"].append(SUPPLY)
        when = pattern.sense_time_ps(index) * 1e-12
        for offset in (-1e-12, 1e-12):
            times.append(when + offset)
            for column, bit in enumerate(word):
                difference = changes.get((index, column), differential_mv if bit else -differential_mv) / 1000
                rows[f"bl{column}"].append(SUPPLY)
                rows[f"blb{column}"].append(SUPPLY - difference)
    times.append(pattern.stop_ps() * 1e-12)
    for values in rows.values():
        values.append(SUPPLY)
    names = list(rows)
    lines = ["time " + " ".join(names)]
    lines += [f"{time:.9e} " + " ".join(f"{rows[name][i]:.7e}" for name in names) for i, time in enumerate(times)]
    (folder / pattern.BITLINES_FILE).write_text("\n".join(lines) + "\n")

    # wordlines: the near end steps at each edge, the far end follows 100 ps later
    names = [f"near{row}" for row in FAR] + [f"far{row}" for row in FAR]
    edges = sorted({pattern.wordline_edge_ps(i) for i in range(len(pattern.CYCLES))})
    points = [(0.0, {name: 0.0 for name in names})]
    for edge in edges:
        row = pattern.CYCLES[edges.index(edge)].row
        lag = (lag_ps or {}).get(row, 0)
        waits = ((edge + 50 + lag, SUPPLY, 0),) if lag else ()
        for at, near, far in ((edge, 0, 0), (edge + 50, SUPPLY, 0), *waits, (edge + 150 + lag, SUPPLY, SUPPLY),
                              (edge + 900, SUPPLY, SUPPLY), (edge + 950, 0, SUPPLY), (edge + 1050, 0, 0)):
            values = {name: 0.0 for name in names}
            values[f"near{row}"] = near
            values[f"far{row}"] = far
            points.append((at * 1e-12, values))
    points.append((pattern.stop_ps() * 1e-12, {name: 0.0 for name in names}))
    lines = ["time " + " ".join(names)]
    lines += [f"{time:.9e} " + " ".join(f"{values[name]:.7e}" for name in names) for time, values in points]
    (folder / pattern.WORDLINES_FILE).write_text("\n".join(lines) + "\n")

    # the far column's written cells flip 120 ps after their driver edge
    written = sorted({cycle.row for cycle in pattern.CYCLES if cycle.kind == "write"})
    current = pattern.initial_state()
    points = [(0.0, {row: (1 if current[(row, 15)] else -1) * SUPPLY for row in written})]
    for index, cycle in enumerate(pattern.CYCLES):
        if cycle.kind != "write":
            continue
        edge = pattern.wordline_edge_ps(index)
        before = dict(points[-1][1])
        after = dict(before)
        after[cycle.row] = (1 if pattern.WORDS[cycle.word][15] else -1) * SUPPLY
        points += [(edge * 1e-12, before), ((edge + 2 * (flip_ps or {}).get(index, 120)) * 1e-12, after)]
    points.append((pattern.stop_ps() * 1e-12, points[-1][1]))
    lines = ["time " + " ".join(f"split{row}" for row in written)]
    lines += [f"{time:.9e} " + " ".join(f"{values[row]:.7e}" for row in written) for time, values in points]
    (folder / pattern.WRITES_FILE).write_text("\n".join(lines) + "\n")

    lines = []
    for (row, column), bit in sorted(state.items()):
        if (row, column) == drop_cell:
            continue
        if (row, column) in flipped:
            bit = 1 - bit
        lines.append(f"xr{row}c{column} {SUPPLY if bit else 0:g} {0 if bit else SUPPLY:g}")
    (folder / pattern.CELLS_FILE).write_text("\n".join(lines) + "\n")
    return folder


# CYCLES
def test_the_cycles_cover_what_the_plan_asks():
    assert pattern.coverage() == {key: True for key in pattern.coverage()}


def test_a_row_read_before_its_neighbour_is_written_is_found():
    cycles = tuple(cycle for cycle in pattern.CYCLES if not (cycle.kind == "write" and cycle.row == 1))
    assert not pattern.coverage(cycles)["written_rows_read_with_complement_neighbours"]


def test_reads_return_the_words_written_and_the_starting_pattern():
    reads, state = pattern.expected()
    assert reads[8] == reads[14] == pattern.WORDS["checkerboard"]
    assert reads[9] == reads[15] == pattern.WORDS["corner"]
    assert reads[12] == tuple((3 + column + 1) % 2 for column in range(16))
    assert state[(8, 0)] == 0 and state[(8, 1)] == 1 and state[(7, 0)] == 1


def test_the_write_drivers_are_off_while_the_precharge_is_on():
    signals = pattern.waves()

    def level(name, at):
        points = signals[name]
        before = [value for time, value in points if time <= at]
        return before[-1]

    for at in range(0, pattern.stop_ps(), 25):
        assert not (level("pre_b", at) == 0 and level("enable", at) == 1), at


def test_an_unknown_cycle_kind_fails():
    with pytest.raises(pattern.PatternError, match="unknown kind"):
        pattern.expected((pattern.Cycle("erase", 0),))


# READ JUDGEMENT
def test_a_read_of_the_wrong_sign_is_one_error():
    errors, _ = pattern.read_errors([400, -400, 400], (1, 1, 1))
    assert errors == 1


def test_a_read_just_under_the_threshold_is_an_error_and_just_over_is_not():
    threshold = pattern.THRESHOLD_MV
    assert pattern.read_errors([threshold - 0.01], (1,))[0] == 1
    assert pattern.read_errors([-(threshold - 0.01)], (0,))[0] == 1
    assert pattern.read_errors([threshold + 0.01], (1,))[0] == 0


def test_a_clean_run_has_no_error(tmp_path):
    found = pattern.figures(_write_run(tmp_path), SUPPLY, FAR)
    assert found["errors"] == 0
    assert found["min_diff_mv"] == pytest.approx(400, abs=1e-3)


def test_each_kind_of_fault_in_a_run_is_one_error(tmp_path):
    reads, _ = pattern.expected()
    index = sorted(reads)[0]
    wrong_sign = {(index, 3): 300.0 if not reads[index][3] else -300.0}
    under = {(index, 5): (1 if reads[index][5] else -1) * (pattern.THRESHOLD_MV - 1)}
    for changes, flipped in ((wrong_sign, ()), (under, ()), ({}, ((5, 9),))):
        folder = tmp_path / f"case{len(list(tmp_path.iterdir()))}"
        folder.mkdir()
        found = pattern.figures(_write_run(folder, changes=changes, flipped=flipped), SUPPLY, FAR)
        assert found["errors"] == 1, (changes, flipped)
    assert found["wrong_cells"] == [(5, 9)]


def test_the_smallest_differential_is_picked_in_either_order(tmp_path):
    reads, _ = pattern.expected()
    first, last = sorted(reads)[0], sorted(reads)[-1]
    for small, large in ((first, last), (last, first)):
        folder = tmp_path / f"{small}"
        folder.mkdir()
        sign = {index: 1 if reads[index][0] else -1 for index in (small, large)}
        changes = {(small, 0): sign[small] * 260.0, (large, 0): sign[large] * 300.0}
        found = pattern.figures(_write_run(folder, changes=changes), SUPPLY, FAR)
        assert found["min_diff_mv"] == pytest.approx(260, abs=1e-3)
        assert found["min_diff_cycle"] == small + 1


def test_the_far_end_delay_is_measured_from_the_near_end(tmp_path):
    found = pattern.figures(_write_run(tmp_path), SUPPLY, FAR)
    assert found["wl_far_delay_ps"] == pytest.approx(75, abs=0.5)
    assert found["wl_far_rise_ps"] == pytest.approx(140, abs=0.5)


def test_the_far_cell_write_time_is_the_crossing_after_the_edge(tmp_path):
    assert pattern.figures(_write_run(tmp_path), SUPPLY, FAR)["write_far_ps"] == pytest.approx(120, abs=0.5)


def test_the_longest_write_and_wordline_delay_are_picked_in_either_order(tmp_path):
    flipping = [0, 7]  # writes whose far cell changes value
    for first, last in ((flipping[0], flipping[-1]), (flipping[-1], flipping[0])):
        folder = tmp_path / f"write{first}"
        folder.mkdir()
        found = pattern.figures(_write_run(folder, flip_ps={first: 300, last: 200}), SUPPLY, FAR)
        assert found["write_far_ps"] == pytest.approx(300, abs=0.5)
    for slow, fast in ((0, 15), (15, 0)):
        folder = tmp_path / f"wordline{slow}"
        folder.mkdir()
        found = pattern.figures(_write_run(folder, lag_ps={slow: 60, fast: 30}), SUPPLY, FAR)
        assert found["wl_far_delay_ps"] == pytest.approx(135, abs=0.5)


# BROKEN RUNS
def test_a_missing_waveform_file_fails(tmp_path):
    _write_run(tmp_path)
    (tmp_path / pattern.BITLINES_FILE).unlink()
    with pytest.raises(pattern.PatternError, match="missing"):
        pattern.figures(tmp_path, SUPPLY, FAR)


def test_a_garbled_waveform_file_fails(tmp_path):
    _write_run(tmp_path)
    path = tmp_path / pattern.BITLINES_FILE
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 2)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(pattern.PatternError, match="not a number"):
        pattern.figures(tmp_path, SUPPLY, FAR)


def test_a_run_that_stopped_early_fails(tmp_path):
    _write_run(tmp_path)
    path = tmp_path / pattern.BITLINES_FILE
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:10]) + "\n")
    with pytest.raises(pattern.PatternError, match="outside the run|stopped"):
        pattern.figures(tmp_path, SUPPLY, FAR)


def test_a_cell_missing_from_the_end_read_fails(tmp_path):
    _write_run(tmp_path, drop_cell=(15, 15))
    with pytest.raises(pattern.PatternError, match="not read"):
        pattern.figures(tmp_path, SUPPLY, FAR)


def test_a_garbled_cell_line_fails(tmp_path):
    _write_run(tmp_path)
    path = tmp_path / pattern.CELLS_FILE
    path.write_text(path.read_text().replace("xr0c1 ", "xr0c1 nan? ", 1))
    with pytest.raises(pattern.PatternError, match="not 'name q qb'|not a number"):
        pattern.figures(tmp_path, SUPPLY, FAR)


# NETLIST
def test_the_far_end_node_is_the_gate_of_the_far_access_device(tmp_path):
    path = tmp_path / "array.spice"
    path.write_text(
        ".subckt garvis_array16x16 BL15 WL0 VSS\n"
        "X1 xr0c15_q__a_1 WL0__label2xt1 BL15__label3xt0 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.2\n"
        "X2 xr0c1_q WL0 BL1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.2\n"
        "X3 BL15 WL1__x xr1c15_q VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.2\n"
        ".ends\n")
    assert pattern.far_end_nodes(path, [0, 1], 15) == {0: "WL0__label2xt1", 1: "WL1__x"}
    with pytest.raises(pattern.PatternError, match="rows 2"):
        pattern.far_end_nodes(path, [0, 2], 15)


def test_a_far_access_gate_on_another_wordline_fails(tmp_path):
    path = tmp_path / "array.spice"
    path.write_text("X1 xr0c15_q WL1 BL15 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.2\n")
    with pytest.raises(pattern.PatternError, match="not on WL0"):
        pattern.far_end_nodes(path, [0], 15)


NETLIST = """.subckt garvis_array16x16 BL15 WL0 VDD VSS
X1 xr0c15_q__a_1 WL0__label2xt1 BL15__label3xt0 VSS__label1xt2 sky130_fd_pr__nfet_01v8 w=0.6 l=0.2
X2 xr0c15_qb__a_2 xr0c15_q VDD__label0xt5 VDD__label0xt5 sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
R1 VDD VDD__label0xt5 2.5
C1 BL15__label3xt0 VSS 1e-16
.ends
"""


def test_the_pieces_that_start_at_the_supply(tmp_path):
    path = tmp_path / "array.spice"
    path.write_text(NETLIST)
    state = pattern.initial_state()
    assert state[(0, 15)] == 0
    assert pattern.high_pieces(path, state) == ["BL15__label3xt0", "VDD__label0xt5", "xr0c15_qb__a_2"]
    state[(0, 15)] = 1
    assert pattern.high_pieces(path, state) == ["BL15__label3xt0", "VDD__label0xt5", "xr0c15_q__a_1"]


def test_a_schematic_netlist_is_refused_for_the_starting_values(tmp_path):
    path = tmp_path / "array.spice"
    path.write_text("X1 BL15 WL0 q VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.2\n")
    with pytest.raises(pattern.PatternError, match="no piece of VDD"):
        pattern.high_pieces(path, pattern.initial_state())


def test_the_deck_drives_no_bitline_or_wordline_from_a_source(tmp_path):
    path = tmp_path / "array.spice"
    path.write_text(NETLIST)
    text = pattern.deck("header.spice", path, SUPPLY, design.periphery(), FAR)
    for line in text.splitlines():
        if line[:1].lower() == "v":
            nodes = line.split()[1:3]
            assert not any(node.startswith(("bl", "wl")) for node in nodes), line
    assert ".ic v(xdut.xr15c15_q)=1.8 v(xdut.xr15c15_qb)=0" in text
    assert ".ic v(xdut.VDD__label0xt5)=1.8" in text
    assert " uic" in text


# NGSPICE
ABORTED = """* a transient that ngspice gave up on
v1 a 0 1
r1 a 0 1k
.control
echo "doAnalyses: TRAN:  Timestep too small; time = 1e-12, timestep = 1.25e-22: trouble with node a"
echo "tran simulation(s) aborted"
.endc
.end
"""


def test_a_transient_that_ngspice_gave_up_on_fails_the_run(kit, tmp_path):
    with pytest.raises(pattern.PatternError, match="ngspice failed"):
        pattern.run(ABORTED, tmp_path / "pattern")
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run(ABORTED, tmp_path / "sizer")
