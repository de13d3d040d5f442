import os

import pytest

from garvis import benches, post, spice

NETLIST = "cells/garvis_bitcell.spice"


def drv_at(folder, monkeypatch, gmin):
    header = spice.header("ss", -40, seed=7, options=f"gmin={gmin} abstol=1e-20")
    deck = benches.render("drv", header=header + "\n.include " + os.path.abspath(NETLIST))
    spice.run(deck, folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    value = {}
    monkeypatch.setattr("builtins.print", lambda text: value.setdefault("line", text))
    assert post.main(["drv"]) == 0
    name, number = value["line"].split(" = ")
    assert name == "drv_mv"
    return float(number)


def test_drv_at_ss_m40_holds_with_a_lower_gmin(tmp_path, monkeypatch):
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set, so the kit's models can't be loaded")
    default = drv_at(tmp_path / "gmin18", monkeypatch, "1e-18")
    lower = drv_at(tmp_path / "gmin19", monkeypatch, "1e-19")

    print_values = (default, lower)
    assert 100 < default < 500, print_values
    assert abs(default - lower) < 2.0, print_values
