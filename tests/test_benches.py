import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from garvis import benches, characterise, design, measure, post, runner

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

LATCH_VDD = 1.8
LATCH_ACCESS = 1 / 5e3      # access conductance with the wordline at VDD, in siemens
LATCH_TOLERANCE_MV = 3


def run_bench(name, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; the latch tests run their decks in it")
    header = f".param vdd={LATCH_VDD:g}\n" + LATCH.read_text()
    (folder / f"{name}.sp").write_text(benches.render(name, SIZING, header))
    subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, timeout=30, check=True)


def latch_legs(gate):
    """Pull-up and pull-down conductances of one half of the latch against its gate node, in siemens."""
    pull_up = 1 / 20e3 / (1 + np.exp(50 * (gate - 0.9)))
    pull_down = 1 / 2e3 / (1 + np.exp(-50 * (gate - 0.9)))
    return pull_up, pull_down


def latch_half(gate, access):
    """Output of one half of the latch for a forced gate, with its bitline at VDD, in volts.

    The node current (VDD - V) * up - V * down + (VDD - V) * access is zero at
    V = VDD * (up + access) / (up + down + access); access is zero with the wordline low.
    """
    pull_up, pull_down = latch_legs(gate)
    return LATCH_VDD * (pull_up + access) / (pull_up + pull_down + access)


def largest_square(access, grid):
    """Side of the largest square in the Q = 0 lobe of the latch's butterfly, in volts.

    The lobe lies between the reverse curve Q = f(QB) and the forward curve QB = f(Q). Each point
    (f(q), q) of the reverse curve above Q = QB is a lower-left corner; the side d that reaches
    the forward curve solves f(f(q) + d) = q + d, found by bisection since f falls. The latch is
    symmetric, so the Q = 1 lobe is the mirror image of this one.
    """
    corner_qb = grid[latch_half(grid, access) < grid]
    corner_q = latch_half(corner_qb, access)
    low, high = np.zeros_like(corner_qb), np.full_like(corner_qb, LATCH_VDD)
    for _ in range(50):
        side = (low + high) / 2
        fits = latch_half(corner_q + side, access) > corner_qb + side
        low, high = np.where(fits, side, low), np.where(fits, high, side)
    return float(low.max())


def latch_snm_mv(access):
    """Signed SNM of the latch from its transfer curve, by measure.snm and by largest_square, in mV."""
    grid = np.linspace(0, LATCH_VDD, 180001)
    curve = latch_half(grid, access)
    signed = measure.snm((grid, curve), (grid, curve))
    return 1000 * signed, 1000 * largest_square(access, grid)


def latch_trip_mv():
    """Bitline level at which the latch's Q = 1 state ceases to exist, with WL and BLB at VDD, in mV.

    QB follows latch_half of Q. Setting the Q node current to zero with BL at b gives
    b = Q - 5k * ((VDD - Q) * up(QB) - Q * down(QB)), one bitline level for each Q. Followed down
    from Q = VDD, the Q = 1 branch ends at the first minimum of b: below it the state is gone.
    """
    q = np.linspace(LATCH_VDD, 0, 1800001)
    pull_up, pull_down = latch_legs(latch_half(q, LATCH_ACCESS))
    bitline = q - ((LATCH_VDD - q) * pull_up - q * pull_down) / LATCH_ACCESS
    rising = np.diff(bitline) > 0
    assert rising.any(), "the latch never loses Q = 1"
    return 1000 * float(bitline[np.argmax(rising)])


def test_write_search_on_a_latch(signoff, capsys):
    run_bench("write", signoff)
    lines = (signoff / "write_search.txt").read_text().splitlines()

    assert len(lines) == 2 + benches.SETTINGS["steps"]
    assert lines[:2] == ["1800 1", "0 0"]
    assert post.main(["write"]) == 0

    trip_mv = float(capsys.readouterr().out.removeprefix("trip_mv = "))
    assert trip_mv == pytest.approx(latch_trip_mv(), abs=LATCH_TOLERANCE_MV)


