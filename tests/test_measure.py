import itertools

import numpy as np
import pytest

from garvis import measure

VDD = 1.8
HOLD_LIMIT = 0.25
READ_LIMIT = 0.1
SEARCH_TOP_MV = 1000 * VDD
STEPS = 12
RESOLUTION_MV = SEARCH_TOP_MV / 2**STEPS


def curve(points):
    table = np.array(points, dtype=float)
    return table[:, 0], table[:, 1]


def ideal_inverter(threshold, low=0.0):
    # The edge is vertical, so each lobe is a rectangle and its square the shorter side.
    return curve([(0, VDD), (threshold, VDD), (threshold, low), (VDD, low)])


def linear_inverter(threshold):
    return curve([(0, VDD), (threshold - VDD / 4, VDD), (threshold + VDD / 4, 0), (VDD, 0)])


def bisect(threshold, steps=STEPS):
    held_end, lost_end = SEARCH_TOP_MV, 0.0
    records = [(held_end, held_end > threshold), (lost_end, lost_end > threshold)]
    if not (records[0][1] and not records[1][1]):
        return records

    for _ in range(steps):
        middle = (held_end + lost_end) / 2
        held = middle > threshold
        records.append((middle, held))
        if held:
            held_end = middle
        else:
            lost_end = middle
    return records


def as_printed(records):
    # The deck echoes each record, and ngspice prints six significant digits.
    return [(float(f"{value:.6g}"), held) for value, held in records]


# butterfly curves

def test_steep_inverters_lose_a_little_to_the_edge():
    edge = 0.0001
    inverter = curve([(0, 1.8), (0.9, 1.8), (0.9 + edge, 0), (1.8, 0)])

    # The square's top corner is the knee (0.9, 1.8); its bottom corner lands on the mirrored
    # edge, which tilts from QB = 0.9 + edge at Q = 0 down to QB = 0.9 at Q = 1.8.
    side = (0.9 - edge / 2) / (1 + edge / 1.8)

    assert measure.lobes(inverter, inverter) == pytest.approx((side, side), abs=1e-9)
    assert measure.snm(inverter, inverter) == pytest.approx(side, abs=1e-9)
    assert side < 0.9 - edge / 2


@pytest.mark.parametrize("threshold, smaller", [(0.6, 0), (1.2, 1)], ids=["q0-smaller", "q1-smaller"])
def test_snm_is_the_smaller_lobe(threshold, smaller):
    forward, reverse = ideal_inverter(threshold), ideal_inverter(0.9)
    zero_lobe = min(threshold - 0, 1.8 - 0.9)
    one_lobe = min(1.8 - threshold, 0.9 - 0)

    lobes = measure.lobes(forward, reverse)

    assert lobes == pytest.approx((zero_lobe, one_lobe), abs=1e-9)
    assert lobes[smaller] == pytest.approx(min(zero_lobe, one_lobe), abs=1e-9)
    assert lobes[1 - smaller] - lobes[smaller] == pytest.approx(0.3, abs=1e-9)
    assert measure.snm(forward, reverse) == pytest.approx(min(zero_lobe, one_lobe), abs=1e-9)


def test_closed_lobe_is_negative():
    forward, reverse = ideal_inverter(0.2, low=0.3), ideal_inverter(0.9, low=0.3)
    closed = -(0.3 - 0.2)
    held = min(1.8 - 0.2, 0.9 - 0.3)

    assert measure.lobes(forward, reverse) == pytest.approx((closed, held), abs=1e-9)
    assert measure.snm(forward, reverse) == pytest.approx(closed, abs=1e-9)


@pytest.mark.parametrize("side, limit, sign", [
    (0.2505, HOLD_LIMIT, 1),
    (0.2495, HOLD_LIMIT, -1),
    (0.1005, READ_LIMIT, 1),
    (0.0995, READ_LIMIT, -1),
])
def test_snm_either_side_of_the_limits(side, limit, sign):
    value = measure.snm(ideal_inverter(side), ideal_inverter(0.9))

    assert value == pytest.approx(side, abs=1e-9)
    assert np.sign(value - limit) == sign


def test_linear_inverters_match_the_hand_square():
    forward, reverse = linear_inverter(0.75), linear_inverter(0.9)

    # Q = 0 lobe from reverse knee
    zero_lobe = (1.8 + 2 * 0.3 - 1.35) / 3
    # Q = 1 lobe from forward knee
    one_lobe = (1.8 + 2 * 0.45 - 1.2) / 3

    assert measure.snm(forward, reverse) == pytest.approx(0.35, abs=1e-3)
    assert measure.lobes(forward, reverse) == pytest.approx((zero_lobe, one_lobe), abs=1e-9)
    assert measure.lobes(reverse, forward) == pytest.approx((one_lobe, zero_lobe), abs=1e-9)
    assert measure.lobes(reverse, forward)[0] - measure.lobes(forward, reverse)[0] > 0.1


