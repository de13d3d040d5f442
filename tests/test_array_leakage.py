from pathlib import Path

import pytest

from garvis import arrayleakage

GAP = Path("runs/bitcell_gap.md")


def _cells(folder, flipped=(), drop=None, supply_mv=400.0):
    lines = []
    for (row, column), bit in sorted(arrayleakage.checkerboard().items()):
        if (row, column) == drop:
            continue
        if (row, column) in flipped:
            bit = 1 - bit
        high, low = supply_mv / 1000, 0.002
        lines.append(f"xr{row}c{column} {high if bit else low:g} {low if bit else high:g}")
    (folder / arrayleakage.CELLS_FILE).write_text("\n".join(lines) + "\n")


def _currents(folder, text="supply_a 1.2e-09\nbitline_a 1.0e-11\n"):
    (folder / arrayleakage.CURRENTS_FILE).write_text(text)


# SUPPLIES
def test_the_standby_supply_is_the_worst_bitcell_of_the_gap_table_plus_50_mv():
    run, worst = arrayleakage.gap_supplies(GAP)
    assert "sign-off" in run
    assert len(worst) == 15
    assert arrayleakage.standby_supply_mv("tt_27", GAP) == pytest.approx(worst["tt_27"] + 50)


def test_a_gap_table_short_of_samples_fails(tmp_path):
    path = tmp_path / "gap.md"
    path.write_text(GAP.read_text().replace("| tt_27 | layout | 50 of 50 |", "| tt_27 | layout | 49 of 50 |"))
    with pytest.raises(arrayleakage.ArrayLeakageError, match="49 of 50"):
        arrayleakage.gap_supplies(path)


def test_a_gap_table_without_its_run_or_a_number_fails(tmp_path):
    path = tmp_path / "gap.md"
    path.write_text(GAP.read_text().replace("Do not edit", "Kept"))
    with pytest.raises(arrayleakage.ArrayLeakageError, match="does not name the run"):
        arrayleakage.gap_supplies(path)
    text = GAP.read_text()
    path.write_text(text.replace("| 323.58 |", "| 323.5x |", 1))
    with pytest.raises(arrayleakage.ArrayLeakageError, match="not a number"):
        arrayleakage.gap_supplies(path)


def test_a_corner_missing_from_the_gap_table_fails(tmp_path):
    path = tmp_path / "gap.md"
    path.write_text("\n".join(line for line in GAP.read_text().splitlines() if not line.startswith("| fs_125 ")))
    with pytest.raises(arrayleakage.ArrayLeakageError, match="no row for corner fs_125"):
        arrayleakage.standby_supply_mv("fs_125", path)


def test_the_standby_power_table_gives_each_set_and_the_lone_cell():
    found = arrayleakage.set_supplies()
    assert found["tt_27"] == {"set_mv": 463.11, "full_pa": 43.71, "set_pa": 5.397}


# THE POST
def test_a_held_array_gives_its_currents(tmp_path):
    _currents(tmp_path)
    _cells(tmp_path)
    found = arrayleakage.figures(tmp_path, 400.0)
    assert found["standby_na"] == pytest.approx(1.2)
    assert found["cell_pa"] == pytest.approx(1200 / 256)
    assert found["power_nw"] == pytest.approx(0.4 * 1.21)


def test_a_missing_or_garbled_current_fails(tmp_path):
    _cells(tmp_path)
    with pytest.raises(arrayleakage.ArrayLeakageError, match="missing"):
        arrayleakage.figures(tmp_path, 400.0)
    for text, match in (("supply_a 1.2e-09\n", "no bitline_a"), ("supply_a 1,2e-09\nbitline_a 1e-11\n", "not a number"),
                        ("supply_a = 1.2e-09\nbitline_a 1e-11\n", "not 'supply_a X'")):
        _currents(tmp_path, text)
        with pytest.raises(arrayleakage.ArrayLeakageError, match=match):
            arrayleakage.figures(tmp_path, 400.0)


def test_a_cell_that_lost_its_state_fails_the_run(tmp_path):
    _currents(tmp_path)
    _cells(tmp_path, flipped=((9, 4),))
    assert arrayleakage.lost_cells(tmp_path / arrayleakage.CELLS_FILE, 400.0) == ["xr9c4"]
    with pytest.raises(arrayleakage.ArrayLeakageError, match="1 cells lost"):
        arrayleakage.figures(tmp_path, 400.0)


def test_a_cell_missing_from_the_read_fails(tmp_path):
    _currents(tmp_path)
    _cells(tmp_path, drop=(0, 0))
    with pytest.raises(arrayleakage.ArrayLeakageError, match="1 cells not read"):
        arrayleakage.figures(tmp_path, 400.0)


def test_agreement_with_the_lone_cell_either_way_and_a_lone_current_of_zero():
    assert arrayleakage.agreement(101.0, 100.0) == pytest.approx(1.0)
    assert arrayleakage.agreement(100.0, 101.0) == pytest.approx(-0.990099, rel=1e-5)
    with pytest.raises(arrayleakage.ArrayLeakageError, match="not positive"):
        arrayleakage.agreement(1.0, 0.0)


def test_the_report_names_its_run_and_the_highest_current_in_either_order():
    from garvis import spec
    corners = [spec.Corner("tt_27", "tt", 27), spec.Corner("fs_125", "fs", 125)]
    sets = arrayleakage.set_supplies()
    for high, low in (("tt_27", "fs_125"), ("fs_125", "tt_27")):
        found = {}
        for name, current in ((high, 5.0), (low, 2.0)):
            for kind, supply in (("standby", 400.0), ("full", 1800.0), ("set", sets[name]["set_mv"])):
                found[(name, kind)] = {"standby_na": current, "cell_pa": 1000 * current / 256, "supply_mv": supply}
        text = arrayleakage.report(found, corners, "a test run", sets, "python -m garvis.arrayleakage", 12.0, 2)
        assert "{" not in text and "The 6 runs took 12 s with 2 workers" in text
        assert f"The highest standby current is 5 nA at {high}." in text
