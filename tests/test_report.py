import json

import pytest

from garvis import cli, report

HEADER = "row,where,value,unit,netlist\n"
CORNERS = ["tt_27", "ss_m40", "fs_125"]
FIGURES = {report.CANARY_ROW: "gap.canary_drv_mv", report.BITCELL_ROW: "gap.bitcell_drv_mv"}


def values_file(tmp_path, lines, name="values.csv"):
    path = tmp_path / name
    path.write_text(HEADER + "".join(f"{line}\n" for line in lines))
    return path


def limits_file(tmp_path, samples=2, corners=CORNERS, rows=tuple(FIGURES), gap_min="30"):
    text = "".join(f'[[corner]]\nname = "{corner}"\n\n' for corner in CORNERS)
    if gap_min is not None:
        text += f'[[spec]]\nname = "drv_gap"\nfigure = "gap.drv_gap_mv"\nmin = {gap_min}\n\n'
    for name in rows:
        text += f'[[spec]]\nname = "{name}"\nfigure = "{FIGURES[name]}"\nunit = "mV"\n'
        text += f"samples = {samples}\n" if samples is not None else ""
        text += f"corners = {json.dumps(list(corners))}\n\n" if corners is not None else "\n"
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


@pytest.fixture
def limits(tmp_path):
    return report.read_limits(limits_file(tmp_path))


def sample(corner, number, bitcell, canary, netlist="layout"):
    return [f"bitcell_drv_corners,{corner} sample {number},{bitcell},mV,{netlist}",
            f"canary_drv,{corner} sample {number},{canary},mV,{netlist}"]


def two_dies(order):
    dies = [(290.0, 340.0), (180.0, 250.0)]
    if order == "reversed":
        dies.reverse()
    return [line for number, (bitcell, canary) in enumerate(dies, 1) for line in sample("tt_27", number, bitcell, canary)]


def gaps_of(tmp_path, lines, limits):
    return report.strict_gaps(report.read_values(values_file(tmp_path, lines)), limits)


# strict gap

@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_strict_gap_of_the_two_dies(tmp_path, limits, order):
    gaps = gaps_of(tmp_path, two_dies(order), limits)

    assert [(gap.corner, gap.gap_mv, gap.samples) for gap in gaps] == [("tt_27", -40.0, 2)]


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_paired_gaps_of_the_two_dies(tmp_path, limits, order):
    # sample gaps 340 - 290 = 50 and 250 - 180 = 70 mV: the least is 50, and the mean less three
    # sample standard deviations is 60 - 3 * 14.142 = 17.574 mV, worked out by hand
    [gap] = gaps_of(tmp_path, two_dies(order), limits)

    assert gap.worst_sample_mv == pytest.approx(50.0)
    assert gap.mean_3sigma_mv == pytest.approx(17.574, abs=1e-3)


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_paired_gaps_agree_with_the_signoff_rows(tmp_path, limits, order):
    lines = two_dies(order) + ["drv_gap,tt_27 sample 1,50,mV,layout", "drv_gap,tt_27 sample 2,70,mV,layout",
                               'drv_gap_3sigma,"tt_27, 3sigma of 2 samples",17.574,mV,layout',
                               'drv_gap_3sigma,"tt_27, 3sigma of 2 samples",102.426,mV,layout']
    [gap] = gaps_of(tmp_path, lines, limits)

    assert gap.worst_sample_mv == pytest.approx(50.0)


@pytest.mark.parametrize("row, value, message", [("drv_gap,tt_27 sample 2", "49.9", "drv_gap gives 49.90"),
                                                 ('drv_gap_3sigma,"tt_27, 3sigma of 2 samples"', "17.63",
                                                  "drv_gap_3sigma gives 17.63")])
def test_paired_gaps_that_disagree_with_the_signoff_rows(tmp_path, limits, row, value, message):
    # cases just past the tolerance of 0.05 mV: a swapped pairing or a population sigma would show so
    lines = two_dies("as given") + [f"{row},{value},mV,layout"]
    with pytest.raises(report.ReportError, match=message):
        gaps_of(tmp_path, lines, limits)


