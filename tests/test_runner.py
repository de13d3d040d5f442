from pathlib import Path

import pytest

from garvis import benches, design, runner, spice

ROOT = Path(__file__).resolve().parents[1]
SIZING = design.load(ROOT / "design" / "sizing.toml")


# batch runs

def test_an_ngspice_error_fails_with_the_log(tmp_path, kit):
    deck = "* broken deck\nr1 a 0 1k\nq1 a b\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match=f"see {tmp_path / 'run.log'}"):
        spice.run(deck, tmp_path)


def test_a_run_without_its_output_fails_with_the_log(tmp_path, kit):
    deck = runner.deck("hold", "tt", 27, sizing=SIZING, root=ROOT).replace("wrdata hold_q.txt", "print")
    spice.run(deck, tmp_path)

    with pytest.raises(runner.RunError, match=f"hold: .*see {tmp_path / 'run.log'}"):
        runner.figures("hold", tmp_path)


def test_a_garbled_output_fails_with_the_log(tmp_path):
    (tmp_path / "write_search.txt").write_text("900 1\nnine hundred 0\n")
    with pytest.raises(runner.RunError, match="write: .*run.log"):
        runner.figures("write", tmp_path)


def test_the_kit_nokit_fails():
    with pytest.raises(spice.SpiceError, match="'nokit' is not installed"):
        spice.header("tt", 27, kit="nokit")


def test_a_sizing_file_for_nokit_fails(tmp_path):
    text = (ROOT / "design" / "sizing.toml").read_text().replace('kit = "sky130"', 'kit = "nokit"')
    (tmp_path / "sizing.toml").write_text(text)
    with pytest.raises(design.SizingError, match="'nokit'"):
        design.load(tmp_path / "sizing.toml")


def test_the_header_includes_the_continuous_models_and_never_a_library(kit):
    text = spice.header("fs", 125, seed=7)
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]

    assert not any(line.lower().startswith(".lib") for line in text.splitlines())
    assert any(path.endswith("combined/continuous/parameters_fet_fs.spice") for path in includes)
    assert any(path.endswith("combined/continuous/models_fet.spice") for path in includes)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7 gmin=1e-18 abstol=1e-20" in text
    assert ".temp 125" in text
    assert ".param MC_MM_SWITCH=0" in spice.header("tt", 27)


# bench drv from a coarse and a fine pass

def snm_mv(zero_mv, bend=None):
    """A signed SNM against supply with one zero; bend adds a coarse-pass misreading near it."""
    def margin(supply_mv, points):
        value = supply_mv - zero_mv
        if bend and points == 20 and abs(supply_mv - bend[0]) < 1:
            return bend[1]
        return value
    return margin


@pytest.fixture
def passes(monkeypatch):
    calls = []

    def install(margin):
        def fake(folder, grid, *arguments):
            calls.append(grid)
            points = grid.get("drv_points", benches.SETTINGS["drv_points"])
            return {float(supply): (margin(supply, points), margin(supply, points) + 50.0)
                    for supply in benches.drv_grid_mv(**grid)}
        monkeypatch.setattr(runner, "drv_pass", fake)
        return calls
    return install


def test_the_bracketed_drv_runs_the_sign_off_grid_around_the_crossing(tmp_path, passes):
    calls = passes(snm_mv(243.0))
    figure = runner.bracketed_drv(tmp_path / "run", "tt", 27)

    assert figure["drv_mv"] == pytest.approx(243.0)
    assert calls[1] == {"drv_top_mv": 260, "drv_bottom_mv": 200}


def test_a_coarse_point_the_fine_pass_contradicts_moves_the_bracket(tmp_path, passes):
    # the coarse pass reads 250 mV as lost, where the cell holds down to 243 mV
    calls = passes(snm_mv(243.0, bend=(250, -1.0)))
    figure = runner.bracketed_drv(tmp_path / "run", "tt", 27)

    assert figure["drv_mv"] == pytest.approx(243.0)
    assert calls[1:] == [{"drv_top_mv": 310, "drv_bottom_mv": 250}, {"drv_top_mv": 260, "drv_bottom_mv": 200}]


