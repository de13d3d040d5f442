import os
import shutil

import pytest

from garvis import agreement, design, post, runner

SIZING = design.load("design/sizing.toml")


# comparisons

@pytest.mark.parametrize("second, agrees", [(102.0, True), (102.01, False), (98.0, True), (97.99, False)])
def test_bitcell_limit_either_side(second, agrees):
    comparison = agreement.Comparison("bitcell", "tt_27", 0, "drv", "gap", 100.0, "retention", second, 2.0)

    assert comparison.agrees is agrees


def test_bitcell_rows_cover_both_states():
    gap = {"bitcell_drv_mv": 300.0, "bitcell_state1_mv": 300.0, "bitcell_state0_mv": 250.0}
    retention = {"drv_mv": 301.0, "state1_mv": 301.0, "state0_mv": 249.0}
    rows = agreement.bitcell("tt_27", 2, gap, retention, {"drv_mv": 299.5})

    assert [(row.item, row.first, row.second) for row in rows] == [
        ("drv", "gap", "retention"), ("drv", "gap", "snm zero"), ("drv", "retention", "snm zero"),
        ("state 1", "gap", "retention"), ("state 0", "gap", "retention")]
    assert all(row.agrees for row in rows)


def test_state_found_by_one_bench_only_fails():
    gap = {"bitcell_drv_mv": 300.0, "bitcell_state1_mv": 300.0}
    retention = {"drv_mv": 301.0, "state1_mv": 301.0, "state0_mv": 60.0}

    with pytest.raises(agreement.AgreementError, match="state 0"):
        agreement.bitcell("tt_27", 2, gap, retention, {"drv_mv": 299.5})


@pytest.mark.parametrize("extracted, agrees", [((301.99, 603.0), (True, True)), ((302.01, 603.01), (False, False))])
def test_gap_netlists_compare_the_bitcell_and_the_set(extracted, agrees):
    schematic = {"bitcell_drv_mv": 300.0, "canary_drv_mv": 600.0}
    figures = {"bitcell_drv_mv": extracted[0], "canary_drv_mv": extracted[1]}
    rows = agreement.gap_netlists("ss_m40", 8, schematic, figures)

    assert [(row.item, row.seed, row.limit_mv) for row in rows] == [("bitcell", 8, 2.0), ("lowest set", 8, 3.0)]
    assert tuple(row.agrees for row in rows) == agrees


def test_set_cells_leave_out_a_cell_held_to_the_bottom():
    figures = {"cell_3_1_mv": 610.0, "cell_2_0_mv": 590.0}

    assert agreement.set_cells(figures, 3) == [("k3", 1, 610.0)]


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_deciding_replica_is_the_second_highest(order):
    values = {"c0r1": 650.0, "c1r1": 640.0, "c0r2": 720.0, "c1r2": 726.0, "c0r3": 741.0, "c1r3": 700.0}
    if order == "reversed":
        values = dict(zip(values, reversed(values.values())))
    figures = {f"{name}_mv": value for name, value in values.items()}
    replicas = sorted((max(values[f"c0r{replica}"], values[f"c1r{replica}"]), replica) for replica in (1, 2, 3))
    figure, replica = replicas[1]
    figures["canary_drv_mv"] = figure

    cells = agreement.deciding_replica(figures)

    assert sorted(name for name, _, _ in cells) == [f"c0r{replica}", f"c1r{replica}"]
    assert max(value for _, _, value in cells) == figure


def test_deciding_replica_must_give_the_set_figure():
    figures = {"c0r1_mv": 650.0, "c0r2_mv": 720.0, "c0r3_mv": 741.0, "canary_drv_mv": 700.0}

    with pytest.raises(agreement.AgreementError, match="700"):
        agreement.deciding_replica(figures)


@pytest.mark.parametrize("confirmed", [(503.1, None), (None, 503.1), (503.1, 501.0), (501.0, 503.1)])
def test_replica_figure_is_the_higher_cell(confirmed):
    assert agreement.replica_figure(confirmed, (508.0, 501.0)) == (503.1, "")


def test_replica_held_through_its_bracket_is_a_miss():
    value, note = agreement.replica_figure((None, None), (508.0, 501.0))
    comparison = agreement.Comparison("canary_second", "ss_m40", 0, "set 0", "bench canary", 505.44,
                                      "alone, long settle", value, 3.0, note)

    assert not comparison.agrees and "501.00" in note


