import re
import shutil
import subprocess
from pathlib import Path

import pytest

from garvis import benches, design, post

FORWARD = "0 1.8\n0.3 1.8\n1.2 0\n1.8 0\n"
REVERSE = "0 1.8\n0.45 1.8\n1.35 0\n1.8 0\n"
LATCH = Path(__file__).parent / "cases" / "latch.spice"
SIZING = design.load(Path(__file__).resolve().parents[1] / "design" / "sizing.toml")


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return tmp_path


# rendered decks

@pytest.mark.parametrize("name", benches.BENCHES)
def test_deck_shape(name):
    lines = benches.render(name, SIZING).splitlines()
    cards = [line.strip().lower() for line in lines]

    assert lines[0].startswith(f"* garvis {name}:")
    assert not any(card.startswith((".lib", ".inc")) for card in cards)
    assert any(re.fullmatch(r"x\S*( \S+){7} garvis_bitcell|x\S*( \S+){8} garvis_canary", card)
               for card in cards)


@pytest.mark.parametrize("name", benches.BENCHES)
def test_header_follows_the_title(name):
    lines = benches.render(name, SIZING, header="* corner models").splitlines()

    assert lines[0].startswith(f"* garvis {name}:")
    assert "* corner models" in lines[1:]


def test_write_bisection_count():
    counts = re.findall(r"while count < (\d+)", benches.render("write", SIZING))

    assert counts == [str(benches.SETTINGS["steps"])]


# post scripts

def test_write_post_prints_the_trip(signoff, capsys):
    (signoff / "write_search.txt").write_text("1800 1\n0 0\n700.2 1\n699.8 0\n")

    assert post.main(["write"]) == 0
    assert capsys.readouterr().out == "trip_mv = 700.00\n"


def test_write_post_without_records(signoff, capsys):
    assert post.main(["write"]) == 1
    assert capsys.readouterr().out == ""


def test_write_post_without_supply(signoff, capsys, monkeypatch):
    (signoff / "write_search.txt").write_text("1800 1\n0 0\n")
    monkeypatch.delenv("SIGNOFF_VDD")

    assert post.main(["write"]) == 1
    assert capsys.readouterr().out == ""


def test_hold_post_prints_the_snm(signoff, capsys):
    (signoff / "hold_q.txt").write_text(FORWARD)
    (signoff / "hold_qb.txt").write_text(REVERSE)

    assert post.main(["hold"]) == 0
    assert capsys.readouterr().out == "snm_mv = 350.00\n"


@pytest.mark.parametrize("argv", [["nobench"], [], ["hold", "read"]])
def test_unknown_bench(signoff, capsys, argv):
    assert post.main(argv) == 2
    assert capsys.readouterr().out == ""


# behavioural latch in ngspice

def run_bench(name, folder):
    header = ".param vdd=1.8\n" + LATCH.read_text()
    (folder / f"{name}.sp").write_text(benches.render(name, SIZING, header))
    subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, timeout=30, check=True)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_write_search_on_a_latch(signoff, capsys):
    run_bench("write", signoff)
    lines = (signoff / "write_search.txt").read_text().splitlines()

    assert len(lines) == 2 + benches.SETTINGS["steps"]
    assert lines[:2] == ["1800 1", "0 0"]
    assert post.main(["write"]) == 0

    # The 5k access pulls Q to VDD/2 against the 20k pull-up at this bitline; QB rising
    # weakens that pull-up, so the cell flips a little above it.
    divider_mv = 1000 * (0.9 * (20 + 5) - 1.8 * 5) / 20
    trip_mv = float(capsys.readouterr().out.removeprefix("trip_mv = "))
    assert trip_mv == pytest.approx(divider_mv, abs=25)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_hold_butterfly_on_a_latch(signoff, capsys):
    run_bench("hold", signoff)

    assert post.main(["hold"]) == 0
    snm_mv = float(capsys.readouterr().out.removeprefix("snm_mv = "))
    assert 0 < snm_mv < 900


def drv_grid(folder, skip=()):
    settings = benches.SETTINGS
    for supply in range(settings["drv_bottom_mv"], settings["drv_top_mv"] + 1, settings["drv_step_mv"]):
        if supply in skip:
            continue
        for side in ("q", "qb"):
            (folder / f"drv_{supply}_{side}.txt").write_text("")


def snm_rising_from_195_mv(forward, reverse):
    supply = float(forward.name.split("_")[1])
    return (supply - 195.0) / 1000


