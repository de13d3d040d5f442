from pathlib import Path

import pytest

from garvis import design, netlist

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).parent / "cases" / "sizing.toml"
KINDS = {"XPU": "pu", "XPD": "pd", "XAX": "ax"}


def cards(text):
    return [line.split() for line in text.splitlines() if line and not line.startswith("*")]


def devices(text):
    rows = {}
    for fields in cards(text):
        if fields[0].startswith("X"):
            name, drain, gate, source, body, model, width, length = fields
            rows[name] = {"body": body, "model": model, "w": width, "l": length}
    return rows


@pytest.fixture
def sizing():
    return design.load(CASE)


def test_bitcell_ports(sizing):
    first, *_, last = cards(netlist.bitcell(sizing))

    assert first == [".subckt", "garvis_bitcell", "BL", "BLB", "WL", "VDD", "VSS", "VPB", "VNB"]
    assert last == [".ends", "garvis_bitcell"]


def test_bitcell_bodies(sizing):
    rows = devices(netlist.bitcell(sizing))

    assert len(rows) == 6
    for name, row in rows.items():
        expected = {"sky130_fd_pr__pfet_01v8": "VPB", "sky130_fd_pr__nfet_01v8": "VNB"}[row["model"]]
        assert row["body"] == expected, name


def test_bitcell_sizes_from_the_sizing_file(sizing):
    rows = devices(netlist.bitcell(sizing))

    for name, row in rows.items():
        kind = KINDS[name[:3]]
        assert row["model"] == design.MODELS[kind], name
        assert float(row["w"].removeprefix("W=")) == sizing.device(kind).w, name
        assert float(row["l"].removeprefix("L=")) == sizing.device(kind).l, name


def test_committed_bitcell_is_current(monkeypatch):
    monkeypatch.chdir(ROOT)

    expected = netlist.bitcell(design.load("design/sizing.toml"))

    assert (ROOT / "cells" / "garvis_bitcell.spice").read_text() == expected