def test_nominal_runs_and_statistics_are_left_out(tmp_path, limits):
    lines = two_dies("as given") + ["canary_drv,tt_27,100,mV,layout",
                                    "bitcell_drv_corners,tt_27,400,mV,layout",
                                    'canary_drv,"tt_27, 3sigma of 2 samples",90,mV,layout']

    gaps = gaps_of(tmp_path, lines, limits)

    assert gaps[0].gap_mv == -40.0


def test_strict_gap_just_past_the_limit(tmp_path):
    limits = report.read_limits(limits_file(tmp_path, samples=1))

    gap = gaps_of(tmp_path, sample("ss_m40", 1, 200, 230.01), limits)[0]

    assert gap.gap_mv == pytest.approx(30.01)
    assert "| 1 of 1 | 230.01 | 200.00 | 30.01 | met |" in report.markdown([gap], limits, "values.csv", "abc1234")


def test_strict_gap_just_under_the_limit(tmp_path):
    limits = report.read_limits(limits_file(tmp_path, samples=1))

    gap = gaps_of(tmp_path, sample("ss_m40", 1, 200, 229.99), limits)[0]

    assert "| 29.99 | under the limit |" in report.markdown([gap], limits, "values.csv", "abc1234")


def test_unpaired_samples(tmp_path, limits):
    with pytest.raises(report.ReportError, match="same runs"):
        gaps_of(tmp_path, two_dies("as given")[:-1], limits)


def test_no_gap_rows(tmp_path, limits):
    with pytest.raises(report.ReportError, match="no samples"):
        gaps_of(tmp_path, ["hold_snm,tt_27,700,mV,layout"], limits)


# samples read twice

@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_sample_in_two_files(tmp_path, limits, order):
    first = values_file(tmp_path, sample("fs_125", 1, 500, 700) + sample("fs_125", 2, 520, 720), "first.csv")
    second = values_file(tmp_path, sample("fs_125", 1, 690, 700), "second.csv")
    paths = [first, second] if order == "as given" else [second, first]
    values = [value for path in paths for value in report.read_values(path)]

    with pytest.raises(report.ReportError, match=r"fs_125 sample 1 on the layout netlist") as error:
        report.strict_gaps(values, limits)

    assert "first.csv" in str(error.value) and "second.csv" in str(error.value)


def test_sample_twice_in_one_file(tmp_path, limits):
    lines = sample("tt_27", 1, 290, 340) + sample("tt_27", 1, 290, 340)

    with pytest.raises(report.ReportError, match=r"values.csv:2 and .*values.csv:4"):
        gaps_of(tmp_path, lines, limits)


def test_same_sample_on_two_netlists(tmp_path, limits):
    lines = two_dies("as given") + sample("tt_27", 1, 250, 330, "schematic") + sample("tt_27", 2, 170, 260, "schematic")

    gaps = gaps_of(tmp_path, lines, limits)

    assert [(gap.netlist, gap.gap_mv) for gap in gaps] == [("layout", -40.0), ("schematic", 10.0)]


# samples and corners against the limits file

def test_corner_short_of_samples(tmp_path, limits):
    gaps = gaps_of(tmp_path, sample("tt_27", 1, 200, 300), limits)

    text = report.markdown(gaps, limits, "values.csv", "abc1234")

    assert "| tt_27 | layout | 1 of 2 | 300.00 | 200.00 | 100.00 | 1 of 2 samples |" in text
    assert "| met |" not in text


def test_corner_not_run(tmp_path, limits):
    gaps = gaps_of(tmp_path, two_dies("as given"), limits)

    text = report.markdown(gaps, limits, "values.csv", "abc1234")

    assert [gap.corner for gap in gaps] == ["tt_27"]
    assert report.not_run(gaps, limits) == ["ss_m40", "fs_125"]
    assert "| ss_m40 | | 0 of 2 | | | | not run |" in text
    assert "| fs_125 | | 0 of 2 | | | | not run |" in text
    assert "2 of the 3 corners were not run." in text