def test_a_crossing_that_never_settles_fails(tmp_path, passes, monkeypatch):
    monkeypatch.setattr(runner, "FINE_PASSES", 0)
    passes(snm_mv(243.0))
    with pytest.raises(runner.RunError, match="moved in each of 0 fine passes"):
        runner.bracketed_drv(tmp_path / "run", "tt", 27)


def test_a_cell_held_below_the_grid_gets_the_foot_as_a_bound(tmp_path, passes):
    # build/size candidate 42 at ss_m40: the size search stopped on this void search
    calls = passes(snm_mv(40.0))
    figure = runner.bracketed_drv(tmp_path / "run", "ss", -40)

    assert figure == {"drv_mv": 50.0, "held_at_bottom": [0, 1]}
    assert calls[1] == {"drv_top_mv": 60, "drv_bottom_mv": 50}


def test_a_cell_that_closes_just_above_the_foot_gets_a_figure(tmp_path, passes):
    passes(snm_mv(51.0))
    figure = runner.bracketed_drv(tmp_path / "run", "ss", -40)

    assert figure["drv_mv"] == pytest.approx(51.0)
    assert figure["held_at_bottom"] == []


def test_a_cell_that_never_holds_voids_the_bracketed_drv(tmp_path, passes):
    passes(snm_mv(900.0))
    with pytest.raises(runner.RunError, match="void search"):
        runner.bracketed_drv(tmp_path / "run", "tt", 27)


def test_the_bracketed_drv_equals_the_whole_grid_at_fs_125(tmp_path, kit):
    bracketed = runner.bracketed_drv(tmp_path / "bracketed", "fs", 125, seed=3, root=ROOT)
    whole = runner.simulate("drv", tmp_path / "whole", "fs", 125, seed=3, root=ROOT)

    assert bracketed["drv_mv"] == pytest.approx(whole["drv_mv"], abs=1e-6)


# each written state's DRV

@pytest.fixture
def lobes(monkeypatch):
    def install(zero0_mv, zero1_mv):
        def fake(folder, grid, *arguments):
            return {float(supply): (supply - zero0_mv, supply - zero1_mv) for supply in benches.drv_grid_mv(**grid)}
        monkeypatch.setattr(runner, "drv_pass", fake)
    return install


@pytest.mark.parametrize("zeros", [(243.0, 181.0), (181.0, 243.0)])
def test_each_state_gets_its_own_crossing_and_the_higher_is_the_drv(tmp_path, lobes, zeros):
    lobes(*zeros)
    figures = runner.bracketed_states(tmp_path / "run", "tt", 27)

    assert (figures["state0_mv"], figures["state1_mv"]) == pytest.approx(zeros)
    assert figures["drv_mv"] == pytest.approx(243.0)


def test_a_cell_that_holds_past_800_mv_moves_the_top(tmp_path, lobes):
    lobes(912.0, 300.0)
    figures = runner.bracketed_states(tmp_path / "run", "fs", 125)

    assert figures["drv_mv"] == pytest.approx(912.0)
    assert figures["top_mv"] == 1100


def test_a_lobe_still_closed_at_the_last_top_fails(tmp_path, lobes):
    lobes(1900.0, 300.0)
    with pytest.raises(runner.RunError, match="still closed at 1800 mV"):
        runner.bracketed_states(tmp_path / "run", "fs", 125)


def test_the_states_match_bench_drv_at_fs_125(tmp_path, kit):
    states = runner.bracketed_states(tmp_path / "states", "fs", 125, seed=7, root=ROOT)
    whole = runner.simulate("drv", tmp_path / "whole", "fs", 125, seed=7, root=ROOT)

    assert states["drv_mv"] == pytest.approx(whole["drv_mv"], abs=0.01)
    assert min(states["state0_mv"], states["state1_mv"]) < states["drv_mv"]


def test_a_state_open_down_to_the_foot_is_given_the_foot(tmp_path, lobes):
    lobes(243.0, -100.0)
    figures = runner.bracketed_states(tmp_path / "run", "tt", 27)

    assert (figures["state0_mv"], figures["state1_mv"], figures["held_at_bottom"]) == (pytest.approx(243.0), 50.0, [1])
    lobes(-100.0, -120.0)
    figures = runner.bracketed_states(tmp_path / "run2", "tt", 27)
    assert (figures["drv_mv"], figures["held_at_bottom"]) == (50.0, [0, 1])
