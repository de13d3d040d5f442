from pathlib import Path

import pytest

from garvis import design, netlist, runner


# seed 3 of the cell that the size search chose once its candidates' netlists followed their extraction
# order holds its 0 state down to 198.38 mV in the search, where the SNM zero reads 195.22 mV
SEED_3_MISS = ("3.16 mV between the held-state search (198.38 mV) and the SNM zero (195.22 mV) for seed 3 at "
               "tt_27, against 2 mV")


@pytest.mark.parametrize("process, temp, seed", [
    ("tt", 27, None), ("ss", -40, None),
    ("tt", 27, 1), ("tt", 27, 2),
    pytest.param("tt", 27, 3, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=SEED_3_MISS)),
])
def test_held_state_agrees_with_the_snm_zero(tmp_path, simulate, process, temp, seed):
    held = simulate("retention", tmp_path / "retention", process, temp, seed)
    butterfly = simulate("drv", tmp_path / "drv", process, temp, seed)

    assert abs(held["drv_mv"] - butterfly["drv_mv"]) <= 2.0, (held, butterfly)


# seed 2 loses its 0 state at 233.65 mV and its 1 at 154.80 mV, seed 7 its 1 at 274.74 and its 0 at 171.81 mV;
# the seeds change with the cell and with the order its netlists list their devices in
@pytest.mark.parametrize("process, temp, seed, weaker, stronger", [
    ("tt", 27, 2, 0, 1), ("tt", 27, 7, 1, 0),
])
def test_drv_is_the_weaker_state_for_seeds_skewed_each_way(tmp_path, simulate, process, temp, seed,
                                                            weaker, stronger):
    figures = simulate("retention", tmp_path / "retention", process, temp, seed)

    assert figures["drv_mv"] == figures[f"state{weaker}_mv"], figures
    assert figures.get(f"state{stronger}_mv", 0.0) < figures["drv_mv"] - 30.0, figures


HANDPICKED = Path(__file__).parent / "cases" / "handpicked_sizing.toml"


# seed 8 of the hand-picked cell and seed 7 of the searched one reach 519.39 and 516.85 mV at fs_125, above
# the 500 mV top the DRV searches once had; the searched cell's seed is picked from runs/drv_mc2000.csv
# whenever the size search changes the cell
@pytest.mark.parametrize("cell, seed", [("handpicked", 8), ("searched", 7)])
def test_drv_above_500_mv_at_fs_125(tmp_path, cell, seed):
    root = Path(__file__).resolve().parents[1]
    sizing = None
    if cell == "handpicked":
        sizing = design.load(HANDPICKED)
        root = tmp_path / "root"
        netlist.write_all(sizing, root / "cells")
    butterfly = runner.simulate("drv", tmp_path / "drv", "fs", 125, seed, sizing=sizing, root=root)
    held = runner.simulate("retention", tmp_path / "retention", "fs", 125, seed, sizing=sizing, root=root)

    assert 505 < butterfly["drv_mv"] < 560, butterfly
    assert abs(held["drv_mv"] - butterfly["drv_mv"]) <= 2.0, (held, butterfly)