# transfer curve files

@pytest.mark.parametrize("text", [
    None,
    "",
    "0 1.8\nzero 1.8\n1.8 0\n",
    "0 1.8\n0.9 0.9 0.9\n1.8 0\n",
    "0 1.8\n0.9 nan\n1.8 0\n",
    "0 1.8\n0.9 0.9\n0.9 0.8\n1.8 0\n",
    "0 1.8\n1.8 0\n",
], ids=["missing", "empty", "garbled", "three-columns", "nan", "not-rising", "two-points"])
def test_read_vtc_rejects(tmp_path, text):
    path = tmp_path / "hold_q.txt"
    if text is not None:
        path.write_text(text)

    with pytest.raises(measure.MeasureError, match="hold_q.txt"):
        measure.read_vtc(path)


def test_read_vtc_parses(tmp_path):
    path = tmp_path / "hold_q.txt"
    path.write_text(" 0.000000e+00  1.800000e+00\n 9.000000e-01  9.000000e-01\n 1.800000e+00  0.000000e+00\n")

    swept, read = measure.read_vtc(path)

    assert swept.tolist() == [0.0, 0.9, 1.8]
    assert read.tolist() == [1.8, 0.9, 0.0]


# search records

@pytest.mark.parametrize("threshold, state", [(-100.0, "held"), (2000.0, "lost")])
def test_void_search(threshold, state):
    records = bisect(threshold)

    assert len(records) == 2
    with pytest.raises(measure.MeasureError, match=f"void search: the state is {state}"):
        measure.search_result(records, RESOLUTION_MV)


def test_boundary_one_step_inside_the_held_end():
    threshold = SEARCH_TOP_MV - 0.3

    result = measure.search_result(bisect(threshold), RESOLUTION_MV)

    assert result == pytest.approx(SEARCH_TOP_MV - RESOLUTION_MV / 2, abs=1e-9)
    assert abs(result - threshold) <= RESOLUTION_MV / 2


def test_boundary_one_step_inside_the_lost_end():
    threshold = 0.3

    result = measure.search_result(bisect(threshold), RESOLUTION_MV)

    assert result == pytest.approx(RESOLUTION_MV / 2, abs=1e-9)
    assert abs(result - threshold) <= RESOLUTION_MV / 2


def test_search_as_printed_by_ngspice():
    result = measure.search_result(as_printed(bisect(612.3)), RESOLUTION_MV)

    assert result == pytest.approx(612.3, abs=RESOLUTION_MV / 2)


def test_search_across_1000_mv_as_printed_by_ngspice():
    result = measure.search_result(as_printed(bisect(1000.0)), RESOLUTION_MV)

    assert result == pytest.approx(1000.0, abs=RESOLUTION_MV / 2)


def test_contradicting_records():
    records = [(1800.0, True), (0.0, False), (900.0, True), (1200.0, False)]

    with pytest.raises(measure.MeasureError, match="contradict"):
        measure.search_result(records, RESOLUTION_MV)


def test_too_few_steps():
    records = bisect(700.0, steps=STEPS - 2)

    with pytest.raises(measure.MeasureError, match="wider than"):
        measure.search_result(records, RESOLUTION_MV)


def test_read_records_needs_a_flag(tmp_path):
    path = tmp_path / "write_search.txt"
    path.write_text("1800 1\n0 0\n900 2\n")

    with pytest.raises(measure.MeasureError, match="0 or 1"):
        measure.read_records(path)


# DRV from the SNM grid

def test_drv_interpolates_the_zero():
    supplies = [300.0, 290.0, 280.0, 270.0]
    margins = [30.0, 12.0, -6.0, -20.0]

    assert measure.drv(supplies, margins, flat=0.01) == pytest.approx(280.0 + 10.0 * 6.0 / 18.0)


def test_drv_grid_in_any_order():
    supplies = [270.0, 300.0, 280.0, 290.0]
    margins = [-20.0, 30.0, -6.0, 12.0]

    assert measure.drv(supplies, margins, flat=0.01) == pytest.approx(280.0 + 10.0 * 6.0 / 18.0)


def test_drv_takes_the_highest_crossing():
    supplies = [300.0, 290.0, 280.0, 270.0, 260.0]
    margins = [20.0, -5.0, 4.0, -10.0, -20.0]

    assert measure.drv(supplies, margins, flat=0.01) == pytest.approx(290.0 + 10.0 * 5.0 / 25.0)


def test_drv_of_a_balanced_cell_extrapolates():
    supplies = [220.0, 210.0, 200.0, 190.0]
    margins = [30.0, 10.0, 0.0, 0.0]

    assert measure.drv(supplies, margins, flat=0.01) == pytest.approx(205.0)