def test_hold_butterfly_on_a_latch(signoff, capsys):
    hold_mv, hold_square_mv = latch_snm_mv(access=0.0)
    read_mv, read_square_mv = latch_snm_mv(access=LATCH_ACCESS)

    assert hold_square_mv == pytest.approx(hold_mv, abs=0.1)
    assert read_square_mv == pytest.approx(read_mv, abs=0.1)

    # bench figures
    figures = {}
    for name in ("hold", "read"):
        run_bench(name, signoff)
        assert post.main([name]) == 0
        figures[name] = float(capsys.readouterr().out.removeprefix("snm_mv = "))

    # Allow a few mV: the 1 ohm forcing resistor carries the forced node's current, under 1 mA,
    # which moves the forced node by under a millivolt from the swept level.
    assert figures["hold"] == pytest.approx(hold_mv, abs=LATCH_TOLERANCE_MV)
    assert figures["read"] == pytest.approx(read_mv, abs=LATCH_TOLERANCE_MV)
    assert figures["read"] < figures["hold"] - 100


def drv_grid(folder, skip=()):
    for supply in benches.drv_grid_mv():
        if supply in skip:
            continue
        for side in ("q", "qb"):
            (folder / f"drv_{supply}_{side}.txt").write_text("")


def lobes_closing_at_195_and_160_mv(forward, reverse):
    supply = float(forward.name.split("_")[1])
    return (supply - 195.0) / 1000, (supply - 160.0) / 1000


def test_drv_post_prints_the_zero(signoff, capsys, monkeypatch):
    drv_grid(signoff)
    monkeypatch.setattr(post.measure, "lobes_from_files", lobes_closing_at_195_and_160_mv)

    assert post.main(["drv"]) == 0
    assert capsys.readouterr().out == "drv_mv = 195.00\n"


def test_drv_post_with_a_missing_supply(signoff, capsys, monkeypatch):
    drv_grid(signoff, skip=(300,))
    monkeypatch.setattr(post.measure, "lobes_from_files", lobes_closing_at_195_and_160_mv)

    assert post.main(["drv"]) == 1
    assert capsys.readouterr().out == ""


def settled(state, held, supply_mv):
    """Q and QB at the end and at the check of a settled cell, as a deck writes them: a full split or none."""
    high = supply_mv / 1000
    if not held:
        return f"{high / 2:g} {high / 2:g} {high / 2:g} {high / 2:g}"
    q, qb = (high, 0.0) if state == 1 else (0.0, high)
    return f"{q:g} {qb:g} {q:g} {qb:g}"


def search_lines(top, bottom, steps, threshold, state):
    """Records of the decks' bisection for a cell lost under threshold mV (None: held throughout)."""
    held_end, lost_end = top, bottom
    bottom_held = threshold is None
    lines = [f"{top} 1 {settled(state, True, top)}", f"{bottom} {int(bottom_held)} {settled(state, bottom_held, bottom)}"]
    if threshold is not None:
        for _ in range(steps):
            middle = (held_end + lost_end) / 2
            held = middle >= threshold
            lines.append(f"{middle:.6g} {int(held)} {settled(state, held, middle)}")
            held_end, lost_end = (middle, lost_end) if held else (held_end, middle)
    return "\n".join(lines) + "\n"


def gap_records(folder, bitcell, canaries):
    """Records of a gap run whose cells are lost just under the given supplies (None: held throughout)."""
    settings = benches.SETTINGS
    cells = {f"bit_{state}": ("bitcell", state, value) for state, value in zip((1, 0), bitcell)}
    cells.update((cell["name"], ("canary", cell["state"], value)) for cell, value in zip(benches.CANARIES, canaries))
    for name, (kind, state, threshold) in cells.items():
        lines = search_lines(settings[f"gap_{kind}_top_mv"], settings[f"gap_{kind}_bottom_mv"],
                             settings["gap_steps"], threshold, state)
        (folder / f"gap_{name}.txt").write_text(lines)


