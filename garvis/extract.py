"""The order in which Magic extracts each cell's devices, from the layout generator's own drawing."""

import os
import re
import subprocess
from pathlib import Path

from . import layout, netlist
from .design import MODELS

CELLS = ("garvis_bitcell", "garvis_canary")
DEVICE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.M)


class ExtractError(RuntimeError):
    pass


def magic_command():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ExtractError("PDK_ROOT is not set")
    rcfile = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise ExtractError(f"{rcfile}: the kit's Magic start-up file is missing")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile)]


def extract(sizing, folder):
    """Draws the cells of sizing in folder and writes Magic's SPICE extraction of each, as sign-off's LVS view."""
    folder = Path(folder).resolve()
    for name in ("layout", "mag", "gds", "lef", "spice"):
        (folder / name).mkdir(parents=True, exist_ok=True)
    layout.write_all(sizing, folder / "layout", folder / "mag", folder / "gds", folder / "lef")
    lines = []
    for cell in CELLS:
        lines += [f"source {folder / 'layout' / cell}.tcl", f"load {cell}", "extract all", "ext2spice lvs",
                  f"ext2spice -o {folder / 'spice' / cell}.spice"]
    script = folder / "extract.tcl"
    script.write_text("\n".join(lines + ["quit -noprompt"]) + "\n")
    log = folder / "extract.log"
    try:
        with open(log, "w") as output:
            result = subprocess.run(magic_command() + [str(script)], cwd=folder, stdin=subprocess.DEVNULL,
                                    stdout=output, stderr=subprocess.STDOUT, timeout=300)
    except FileNotFoundError:
        raise ExtractError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ExtractError(f"magic ran past 300 s, see {log}") from None
    paths = {cell: folder / "spice" / f"{cell}.spice" for cell in CELLS}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if result.returncode != 0 or missing:
        raise ExtractError(f"magic (exit {result.returncode}) wrote no {', '.join(missing) or 'error-free run'}, "
                           f"see {log}")
    return paths


def order_of(text, rows, where):
    """Names of rows (name, kind, drain, gate, source, body) in the order that an extracted netlist lists their
    devices; each device is known by its model, its gate and its two channel nets."""
    found = []
    for drain, gate, source, _, model in DEVICE.findall(text):
        channel = {drain.upper(), source.upper()}
        matches = [row[0] for row in rows if MODELS[row[1]] == model and row[3] == gate.upper()
                   and {row[2], row[4]} == channel]
        if len(matches) != 1:
            raise ExtractError(f"{where}: the device {model} with gate {gate} between {drain} and {source} matches "
                               f"{len(matches)} schematic devices")
        found.append(matches[0])
    if sorted(found) != sorted(row[0] for row in rows):
        raise ExtractError(f"{where}: extracted devices {found} are not the schematic's "
                           f"{[row[0] for row in rows]}")
    return tuple(found)


def device_orders(sizing, folder):
    """Each cell's device names in Magic's order of extraction, so that a seed draws one cell on both netlists."""
    paths = extract(sizing, folder)
    return {cell: order_of(path.read_text(), netlist.CELL_DEVICES[cell], path) for cell, path in paths.items()}
