from pathlib import Path

import pytest

from garvis import design, extract, layout, netlist, runner

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).parent / "cases" / "sizing.toml"
KINDS = {"XPU": "pu", "XPD": "pd", "XAX": "ax", "XMH": "header"}


def cards(text):
    return [line.split() for line in text.splitlines() if line and not line.startswith("*")]


def devices(text):
    rows = {}
    for fields in cards(text):
        if fields[0].startswith("X"):
            name, drain, gate, source, body, model, *parameters = fields
            rows[name] = {"drain": drain, "gate": gate, "source": source, "body": body, "model": model}
            rows[name].update((key.lower(), float(value)) for key, value in
                              (parameter.split("=") for parameter in parameters))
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
        assert row["w"] == sizing.device(kind).w, name
        assert row["l"] == sizing.device(kind).l, name


def test_canary_core_and_header(sizing):
    first = cards(netlist.canary(sizing))[0]
    rows = devices(netlist.canary(sizing))
    core = {name: row for name, row in rows.items() if name != "XMH"}

    assert first == [".subckt", "garvis_canary", "BL", "BLB", "WL", "VCTRL", "VDD", "VSS", "VPB", "VNB"]
    assert {name: {**row, "source": None} for name, row in core.items() if name.startswith("XPU")} == \
        {name: {**row, "source": None} for name, row in devices(netlist.bitcell(sizing)).items()
         if name.startswith("XPU")}
    assert {core[name]["source"] for name in ("XPU1", "XPU2")} == {"VVDD"}
    assert (rows["XMH"]["drain"], rows["XMH"]["gate"], rows["XMH"]["source"], rows["XMH"]["body"]) == \
        ("VVDD", "VCTRL", "VDD", "VPB")
    assert (rows["XMH"]["w"], rows["XMH"]["l"]) == (0.5, 0.9)


def test_junctions_of_the_bitline_contact():
    sizing = design.load(ROOT / "design" / "sizing.toml")
    rows = devices(netlist.bitcell(sizing))
    x, _, _, _, _ = layout.bitcell_geometry(sizing)
    length = x["ax1"] - x["diff_left"]

    assert rows["XAX1"]["ad"] == pytest.approx(length * sizing.ax.w)
    assert rows["XAX1"]["pd"] == pytest.approx(2 * (length + sizing.ax.w))


def test_shared_junction_is_halved():
    sizing = design.load(ROOT / "design" / "sizing.toml")
    rows = devices(netlist.bitcell(sizing))
    x, _, _, _, _ = layout.bitcell_geometry(sizing)
    length = x["g2"] - x["g1"] - sizing.pd.l

    assert rows["XPD1"]["as"] == pytest.approx(length * sizing.pd.w / 2)
    assert rows["XPD2"]["as"] == rows["XPD1"]["as"]


def test_layout_refuses_unequal_gate_lengths(sizing):
    with pytest.raises(layout.LayoutError, match="pu.l"):
        layout.bitcell(sizing)


def test_committed_netlists_are_current(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)

    written = netlist.write_extracted_order(design.load("design/sizing.toml"), tmp_path / "cells", tmp_path / "order")

    for path in written:
        assert (ROOT / "cells" / path.name).read_text() == path.read_text(), path.name


# one seed, one cell

def extracted_order(cell):
    """Device models and sizes of the extracted cell, in the order that Magic lists them."""
    text = (ROOT / "build" / "extracted" / f"{cell}.spice").read_text()
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            sizes = {key.lower(): value for key, value in (field.split("=") for field in fields[6:])}
            rows.append((fields[5], float(sizes["w"]), float(sizes["l"])))
    return rows


@pytest.mark.parametrize("cell", ["garvis_bitcell", "garvis_canary"])
def test_devices_are_listed_as_magic_extracts_them(cell):
    # the draws follow the device order, so a model or a size out of step means another cell for the seed
    schematic = [(fields[5], float(fields[6][2:]), float(fields[7][2:]))
                 for fields in map(str.split, (ROOT / "cells" / f"{cell}.spice").read_text().splitlines())
                 if fields and fields[0].startswith("X")]

    assert schematic == extracted_order(cell)


def test_one_seed_draws_one_bitcell_on_both_netlists(tmp_path, kit):
    # seed 47 at tt_27 read 288.48 mV on the schematic and 255.43 mV extracted while the orders differed
    found = {name: runner.bracketed_drv(tmp_path / name, "tt", 27, 47, netlist=name, root=ROOT)["drv_mv"]
             for name in ("schematic", "extracted")}

    assert found["schematic"] == pytest.approx(found["extracted"], abs=0.1), found


def test_one_seed_draws_one_canary_set_on_both_netlists(tmp_path, kit):
    found = {name: runner.simulate("gap", tmp_path / name, "tt", 27, 47, netlist=name, root=ROOT)
             for name in ("schematic", "extracted")}

    assert found["schematic"]["canary_drv_mv"] == pytest.approx(found["extracted"]["canary_drv_mv"], abs=0.1), found


EXTRACTED = """X0 BLB WL qb VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.55 l=0.18
X1 q WL BL VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.55 l=0.18
X2 qb q VSS VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X3 qb q VDD VPB sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X4 VSS qb q VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X5 VDD qb q VPB sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
"""


def test_extracted_order_names_each_device_by_its_nets():
    # drain and source may come either way round, as Magic writes them
    assert extract.order_of(EXTRACTED, netlist.BITCELL_DEVICES, "test") == (
        "XAX2", "XAX1", "XPD2", "XPU2", "XPD1", "XPU1")


@pytest.mark.parametrize("text, message", [
    (EXTRACTED.replace("X5 VDD qb q VPB sky130_fd_pr__pfet_01v8", "X5 VDD qb BL VPB sky130_fd_pr__pfet_01v8"),
     "matches 0 schematic devices"),
    ("\n".join(EXTRACTED.splitlines()[:5]), "are not the schematic's"),
    (EXTRACTED + EXTRACTED.splitlines()[0].replace("X0", "X6") + "\n", "are not the schematic's"),
], ids=["garbled", "missing", "repeated"])
def test_an_extraction_that_does_not_match_fails(text, message):
    with pytest.raises(extract.ExtractError, match=message):
        extract.order_of(text, netlist.BITCELL_DEVICES, "test")


def test_an_order_that_does_not_name_the_devices_fails(sizing):
    with pytest.raises(ValueError, match="does not name the devices"):
        netlist.bitcell(sizing, ("XAX2", "XAX1"))
