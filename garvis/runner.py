"""Renders a bench with the sizer's model header, runs it in its own folder and reads its figures."""

import shutil
from pathlib import Path

from . import benches, design, measure, post, spice

NETLISTS = {
    "schematic": ("cells/garvis_bitcell.spice", "cells/garvis_canary.spice"),
    "extracted": ("build/extracted/garvis_bitcell.spice", "build/extracted/garvis_canary.spice"),
}


SUPPLY_V = 1.8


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


def figures(bench, folder, variables=None):
    """A run's figures by the bench's post script; a run it can't read fails with the log's path."""
    variables = variables or {}
    try:
        if bench == "write":
            return post.write(folder, SUPPLY_V)
        if bench == "drv" and set(variables) & set(benches.DRV_GRID):
            return post.drv(folder, grid_mv=benches.drv_grid_mv(**variables))
        return post.POSTS[bench](folder)
    except measure.MeasureError as error:
        raise RunError(f"{bench}: {error}, see {Path(folder) / 'run.log'}") from None


def simulate(bench, folder, process, temp, seed=None, netlist="schematic", sizing=None, options=spice.OPTIONS,
             root=".", timeout=7200, **variables):
    """Figures of a sign-off bench, read by its own post script; the folder keeps the run's conditions.

    variables override the bench's settings, such as a narrower DRV grid.
    """
    text = deck(bench, process, temp, seed, netlist, sizing, options, root, **variables)
    folder = fresh(folder)
    (folder / "conditions.toml").write_text(conditions(bench, process, temp, seed, netlist, variables))
    spice.run(text, folder, timeout=timeout)
    return figures(bench, folder, variables)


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


# a first pass on every third point of the grid's coarse part and every fifth of its fine part, with a fifth
# of the sweep points: it only has to bracket the crossing, which the fine passes then run as sign-off does
COARSE_DRV = {"drv_coarse_step_mv": 60, "drv_step_mv": 50, "drv_points": 20}
FINE_PASSES = 4


def bracketed_drv(folder, process, temp, seed=None, netlist="schematic", sizing=None, root=".", timeout=7200,
                  **variables):
    """Bench drv's figure from a coarse run of its deck and fine runs of the sign-off grid around the crossing.

    The fine runs cover every grid point from the one above the first crossing's upper point down to its lower
    point, so the interpolation sees the same points as a run of the whole grid. A coarse point that a fine
    run contradicts moves the bracket, and the passes go on until it holds, at most FINE_PASSES of them.
    """
    folder = fresh(folder)
    grid = benches.drv_grid_mv()
    coarse = _drv_pass(folder / "coarse", COARSE_DRV, process, temp, seed, netlist, sizing, root, timeout, variables)
    exact = {}
    for count in range(FINE_PASSES + 1):
        found = {**coarse, **exact}
        pairs = sorted(found.items(), reverse=True)
        try:
            measure.drv(list(found), list(found.values()), flat=post.FLAT_MV)
        except measure.MeasureError as error:
            raise RunError(f"drv: {error}, see {folder / 'coarse' / 'run.log'}") from None
        lower = next(index for index, (_, margin) in enumerate(pairs) if margin <= 0)
        upper_mv, lower_mv = pairs[lower - 1][0], pairs[lower][0]
        top_mv = grid[max(0, grid.index(upper_mv) - 1)]
        needed = [supply for supply in grid if lower_mv <= supply <= top_mv]
        if all(supply in exact for supply in needed):
            return {"drv_mv": measure.drv(list(found), list(found.values()), flat=post.FLAT_MV)}
        if count == FINE_PASSES:
            break
        fine = {"drv_top_mv": int(top_mv), "drv_bottom_mv": int(lower_mv)}
        exact.update(_drv_pass(folder / f"fine{count + 1}", fine, process, temp, seed, netlist, sizing, root, timeout,
                               variables))
    raise RunError(f"drv: the crossing moved in each of {FINE_PASSES} fine passes, see {folder}")


def _drv_pass(folder, grid, process, temp, seed, netlist, sizing, root, timeout, variables):
    """Signed SNM in mV by supply in mV, from one run of the drv deck on the given grid."""
    text = deck("drv", process, temp, seed, netlist, sizing, root=root, **variables, **grid)
    folder.mkdir(parents=True)
    (folder / "conditions.toml").write_text(conditions("drv", process, temp, seed, netlist, {**variables, **grid}))
    spice.run(text, folder, timeout=timeout)
    try:
        supplies, margins = post.drv_margins(folder, benches.drv_grid_mv(**grid))
    except measure.MeasureError as error:
        raise RunError(f"drv: {error}, see {folder / 'run.log'}") from None
    return dict(zip(supplies, margins))
