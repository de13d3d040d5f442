import pytest

from garvis import report

HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(f"{line}\n" for line in lines))
    return path


def two_dies(order):
    dies = [(290.0, 340.0), (180.0, 250.0)]
    if order == "reversed":
        dies.reverse()
    lines = []
    for sample, (bitcell, canary) in enumerate(dies, 1):
        lines.append(f"bitcell_drv_corners,tt_27 sample {sample},{bitcell},mV,layout")
        lines.append(f"canary_drv,tt_27 sample {sample},{canary},mV,layout")
    return lines


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_strict_gap_of_the_two_dies(tmp_path, order):
    gaps = report.strict_gaps(report.read_values(values_file(tmp_path, two_dies(order))))

    assert [(gap.corner, gap.gap_mv) for gap in gaps] == [("tt_27", -40.0)]


def test_nominal_runs_and_statistics_are_left_out(tmp_path):
    lines = two_dies("as given") + ["canary_drv,tt_27,100,mV,layout",
                                    "bitcell_drv_corners,tt_27,400,mV,layout",
                                    'canary_drv,"tt_27, 3sigma of 2 samples",90,mV,layout']

    gaps = report.strict_gaps(report.read_values(values_file(tmp_path, lines)))

    assert gaps[0].gap_mv == -40.0


def test_strict_gap_just_past_the_limit(tmp_path):
    lines = ["bitcell_drv_corners,ss_m40 sample 1,200,mV,layout", "canary_drv,ss_m40 sample 1,230.01,mV,layout"]

    gap = report.strict_gaps(report.read_values(values_file(tmp_path, lines)))[0]

    assert gap.gap_mv == pytest.approx(30.01)
    assert "| met |" in report.markdown([gap], "values.csv", "abc1234")


def test_strict_gap_just_under_the_limit(tmp_path):
    lines = ["bitcell_drv_corners,ss_m40 sample 1,200,mV,layout", "canary_drv,ss_m40 sample 1,229.99,mV,layout"]

    gap = report.strict_gaps(report.read_values(values_file(tmp_path, lines)))[0]

    assert "under the limit" in report.markdown([gap], "values.csv", "abc1234")


def test_missing_values_file(tmp_path):
    with pytest.raises(report.ReportError, match="not found"):
        report.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("lines", [
    ["canary_drv,tt_27 sample 1,abc,mV,layout"],
    ["canary_drv,tt_27 sample 1,300,mV"],
    ["canary_drv,somewhere,300,mV,layout"],
], ids=["not-a-number", "short-line", "unknown-place"])
def test_garbled_values_file(tmp_path, lines):
    with pytest.raises(report.ReportError):
        report.read_values(values_file(tmp_path, lines))


def test_wrong_header(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\ncanary_drv,300\n")

    with pytest.raises(report.ReportError, match="first line"):
        report.read_values(path)


def test_unpaired_samples(tmp_path):
    lines = two_dies("as given")[:-1]

    with pytest.raises(report.ReportError, match="same runs"):
        report.strict_gaps(report.read_values(values_file(tmp_path, lines)))


def test_no_gap_rows(tmp_path):
    with pytest.raises(report.ReportError, match="no samples"):
        report.strict_gaps(report.read_values(values_file(tmp_path, ["hold_snm,tt_27,700,mV,layout"])))