def test_drv_just_past_the_top_is_void():
    with pytest.raises(measure.MeasureError, match="void"):
        measure.drv([500.0, 490.0], [-0.01, -5.0], flat=0.01)


def test_drv_held_to_the_bottom_is_void():
    with pytest.raises(measure.MeasureError, match="void"):
        measure.drv([500.0, 490.0, 480.0], [30.0, 20.0, 0.01], flat=0.01)


def test_drv_rejects_a_repeated_supply():
    with pytest.raises(measure.MeasureError, match="twice"):
        measure.drv([500.0, 500.0, 490.0], [30.0, 20.0, -1.0], flat=0.01)


def test_drv_just_past_flat_interpolates():
    supplies = [220.0, 210.0, 200.0, 190.0]
    margins = [30.0, 10.0, -0.02, -0.02]

    assert measure.drv(supplies, margins, flat=0.01) == pytest.approx(200.0 + 10.0 * 0.02 / 10.02)


# a cell or a replica fails with its weaker state

@pytest.mark.parametrize("cells", [(310.0, 280.0), (280.0, 310.0)])
def test_replica_fails_with_its_first_cell(cells):
    assert measure.replica_drv(cells) == 310.0


@pytest.mark.parametrize("cells", [(None, 280.0), (280.0, None)])
def test_replica_with_one_cell_held_throughout(cells):
    assert measure.replica_drv(cells) == 280.0


def test_replica_with_both_cells_held_throughout():
    assert measure.replica_drv((None, None)) is None


@pytest.mark.parametrize("replicas", list(itertools.permutations([350.0, 320.0, 300.0])))
def test_set_fails_with_its_second_replica(replicas):
    assert measure.set_drv(replicas) == 320.0


@pytest.mark.parametrize("replicas", list(itertools.permutations([420.0, 310.0, 305.0])))
def test_one_replica_failing_alone_does_not_fail_the_set(replicas):
    assert measure.set_drv(replicas) == 310.0


@pytest.mark.parametrize("replicas", list(itertools.permutations([330.0, None, 300.0])))
def test_set_with_a_replica_held_throughout(replicas):
    assert measure.set_drv(replicas) == 300.0


@pytest.mark.parametrize("replicas", list(itertools.permutations([330.0, None, None])))
def test_set_that_never_fails_has_no_drv(replicas):
    with pytest.raises(measure.MeasureError, match="never fails"):
        measure.set_drv(replicas)


# held-state rule

RATIO = 0.1
KEEP = 0.5
LEVEL = 0.02


@pytest.mark.parametrize("state, settled", [(1, (0.3, 0.0)), (0, (0.0, 0.3))])
def test_full_split_is_held(state, settled):
    assert measure.held(state, settled, settled, ratio=RATIO, keep=KEEP, level=LEVEL)


@pytest.mark.parametrize("state, sense", [(1, 1), (0, -1)])
@pytest.mark.parametrize("share, expected", [(0.1001, True), (0.0999, False)])
def test_split_either_side_of_the_ratio(state, sense, share, expected):
    # a canary whose pull-ups see 0.25 V through its header, in either written state
    high = 0.25
    low = high * (1 - share)
    settled = (high, low) if sense == 1 else (low, high)

    assert measure.held(state, settled, settled, ratio=RATIO, keep=KEEP, level=LEVEL) is expected


def test_ratio_follows_the_higher_node_not_the_supply():
    # 20 mV is 1% of a 1.8 V supply but 16% of the 0.125 V that a sagged canary supply gives
    assert measure.held(0, (0.105, 0.125), (0.105, 0.125), ratio=RATIO, keep=KEEP, level=LEVEL)
    assert not measure.held(0, (1.78, 1.8), (1.78, 1.8), ratio=RATIO, keep=KEEP, level=LEVEL)


def test_single_equilibrium_near_the_diagonal_is_lost():
    # the lost '0' canary of the first failing case: Q = QB within 5 mV near VVDD at fs_125
    assert not measure.held(0, (0.21265, 0.21802), (0.2158, 0.21566), ratio=RATIO, keep=KEEP, level=LEVEL)
    assert not measure.held(1, (0.27717, 0.27368), (0.27558, 0.27465), ratio=RATIO, keep=KEEP, level=LEVEL)


@pytest.mark.parametrize("kept, expected", [(0.501, True), (0.499, False)])
def test_split_still_draining_is_lost(kept, expected):
    # a balanced cell sliding towards Q = QB on a steady supply
    early = (0.2, 0.0)
    settled = (0.2, 0.2 - 0.2 * kept)

    assert measure.held(1, settled, early, ratio=RATIO, keep=KEEP, level=LEVEL) is expected