def test_markdown_names_a_miss():
    rows = [agreement.Comparison("canary_netlists", "ss_m40", 0, "set 7", "schematic", 813.06, "extracted",
                                 816.07, 3.0)]

    text = agreement.markdown(rows, "abc1234", "make agreement")

    assert "1 outside their limit" in text and "**miss**" in text and "+3.01" in text


# one case of each comparison in ngspice, at the corner where it is hardest

def test_bitcell_benches_agree_cold_with_mismatch(tmp_path, simulate):
    figures = {bench: simulate(bench, tmp_path / bench, "ss", -40, 8) for bench in ("gap", "retention", "drv")}

    rows = agreement.bitcell("ss_m40", 8, figures["gap"], figures["retention"], figures["drv"])

    assert len(rows) >= 4
    assert all(row.agrees for row in rows), rows


@pytest.fixture(scope="module")
def canary_fs_125(tmp_path_factory):
    if shutil.which("ngspice") is None or "PDK_ROOT" not in os.environ:
        pytest.fail("ngspice and the kit are needed")
    folder = tmp_path_factory.mktemp("canary")
    return {netlist: runner.simulate("canary", folder / netlist, "fs", 125, netlist=netlist)
            for netlist in ("schematic", "extracted")}


def test_canary_sets_agree_across_netlists(canary_fs_125):
    rows = agreement.canary_netlists("fs_125", canary_fs_125["schematic"], canary_fs_125["extracted"])

    assert all(row.agrees for row in rows), rows


def test_canary_set_agrees_with_the_second_method(tmp_path, canary_fs_125):
    figures = canary_fs_125["extracted"]
    step_mv = post.resolution_mv("canary", "canary_steps")
    cells = agreement.set_cells(figures, 0)
    top = max(value for _, _, value in cells) + 2 * step_mv
    bottom = top - 4 * step_mv

    confirmed = [runner.confirm(tmp_path / f"confirm_{state}", "fs", 125, name, state, top, bottom,
                                netlist="extracted", vctrl=f"{SIZING.vctrl_mv[0] / 1000:g}")
                 for name, state, _ in cells]
    second, _ = agreement.replica_figure(confirmed, (top, bottom))

    assert abs(second - figures["drv_0_mv"]) <= agreement.CANARY_MV, (figures["drv_0_mv"], confirmed)


def test_kept_figures_are_reused_only_for_the_same_deck(tmp_path):
    runs = []

    def compute():
        runs.append(1)
        return {"drv_mv": 100.0 + len(runs)}

    assert agreement._cached(tmp_path, "deck one", compute) == {"drv_mv": 101.0}
    assert agreement._cached(tmp_path, "deck one", compute) == {"drv_mv": 101.0}
    assert len(runs) == 1
    # any change of the deck, such as a settle option or a bracket, reruns the case
    assert agreement._cached(tmp_path, "deck two", compute) == {"drv_mv": 102.0}
    assert len(runs) == 2


def test_garbled_kept_figures_fail(tmp_path):
    (tmp_path / "figures.json").write_text('{"drv_mv": 10')
    with pytest.raises(agreement.AgreementError, match="unreadable"):
        agreement._cached(tmp_path, "deck", lambda: {"drv_mv": 1.0})
    # a file from before the digest was kept holds figures alone, and is not taken as current
    (tmp_path / "figures.json").write_text('{"drv_mv": 10.0}')
    with pytest.raises(agreement.AgreementError, match="unreadable"):
        agreement._cached(tmp_path, "deck", lambda: {"drv_mv": 1.0})


def test_a_rerun_starts_from_an_empty_folder(tmp_path):
    # the decks append their search records, so a killed run's records must not join the next search
    folder = tmp_path / "gap_ss_m40_2_extracted"
    folder.mkdir()
    (folder / "gap_c0r1.txt").write_text("525 1 0 0.16 0 0.16\n")

    assert runner.fresh(folder) == folder
    assert folder.is_dir() and not any(folder.iterdir())
    assert runner.fresh(tmp_path / "new" / "run").is_dir()


def test_a_run_folder_is_never_the_project(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(runner.RunError, match="holds the project"):
        runner.fresh(".")
    (tmp_path / "clone" / ".git").mkdir(parents=True)
    with pytest.raises(runner.RunError, match="holds the project"):
        runner.fresh(tmp_path / "clone")