def test_drv_post_prints_the_zero(signoff, capsys, monkeypatch):
    drv_grid(signoff)
    monkeypatch.setattr(post.measure, "snm_from_files", snm_rising_from_195_mv)

    assert post.main(["drv"]) == 0
    assert capsys.readouterr().out == "drv_mv = 195.00\n"


def test_drv_post_with_a_missing_supply(signoff, capsys, monkeypatch):
    drv_grid(signoff, skip=(300,))
    monkeypatch.setattr(post.measure, "snm_from_files", snm_rising_from_195_mv)

    assert post.main(["drv"]) == 1
    assert capsys.readouterr().out == ""


def search_lines(top, bottom, steps, threshold):
    """Records of the decks' bisection for a cell lost under threshold mV (None: held throughout)."""
    held_end, lost_end = top, bottom
    lines = [f"{top} 1", f"{bottom} {0 if threshold is not None else 1}"]
    if threshold is not None:
        for _ in range(steps):
            middle = (held_end + lost_end) / 2
            held = middle >= threshold
            lines.append(f"{middle:.6g} {int(held)}")
            held_end, lost_end = (middle, lost_end) if held else (held_end, middle)
    return "\n".join(lines) + "\n"


def gap_records(folder, bitcell, canaries):
    """Records of a gap run whose cells are lost just under the given supplies (None: held throughout)."""
    settings = benches.SETTINGS
    cells = {f"bit_{state}": ("bitcell", value) for state, value in zip((1, 0), bitcell)}
    cells.update((cell["name"], ("canary", value)) for cell, value in zip(benches.CANARIES, canaries))
    for name, (kind, threshold) in cells.items():
        lines = search_lines(settings[f"gap_{kind}_top_mv"], settings[f"gap_{kind}_bottom_mv"],
                             settings["gap_steps"], threshold)
        (folder / f"gap_{name}.txt").write_text(lines)


def test_gap_post_votes_the_set(signoff, capsys):
    # replicas (c0, c1): (600, 540), (None, 560), (500, 520), so the second highest replica is 560
    gap_records(signoff, (300.0, None), (600.0, 540.0, None, 560.0, 500.0, 520.0))

    assert post.main(["gap"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["bitcell_drv_mv"]) == pytest.approx(300.0, abs=2.0)
    assert float(figures["canary_drv_mv"]) == pytest.approx(560.0, abs=2.0)
    assert float(figures["drv_gap_mv"]) == pytest.approx(260.0, abs=3.0)


def test_gap_post_with_a_missing_cell(signoff, capsys):
    gap_records(signoff, (300.0, None), (600.0, 540.0, None, 560.0, 500.0, 520.0))
    (signoff / "gap_c1r2.txt").unlink()

    assert post.main(["gap"]) == 1
    assert capsys.readouterr().out == ""


def test_gap_post_when_the_set_never_fails(signoff, capsys):
    gap_records(signoff, (300.0, None), (600.0, None, None, None, None, None))

    assert post.main(["gap"]) == 1
    assert capsys.readouterr().out == ""


def canary_records(folder, thresholds):
    settings = benches.SETTINGS
    for index, (zero, one) in enumerate(thresholds):
        for state, threshold in ((0, zero), (1, one)):
            lines = search_lines(settings["canary_top_mv"], settings["canary_bottom_mv"],
                                 settings["canary_steps"], threshold)
            (folder / f"canary_{index}_{state}.txt").write_text(lines)


def test_canary_post_takes_each_sets_weaker_cell_and_the_smallest_step(signoff, capsys):
    # sets at 500, 560, 600, 650, 700, 750, 800, 850 mV; the '1' cell is the weaker in set 2
    thresholds = [(500, 450), (560, 500), (550, 600), (650, 600), (700, 650), (750, 700), (800, 700), (850, 800)]
    canary_records(signoff, thresholds)

    assert post.main(["canary"]) == 0
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert figures["drv_2_mv"] == pytest.approx(600.0, abs=4.0)
    assert figures["min_step_mv"] == pytest.approx(40.0, abs=4.0)


def test_canary_post_with_a_missing_set(signoff, capsys):
    canary_records(signoff, [(500 + 50 * index, 450) for index in range(8)])
    (signoff / "canary_7_1.txt").unlink()

    assert post.main(["canary"]) == 1
    assert capsys.readouterr().out == ""
