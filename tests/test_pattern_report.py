import pytest

from garvis import design, pattern, patternreport
from test_pattern import FAR, SUPPLY, _write_run


def test_the_read_estimate_is_current_times_time_over_capacitance():
    assert patternreport.estimated_differential_mv(40.0, 500.0, 20e-15) == pytest.approx(1000.0)
    with pytest.raises(patternreport.ReportError):
        patternreport.estimated_differential_mv(40.0, 500.0, 0.0)
    with pytest.raises(patternreport.ReportError):
        patternreport.estimated_differential_mv(40.0, -1.0, 20e-15)


def test_agreement_holds_within_the_ratio_either_way_and_a_factor_of_2_fails():
    ratio = patternreport.AGREEMENT_RATIO
    assert patternreport.agrees(100.0 * ratio * 0.999, 100.0)
    assert patternreport.agrees(100.0, 100.0 * ratio * 0.999)
    assert not patternreport.agrees(100.0 * ratio * 1.001, 100.0)
    assert not patternreport.agrees(100.0, 100.0 * ratio * 1.001)
    assert not patternreport.agrees(200.0, 100.0)
    assert not patternreport.agrees(100.0, 200.0)


def test_the_wordline_wiring_counts_caps_to_other_nets_only(tmp_path):
    path = tmp_path / "array.spice"
    path.write_text("C1 WL0 VSS 1e-15\nC2 WL0__label2xt1 BL0 2e-15\nC3 WL0 WL0__label2xt1 5e-15\n"
                    "C4 WL1 VSS 7e-15\nC5 WL01__x VSS 9e-15\n")
    assert patternreport.wordline_wire_f(path) == pytest.approx(3e-15)
    path.write_text("C4 WL1 VSS 7e-15\n")
    with pytest.raises(patternreport.ReportError, match="no capacitance on WL0"):
        patternreport.wordline_wire_f(path)


def test_the_hand_estimate_of_the_wordline(tmp_path):
    path = tmp_path / "array.spice"
    path.write_text("C1 WL0 VSS 10e-15\n")
    sizing = design.load()
    hand = patternreport.hand_wordline(sizing, path)
    gates = 32 * 8.325e-15 * sizing.ax.w * sizing.ax.l
    assert hand["gates_f"] == pytest.approx(gates, rel=1e-3)
    assert 36 < hand["length_um"] < 42
    resistance = 48.2 * hand["length_um"] / 0.15
    assert hand["delay_ps"] == pytest.approx(0.38 * resistance * (gates + 10e-15) * 1e12, rel=1e-3)


def test_the_longest_time_to_the_threshold_is_picked_in_either_order(tmp_path):
    reads, _ = pattern.expected()
    first, last = sorted(reads)[0], sorted(reads)[-1]
    for slow, fast in ((first, last), (last, first)):
        folder = tmp_path / f"{slow}"
        folder.mkdir()
        sign = {index: 1 if reads[index][15] else -1 for index in (slow, fast)}
        # the differential at the sense time alone sets the crossing here, interpolated from the cycle's start
        changes = {(slow, 15): sign[slow] * 240.0, (fast, 15): sign[fast] * 900.0}
        _write_run(folder, changes=changes)
        edge, sense = pattern.wordline_edge_ps(slow), pattern.sense_time_ps(slow) - 1
        assert patternreport.threshold_time_ps(folder) == pytest.approx((sense - edge) * 235 / 240, abs=0.1)


def test_a_run_without_its_files_fails_the_report(tmp_path):
    with pytest.raises(pattern.PatternError, match="missing"):
        patternreport.threshold_time_ps(tmp_path)
    with pytest.raises(pattern.PatternError, match="missing"):
        patternreport.check_read(tmp_path, FAR, SUPPLY, 40.0, 20e-15)
