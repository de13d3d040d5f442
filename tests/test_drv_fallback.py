from pathlib import Path

from garvis import benches, design, runner, spice

ROOT = Path(__file__).resolve().parents[1]
SIZING = design.load(ROOT / "design" / "sizing.toml")
FALLBACKS = ("gmin stepping", "source stepping", "Transient op")


def cards(deck):
    """Element cards of a deck's netlist, split into words; the control block is left out."""
    netlist = deck.lower().split("\n.control\n")[0]
    return [line.split() for line in netlist.splitlines()[1:] if line.strip() and not line.startswith(("*", "."))]


def test_drv_voltage_sources_drive_only_controls():
    deck = cards(benches.render("drv", SIZING))
    sources = [card for card in deck if card[0].startswith("v")]
    controls = {node for card in deck if card[0].startswith("g") for node in card[3:5]}
    driven = {node for card in deck if not card[0].startswith(("v", "g")) for node in card[1:-1]}
    driven |= {node for card in deck if card[0].startswith("g") for node in card[1:3]}

    assert sources
    for card in sources:
        assert card[1] in controls and card[1] not in driven, card


def test_drv_converges_directly_at_ss_m40_120_mv(tmp_path, kit):
    # the grid cut to the one supply whose forward sweep fell back to a transient operating point
    deck = runner.deck("drv", "ss", -40, sizing=SIZING, root=ROOT, drv_top_mv=120, drv_bottom_mv=120)
    log = spice.run(deck, tmp_path)

    assert sorted(path.name for path in tmp_path.glob("drv_*.txt")) == ["drv_120_q.txt", "drv_120_qb.txt"]
    assert [line for line in log.splitlines() if any(word in line for word in FALLBACKS)] == []
