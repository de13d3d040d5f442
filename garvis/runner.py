"""Renders a bench with the sizer's model header, runs it in its own folder and reads its figures."""

import shutil
from pathlib import Path

from . import benches, design, post, spice

NETLISTS = {
    "schematic": ("cells/garvis_bitcell.spice", "cells/garvis_canary.spice"),
    "extracted": ("build/extracted/garvis_bitcell.spice", "build/extracted/garvis_canary.spice"),
}


class RunError(RuntimeError):
    pass


def netlist_paths(netlist, root="."):
    if netlist not in NETLISTS:
        raise RunError(f"unknown netlist {netlist!r}, expected one of {', '.join(NETLISTS)}")
    paths = [Path(root, name).resolve() for name in NETLISTS[netlist]]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise RunError(f"{', '.join(missing)} missing; 'make extracted' writes the extracted netlists")
    return paths


def conditions(bench, process, temp, seed, netlist, variables):
    lines = [f'bench = "{bench}"', f'process = "{process}"', f"temp = {temp}",
             f"seed = {seed if seed is not None else 0}  # 0: no mismatch", f'netlist = "{netlist}"']
    lines += [f"{key} = {value!r}" for key, value in sorted(variables.items())]
    return "\n".join(lines) + "\n"


def deck(bench, process, temp, seed=None, netlist="schematic", sizing=None, options=spice.OPTIONS,
         root=".", **variables):
    sizing = sizing or design.load(Path(root, "design/sizing.toml"))
    header = spice.header(process, temp, seed=seed, options=options)
    header += "".join(f"\n.include {path}" for path in netlist_paths(netlist, root))
    return benches.render(bench, sizing, header=header, **variables)


def fresh(folder):
    """An empty run folder: the decks append their search records, so a record left by an earlier run
    in the same folder would join the new search."""
    folder = Path(folder)
    here = Path.cwd().resolve()
    if folder.resolve() in (here, *here.parents) or (folder / ".git").exists():
        raise RunError(f"{folder}: a run folder of its own is needed, and this one holds the project")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def simulate(bench, folder, process, temp, seed=None, netlist="schematic", sizing=None, options=spice.OPTIONS,
             root=".", timeout=7200):
    """Figures of a sign-off bench, read by its own post script; the folder keeps the run's conditions."""
    text = deck(bench, process, temp, seed, netlist, sizing, options, root)
    folder = fresh(folder)
    (folder / "conditions.toml").write_text(conditions(bench, process, temp, seed, netlist, {}))
    spice.run(text, folder, timeout=timeout)
    return post.POSTS[bench](folder)


def confirm_variables(cell, state, top_mv, bottom_mv, layout="single", vctrl=None):
    """The variables of bench confirm's deck for one cell and bracket."""
    variables = dict(layout=layout, cell=cell, state=state, top=top_mv, bottom=bottom_mv)
    if vctrl is not None:
        variables["vctrl"] = vctrl
    return variables


def confirm(folder, process, temp, cell, state, top_mv, bottom_mv, seed=None, netlist="schematic", layout="single",
            vctrl=None, sizing=None, root=".", timeout=7200):
    """One cell's boundary by the second method, searched alone with long settles, in mV.

    None where the cell holds its state at both ends, so that its boundary lies under the bracket; a
    cell lost at both ends voids the search.
    """
    folder = Path(folder)
    variables = confirm_variables(cell, state, top_mv, bottom_mv, layout, vctrl)
    text = deck("confirm", process, temp, seed, netlist, sizing, root=root, **variables)
    folder = fresh(folder)
    (folder / "conditions.toml").write_text(conditions("confirm", process, temp, seed, netlist, variables))
    spice.run(text, folder, timeout=timeout)
    resolution_mv = (top_mv - bottom_mv) / 2 ** benches.SETTINGS["confirm_steps"]
    return post.state_search(folder / "confirm.txt", state, resolution_mv)