def test_sagging_canary_supply_is_held():
    # ss_m40, set 0 at 507 mV: VVDD falls from 0.107 V to 0.061 V between the checks and the split
    # with it, while the cell keeps nine tenths of its supply as split
    assert measure.held(0, (0.003, 0.0536), (0.0005, 0.1063), ratio=RATIO, keep=KEEP, level=LEVEL)


def test_flipped_cell_is_lost():
    assert not measure.held(1, (0.0, 0.3), (0.0, 0.3), ratio=RATIO, keep=KEEP, level=LEVEL)
    assert not measure.held(0, (0.3, 0.0), (0.3, 0.0), ratio=RATIO, keep=KEEP, level=LEVEL)


@pytest.mark.parametrize("higher, expected", [(0.0201, True), (0.0199, False)])
def test_collapsed_supply_either_side_of_the_level(higher, expected):
    # ss_m40, sample 47 of the gap study: a '0' canary whose VVDD collapsed to 1.9 mV kept a 10% split in its written
    # sense from leakage offsets alone
    settled = (0.5 * higher, higher)

    assert measure.held(0, settled, settled, ratio=RATIO, keep=KEEP, level=LEVEL) is expected


def test_collapsed_canary_of_sample_47_is_lost():
    assert not measure.held(0, (0.00165685, 0.00184662), (0.00165934, 0.00184545), ratio=RATIO, keep=KEEP,
                            level=LEVEL)


def test_unpowered_cell_is_lost():
    assert not measure.held(1, (0.0, 0.0), (0.0, 0.0), ratio=RATIO, keep=KEEP, level=LEVEL)


def test_settled_records_parse(tmp_path):
    path = tmp_path / "gap_c0r1.txt"
    path.write_text("1000 1 0.001 0.6 0.001 0.6\n50 0 0.02 0.02 0.02 0.02\n")

    assert measure.read_settled_records(path, 0, RATIO, KEEP, LEVEL) == [(1000.0, True), (50.0, False)]


@pytest.mark.parametrize("flag", [0, 1])
def test_a_share_at_the_threshold_keeps_the_deck_verdict(tmp_path, flag):
    # bench gap, fs_m40 seed 12, the bitcell written to 0: the split is 10% of QB to the six digits printed
    path = tmp_path / "gap_bit_0.txt"
    path.write_text(f"278.516 {flag} 0.250416 0.27824 0.250416 0.27824\n")

    assert measure.read_settled_records(path, 0, RATIO, KEEP, LEVEL) == [(278.516, bool(flag))]


@pytest.mark.parametrize("qb", [0.27827, 0.27821])
def test_a_share_just_past_the_printed_digits_is_checked(tmp_path, qb):
    # 0.03 mV either way moves the share by about 1e-3 of itself, ten times what six digits can blur
    held = 1 if qb < 0.27824 else 0
    path = tmp_path / "gap_bit_0.txt"
    path.write_text(f"278.516 {held} 0.250416 {qb} 0.250416 {qb}\n")

    with pytest.raises(measure.MeasureError, match="the deck read"):
        measure.read_settled_records(path, 0, RATIO, KEEP, LEVEL)


@pytest.mark.parametrize("text, match", [
    (None, "not found"),
    ("", "no data"),
    ("1000 1 0.001 0.6 0.001\n", "6 columns"),
    ("1000 1 0.001 0.6 0.001 0.6\n50 0 0.02 garbled 0.02 0.02\n", "not a number"),
    ("1000 2 0.001 0.6 0.001 0.6\n", "0 or 1"),
    ("1000 0 0.001 0.6 0.001 0.6\n", "rule gives held"),
    ("1000 1 0.3 0.31 0.3 0.31\n", "rule gives lost"),
], ids=["missing", "empty", "short", "garbled", "flag", "deck-lost", "deck-held"])
def test_settled_records_reject(tmp_path, text, match):
    path = tmp_path / "gap_c0r1.txt"
    if text is not None:
        path.write_text(text)

    with pytest.raises(measure.MeasureError, match=match):
        measure.read_settled_records(path, 0, RATIO, KEEP, LEVEL)


# a latch with no gain

def test_a_latch_with_no_gain_reads_both_lobes_zero():
    # bench drv at fs_m40, seed 1, 50 mV: each free node sits at the supply whatever the forced one does
    stuck = curve([(0.0, 0.0500000185), (0.025, 0.0500000157), (0.05, 0.0499999992)])

    assert measure.lobes(stuck, stuck) == (0.0, 0.0)


def test_a_free_node_that_moves_just_over_a_millivolt_still_needs_an_overlap():
    nearly = curve([(0.0, 0.0511), (0.025, 0.0505), (0.05, 0.0500)])

    with pytest.raises(measure.MeasureError, match="do not overlap"):
        measure.lobes(nearly, nearly)
