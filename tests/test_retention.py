import os

import pytest

from garvis import benches, post, spice

NETLIST = os.path.abspath("cells/garvis_bitcell.spice")


def figures(bench, folder, monkeypatch, capsys, process, temp, seed):
    deck = benches.render(bench, header=spice.header(process, temp, seed=seed) + f"\n.include {NETLIST}")
    spice.run(deck, folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    capsys.readouterr()
    assert post.main([bench]) == 0
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


@pytest.mark.parametrize("process, temp, seed", [
    ("tt", 27, None), ("ss", -40, None),
    ("tt", 27, 1), ("tt", 27, 2), ("tt", 27, 3),
])
def test_held_state_agrees_with_the_snm_zero(tmp_path, monkeypatch, capsys, process, temp, seed):
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set, so the kit's models can't be loaded")
    held = figures("retention", tmp_path / "retention", monkeypatch, capsys, process, temp, seed)
    butterfly = figures("drv", tmp_path / "drv", monkeypatch, capsys, process, temp, seed)

    assert abs(held["drv_mv"] - butterfly["drv_mv"]) <= 3.0, (held, butterfly)