def test_corners_in_the_order_of_the_limits_file(tmp_path, limits):
    lines = sample("fs_125", 1, 500, 700) + sample("fs_125", 2, 520, 720) + two_dies("as given")

    gaps = gaps_of(tmp_path, lines, limits)

    assert [gap.corner for gap in gaps] == ["tt_27", "fs_125"]


def test_corner_outside_the_limits(tmp_path):
    limits = report.read_limits(limits_file(tmp_path, corners=["tt_27"]))

    with pytest.raises(report.ReportError, match="ss_m40 is not among the corners"):
        gaps_of(tmp_path, sample("ss_m40", 1, 200, 300), limits)


# values file

def test_missing_values_file(tmp_path):
    with pytest.raises(report.ReportError, match="not found"):
        report.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("lines", [
    ["canary_drv,tt_27 sample 1,abc,mV,layout"],
    ["canary_drv,tt_27 sample 1,nan,mV,layout"],
    ["canary_drv,tt_27 sample 1,300,mV"],
    ["canary_drv,somewhere,300,mV,layout"],
], ids=["not-a-number", "nan", "short-line", "unknown-place"])
def test_garbled_values_file(tmp_path, lines):
    with pytest.raises(report.ReportError):
        report.read_values(values_file(tmp_path, lines))


@pytest.mark.parametrize("netlist", ["", " "], ids=["empty", "blank"])
def test_empty_netlist_field(tmp_path, netlist):
    with pytest.raises(report.ReportError, match="netlist field is empty"):
        report.read_values(values_file(tmp_path, [f"bitcell_drv_corners,tt_27 sample 1,290,mV,{netlist}"]))


@pytest.mark.parametrize("content", [b"", b"\xff\xfe\x00\x81garbage", b"row,where,value,unit,netlist\nx\x00y\n"],
                         ids=["empty", "binary", "nul-byte"])
def test_unreadable_values_file(tmp_path, content):
    path = tmp_path / "values.csv"
    path.write_bytes(content)

    with pytest.raises(report.ReportError):
        report.read_values(path)


