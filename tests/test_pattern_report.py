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


def test_the_report_is_written_from_four_corners_of_runs(tmp_path, monkeypatch):
    netlist = tmp_path / "array.spice"
    lines = [".subckt garvis_array16x16 BL15 VDD VSS", "C1 WL0 VSS 1e-14", "R1 VDD VDD__label0xt1 2"]
    for row in sorted({cycle.row for cycle in pattern.CYCLES}):
        lines.append(f"X{row} xr{row}c15_q WL{row}__far BL15 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.2")
    netlist.write_text("\n".join(lines + [".ends"]) + "\n")
    runs = tmp_path / "runs"
    for corner in ("tt_27", "ss_m40", "sf_m40", "fs_125"):
        (runs / corner).mkdir(parents=True)
        _write_run(runs / corner)
    monkeypatch.setattr(patternreport, "bitline_capacitance_f", lambda *arguments: 20e-15)
    monkeypatch.setattr(patternreport, "read_current_ua", lambda *arguments: 40.0)
    monkeypatch.setattr(patternreport, "tight_run", lambda *arguments: runs / "tt_27")
    monkeypatch.setattr(patternreport, "slope_current_ua", lambda *arguments: 30.0)
    report = tmp_path / "pattern.md"
    code = patternreport.main(["--runs", str(runs), "--netlist", str(netlist), "--out", str(tmp_path / "out"),
                               "--report", str(report), "--run", "a test"])
    text = report.read_text()
    assert "| sf_m40 | 0 | 0 | 0 | 400.0 |" in text
    assert "moves by more than 0.0 mV" in text
    # 40 uA over the 625 ps from the far end's 50% to the sense time on 20 fF is 1250 mV, against 400 mV
    assert "gives 1250.0 mV, a ratio of 0.32" in text
    assert "is 30.0 uA, 0.75 of bench read's current" in text
    assert code == 1


def test_the_slope_current_of_a_falling_bitline(tmp_path):
    reads, _ = pattern.expected()
    index = sorted(reads)[0]
    line = "blb0" if reads[index][0] else "bl0"
    edge = pattern.wordline_edge_ps(index)
    names = ["bl0", "blb0"]
    rows = [(0, 1.8, 1.8), (edge, 1.8, 1.8), (edge + 100, 1.8, 1.8), (edge + 200, 1.3, 1.3), (edge + 300, 0.8, 0.8),
            (pattern.stop_ps(), 0.8, 0.8)]
    text = "time " + " ".join(names) + "\n"
    text += "".join(f"{at * 1e-12:.9e} {value:.4f} {other:.4f}\n" for at, value, other in rows)
    (tmp_path / pattern.BITLINES_FILE).write_text(text)
    # 0.5 V in 100 ps on 20 fF is 100 uA
    assert patternreport.slope_current_ua(tmp_path, 20e-15, index) == pytest.approx(100.0)
