import importlib.util
from pathlib import Path

import pytest

from garvis import spec

ROOT = Path(__file__).resolve().parents[1]
LOADER = importlib.util.spec_from_file_location("benchmark", ROOT / "runs" / "benchmark.py")
benchmark = importlib.util.module_from_spec(LOADER)
LOADER.loader.exec_module(benchmark)
LIMITS = spec.load(ROOT / "signoff" / "bitcell.limits.toml")
CORNERS = [corner.name for corner in LIMITS.corners]


def figures(worst_corner="fs_125", worst_mv=500.0, drv_mv=None, samples_mv=(251.0, 252.0, 253.0), offset_mv=0.0):
    """drv_mv maps corners to drv_corners figures, 200 mV elsewhere; garvis's seed n sample is sign-off's plus
    n times offset_mv."""
    signoff, garvis = {}, {}
    for row, bench in benchmark.ROWS.items():
        for corner in CORNERS:
            value = 600.0 if row != "drv_corners" else (drv_mv or {}).get(corner, 200.0)
            signoff[(row, corner, 0)] = value
            garvis[(bench, corner, 0)] = value + 0.5
    signoff[("write_trip", worst_corner, 0)] = worst_mv
    garvis[("write", worst_corner, 0)] = worst_mv + 1.0
    for seed, value in enumerate(samples_mv, 1):
        signoff[("drv_mc", "tt_27", seed)] = value
        garvis[("drv", "tt_27", seed)] = value + seed * offset_mv
    return signoff, garvis


@pytest.mark.parametrize("worst_corner", ["fs_125", "tt_m40"])
def test_the_worst_corner_is_the_lowest_write_trip_wherever_it_lies(worst_corner):
    rows = benchmark.comparisons(*figures(worst_corner), LIMITS)
    write = [row for row in rows if row[0] == "write_trip"]

    assert [row[1] for row in write] == ["tt_27", worst_corner]
    assert write[1][2:] == (500.0, 501.0)


def test_the_worst_drv_sample_is_compared():
    rows = benchmark.comparisons(*figures(), LIMITS)
    assert rows[-1] == ("drv_mc", "tt_27 sample 3, the worst", 253.0, 253.0)


@pytest.mark.parametrize("highest", [CORNERS[0], CORNERS[-1]])
def test_the_drv_corner_compared_is_the_highest_first_or_last(highest):
    rising = CORNERS if highest == CORNERS[-1] else CORNERS[::-1]
    drv_mv = {corner: 180.0 + 4 * index for index, corner in enumerate(rising)}
    rows = benchmark.comparisons(*figures(drv_mv=drv_mv), LIMITS)
    drv = [row for row in rows if row[0] == "drv_corners"]

    assert drv == [("drv_corners", corner, drv_mv[corner], drv_mv[corner] + 0.5)
                   for corner in dict.fromkeys(["tt_27", highest])]


@pytest.mark.parametrize("samples_mv, seed", [((290.0, 262.0, 255.0, 270.0, 250.0), 1),
                                              ((250.0, 270.0, 255.0, 262.0, 290.0), 5)], ids=["early", "late"])
def test_the_worst_drv_sample_is_compared_early_or_late(samples_mv, seed):
    rows = benchmark.comparisons(*figures(samples_mv=samples_mv, offset_mv=0.1), LIMITS)

    assert rows[-1] == ("drv_mc", f"tt_27 sample {seed}, the worst", 290.0, 290.0 + seed * 0.1)


def test_every_common_figure_is_compared():
    signoff, garvis = figures()
    signoff[("read_snm", "ss_m40", 0)] = 400.0
    garvis[("read", "ss_m40", 0)] = 403.0
    found = benchmark.every_figure(signoff, garvis)

    assert len(found) == 4 * len(CORNERS) + 3
    assert max(found, key=lambda item: abs(item[4] - item[3]))[:3] == ("read_snm", "ss_m40", 0)


def test_runs_with_no_figure_in_common_fail():
    with pytest.raises(benchmark.BenchmarkError, match="no figure in common"):
        benchmark.every_figure({("hold_snm", "tt_27", 0): 700.0}, {("read", "tt_27", 0): 350.0})


def test_a_missing_figure_fails():
    signoff, garvis = figures()
    del garvis[("read", "sf_125", 0)]
    with pytest.raises(benchmark.BenchmarkError, match="sf_125"):
        benchmark.comparisons(signoff, garvis, LIMITS)

    signoff, garvis = figures()
    del garvis[("drv", "tt_27", 2)]
    with pytest.raises(benchmark.BenchmarkError, match="3 drv samples and garvis 2"):
        benchmark.comparisons(signoff, garvis, LIMITS)


def test_a_garbled_or_missing_values_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nhold_snm,tt_27,seven hundred,mV,schematic\n")
    with pytest.raises(benchmark.BenchmarkError, match="line 2"):
        benchmark.signoff_values(path)
    path.write_text("bench,corner,seed,value_mv\nhold,tt_27,0,700\nhold,tt_27,0,701\n")
    with pytest.raises(benchmark.BenchmarkError, match="twice"):
        benchmark.garvis_values(path)
    with pytest.raises(benchmark.BenchmarkError, match="not found"):
        benchmark.garvis_values(tmp_path / "missing.csv")
