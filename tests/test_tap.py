import os
import re
import shutil
import subprocess

import pytest

from garvis import design, layout

MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/magic/sky130A.magicrc")


def magic(script, folder):
    path = folder / "script.tcl"
    path.write_text(script + "quit -noprompt\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, str(path)],
                   cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, timeout=120, check=True)


def extract(cell_name, folder, flat=False):
    hierarchy = "ext2spice hierarchy off\n" if flat else ""
    magic(f"load {cell_name}\nextract all\next2spice lvs\n{hierarchy}ext2spice\n", folder)
    return (folder / f"{cell_name}.spice").read_text()


def devices(netlist):
    return [line.split() for line in netlist.splitlines() if re.match(r"[XMxm]\S* ", line)]


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    if shutil.which("magic") is None or not os.path.isfile(MAGICRC):
        pytest.fail("magic or the kit's magicrc is missing, so the cells can't be extracted")
    folder = tmp_path_factory.mktemp("cells")
    sizing = design.load("design/sizing.toml")
    drawn = {cell.name: cell for cell in (layout.bitcell(sizing), layout.tap(sizing))}
    for cell in drawn.values():
        magic(cell.tcl(".", ".", ".", layout.SITE), folder)
    return folder, drawn


@pytest.fixture(scope="module")
def tap_netlist(cells):
    folder, _ = cells
    return extract("garvis_tap", folder)


@pytest.fixture(scope="module")
def row_netlist(cells):
    folder, drawn = cells
    tap, bitcell = drawn["garvis_tap"], drawn["garvis_bitcell"]
    places = [("garvis_tap", 0), ("garvis_bitcell", tap.width), ("garvis_tap", tap.width + bitcell.width)]
    width = 2 * tap.width + bitcell.width
    lines = ["load row -force"]
    for name, left in places:
        lines += [f"box {left}um 0um {left}um 0um", f"getcell {name}"]
    lines.append("save row")
    magic("\n".join(lines) + "\n", folder)
    return extract("row", folder, flat=True)


def test_tap_has_its_two_ports(tap_netlist):
    header = re.search(r"^\.subckt garvis_tap (.*)$", tap_netlist, re.M)

    assert header, tap_netlist
    assert header.group(1).split() == ["VDD", "VSS"]


def test_tap_holds_no_device(tap_netlist):
    assert devices(tap_netlist) == []


def test_taps_tie_the_bitcell_bodies(row_netlist):
    found = devices(row_netlist)
    pfets = [fields for fields in found if fields[5] == "sky130_fd_pr__pfet_01v8"]
    nfets = [fields for fields in found if fields[5] == "sky130_fd_pr__nfet_01v8"]
    pu_sources = {net for fields in pfets for net in (fields[1], fields[3]) if "VDD" in net}
    pd_sources = {net for fields in nfets for net in (fields[1], fields[3])
                  if fields[2] != "garvis_bitcell_0/WL"} - {"garvis_bitcell_0/Q", "garvis_bitcell_0/QB"}

    assert (len(pfets), len(nfets)) == (2, 4), row_netlist
    assert len(pu_sources) == 1 and {fields[4] for fields in pfets} == pu_sources, row_netlist
    assert len(pd_sources) == 1 and {fields[4] for fields in nfets} == pd_sources, row_netlist