def test_gap_post_votes_the_set(signoff, capsys):
    # replicas (c0, c1): (600, 540), (30, 560), (500, 520), so the second highest replica is 560; a
    # canary with no fold is lost only near the bottom, where the 20 mV level of the rule sets it
    gap_records(signoff, (300.0, None), (600.0, 540.0, 30.0, 560.0, 500.0, 520.0))

    assert post.main(["gap"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["bitcell_drv_mv"]) == pytest.approx(300.0, abs=2.0)
    assert float(figures["canary_drv_mv"]) == pytest.approx(560.0, abs=2.0)
    assert float(figures["drv_gap_mv"]) == pytest.approx(260.0, abs=3.0)


def test_gap_post_bounds_a_bitcell_held_below_the_bracket(signoff, capsys):
    # ss_m40, sample 904120046 of a sign-off draw: the bitcell held both states at 50 mV
    gap_records(signoff, (None, None), (600.0, 540.0, 30.0, 560.0, 500.0, 520.0))

    assert post.main(["gap"]) == 0
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    bottom = benches.SETTINGS["gap_bitcell_bottom_mv"]
    assert float(figures["bitcell_drv_mv"]) == bottom
    assert float(figures["drv_gap_mv"]) == pytest.approx(float(figures["canary_drv_mv"]) - bottom)
    assert "bitcell_state0_mv" not in figures and "bitcell_state1_mv" not in figures
    assert f"down to {bottom:g} mV" in captured.err


def test_gap_post_with_a_missing_cell(signoff, capsys):
    gap_records(signoff, (300.0, None), (600.0, 540.0, 30.0, 560.0, 500.0, 520.0))
    (signoff / "gap_c1r2.txt").unlink()

    assert post.main(["gap"]) == 1
    assert capsys.readouterr().out == ""


def test_gap_post_refuses_a_canary_held_at_the_bottom(signoff, capsys):
    # the canary searches end at 20 mV, where no cell can be held: its higher node is not above the
    # rule's 20 mV level, so records that read held there contradict the rule and void the run
    assert benches.SETTINGS["gap_canary_bottom_mv"] <= benches.SETTINGS["retention_level_mv"]
    gap_records(signoff, (300.0, None), (600.0, None, None, None, None, None))

    assert post.main(["gap"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "the rule gives lost" in captured.err


def test_gap_set_that_never_fails_voids_the_run():
    with pytest.raises(measure.MeasureError, match="never fails"):
        measure.set_drv([600.0, None, None])


def canary_records(folder, thresholds):
    settings = benches.SETTINGS
    for index, (zero, one) in enumerate(thresholds):
        for state, threshold in ((0, zero), (1, one)):
            lines = search_lines(settings["canary_top_mv"], settings["canary_bottom_mv"],
                                 settings["canary_steps"], threshold, state)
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


def test_gap_bounds_the_bitcell_of_sample_904120046_at_ss_m40(tmp_path, kit):
    # a draw of sign-off's seed 90412 on the cell of commit 1d329c2, whose netlists list their devices as
    # Magic extracts them: the bitcell keeps both states at 50 mV, the bottom of its bracket, and the run
    # had voided the gap rows
    sizing = design.load(Path(__file__).parent / "cases" / "sized_1d329c2.toml")
    root = characterise.cells(sizing, tmp_path / "root")
    figures = runner.simulate("gap", tmp_path / "gap", "ss", -40, 904120046, sizing=sizing, root=root)

    assert figures["bitcell_drv_mv"] == benches.SETTINGS["gap_bitcell_bottom_mv"]
    assert "bitcell_state0_mv" not in figures and "bitcell_state1_mv" not in figures
    assert figures["drv_gap_mv"] == pytest.approx(figures["canary_drv_mv"] - figures["bitcell_drv_mv"])