def test_wrong_header(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\ncanary_drv,300\n")

    with pytest.raises(report.ReportError, match="first line"):
        report.read_values(path)


# limits file

def test_project_limits():
    limits = report.read_limits("signoff/bitcell.limits.toml")

    assert limits.samples == 50
    assert len(limits.corners) == 15 and limits.corners[0] == "tt_27" and "fs_125" in limits.corners
    assert limits.figures == FIGURES
    assert limits.gap_mv == 30.0


@pytest.mark.parametrize("gap_min", [None, '"30"', "true"], ids=["no-row", "string", "boolean"])
def test_limits_without_a_gap_limit(tmp_path, gap_min):
    with pytest.raises(report.ReportError, match="drv_gap"):
        report.read_limits(limits_file(tmp_path, gap_min=gap_min))


def test_gap_limit_comes_from_the_limits_file(tmp_path):
    limits = report.read_limits(limits_file(tmp_path, samples=1, gap_min="40"))
    gaps = report.strict_gaps(report.read_values(values_file(tmp_path, sample("tt_27", 1, 200, 239.99))), limits)

    assert gaps[0].status == "under the limit"
    assert "at least 40 mV" in report.markdown(gaps, limits, "values.csv", "abc1234")


def test_missing_limits_file(tmp_path):
    with pytest.raises(report.ReportError, match="limits file not found"):
        report.read_limits(tmp_path / "limits.toml")


@pytest.mark.parametrize("content", [b"kind = analog\n", b"[[spec]\nname = 1\n", b"\xff\xfe\x00"],
                         ids=["bare-word", "broken-table", "binary"])
def test_garbled_limits_file(tmp_path, content):
    path = tmp_path / "limits.toml"
    path.write_bytes(content)

    with pytest.raises(report.ReportError, match="not a TOML file"):
        report.read_limits(path)


@pytest.mark.parametrize("options, message", [
    ({"rows": (report.BITCELL_ROW,)}, "named canary_drv, found 0"),
    ({"rows": (report.CANARY_ROW,)}, "named bitcell_drv_corners, found 0"),
    ({"rows": (report.CANARY_ROW, report.CANARY_ROW, report.BITCELL_ROW)}, "named canary_drv, found 2"),
    ({"samples": None}, "whole number of samples"),
    ({"corners": None}, "list of corners"),
    ({"corners": ["tt_27", "ff_27"]}, "no \\[\\[corner\\]\\] table: ff_27"),
], ids=["no-canary-row", "no-bitcell-row", "two-canary-rows", "no-samples", "no-corners", "unknown-corner"])
def test_limits_without_the_rows(tmp_path, options, message):
    with pytest.raises(report.ReportError, match=message):
        report.read_limits(limits_file(tmp_path, **options))


def test_limits_rows_that_disagree(tmp_path):
    path = limits_file(tmp_path)
    path.write_text(path.read_text().replace("samples = 2", "samples = 3", 1))

    with pytest.raises(report.ReportError, match="same samples"):
        report.read_limits(path)


def test_limits_without_corner_tables(tmp_path):
    path = limits_file(tmp_path)
    path.write_text(path.read_text().replace("[[corner]]", "[[place]]"))

    with pytest.raises(report.ReportError, match="no \\[\\[corner\\]\\] tables"):
        report.read_limits(path)


# command line

def test_report_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(report, "commit_of", lambda: "abc1234")
    values = values_file(tmp_path, two_dies("as given"))
    out = tmp_path / "runs" / "bitcell_gap.md"

    status = cli.main(["report", "--values", str(values), "--limits", str(limits_file(tmp_path)), "--out", str(out)])

    assert status == 0
    assert capsys.readouterr().out == "tt_27 layout strict_gap_mv = -40.00 (2 of 2 samples)\n"
    assert "| ss_m40 | | 0 of 2 | | | | not run |" in out.read_text()


def test_report_command_without_limits(tmp_path, capsys):
    values = values_file(tmp_path, two_dies("as given"))

    status = cli.main(["report", "--values", str(values), "--limits", str(tmp_path / "limits.toml"),
                       "--out", str(tmp_path / "gap.md")])

    assert status == 1
    assert "limits file not found" in capsys.readouterr().err
    assert not (tmp_path / "gap.md").exists()


def test_report_command_needs_no_sizing_file(tmp_path, monkeypatch, capsys):
    # the report reads sign-off's values and the limits only; it names the run it was given
    monkeypatch.setattr(report, "commit_of", lambda: "abc1234")
    monkeypatch.chdir(tmp_path)
    values = values_file(tmp_path, two_dies("as given"))
    out = tmp_path / "gap.md"

    status = cli.main(["--sizing", str(tmp_path / "no_sizing.toml"), "report", "--values", str(values),
                       "--limits", str(limits_file(tmp_path)), "--out", str(out), "--run", "the CI run"])

    assert status == 0
    assert "the values of the CI run at commit abc1234" in out.read_text()


# bitcells held below the gap bench's bracket

def test_a_bitcell_at_the_bracket_bottom_is_named_as_a_bound(tmp_path, limits):
    bottom = report.BITCELL_BOTTOM_MV
    lines = sample("ss_m40", 1, bottom, 340.0) + sample("ss_m40", 2, 180.0, 350.0)
    [gap] = gaps_of(tmp_path, lines, limits)

    assert gap.bounds == 1
    assert gap.worst_sample_mv == pytest.approx(170.0)
    text = report.markdown([gap], limits, "values.csv", "abc1234")
    assert "At ss_m40 on the layout netlist, 1 of 2 bitcells held both states down to the bottom" in text
    assert f"written as {bottom:g} mV, a bound" in text


def test_a_bitcell_just_above_the_bracket_bottom_is_a_figure(tmp_path, limits):
    lines = sample("ss_m40", 1, report.BITCELL_BOTTOM_MV + 0.01, 340.0) + sample("ss_m40", 2, 180.0, 350.0)
    [gap] = gaps_of(tmp_path, lines, limits)

    assert gap.bounds == 0
    assert "No bitcell held both states down to" in report.markdown([gap], limits, "values.csv", "abc1234")
