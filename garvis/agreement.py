"""Agreement of the retention figures: each bench against a second method at the hardest corners."""

import csv
import hashlib
import json
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, astuple, fields
from pathlib import Path

from . import benches, design, measure, post, runner

# the kit's sf corner is the fast NMOS one (its nfet vth0 27 mV lower, its pfet's 37 mV higher in
# magnitude), and fs_125 is where a held-state rule once read a canary 200 mV wrong
CORNERS = (("tt", 27), ("ss", -40), ("sf", 125), ("fs", 125))
SEEDS = (None, 2, 8)
BITCELL_MV = 2.0
CANARY_MV = 3.0


class AgreementError(RuntimeError):
    pass


@dataclass(frozen=True)
class Comparison:
    kind: str           # bitcell, canary_netlists, gap_netlists or canary_second
    corner: str
    seed: int           # 0 for no mismatch
    item: str
    first: str
    first_mv: float
    second: str
    second_mv: float     # nan where the second method found no boundary
    limit_mv: float
    note: str = ""

    @property
    def difference_mv(self):
        return self.second_mv - self.first_mv

    @property
    def agrees(self):
        return not math.isnan(self.second_mv) and abs(self.difference_mv) <= self.limit_mv


def corner_name(process, temp):
    return f"{process}_{'m' if temp < 0 else ''}{abs(temp)}"


def bitcell(corner, seed, gap, retention, drv):
    """Bitcell DRV from bench gap, bench retention and the SNM zero of bench drv, and each state's."""
    rows = [("drv", "gap", gap["bitcell_drv_mv"], "retention", retention["drv_mv"]),
            ("drv", "gap", gap["bitcell_drv_mv"], "snm zero", drv["drv_mv"]),
            ("drv", "retention", retention["drv_mv"], "snm zero", drv["drv_mv"])]
    for state in (1, 0):
        found = (gap.get(f"bitcell_state{state}_mv"), retention.get(f"state{state}_mv"))
        if (found[0] is None) != (found[1] is None):
            raise AgreementError(f"{corner} seed {seed}: state {state} has a figure in one bench only: {found}")
        if found[0] is not None:
            rows.append((f"state {state}", "gap", found[0], "retention", found[1]))
    return [Comparison("bitcell", corner, seed or 0, *row, BITCELL_MV) for row in rows]


def canary_netlists(corner, schematic, extracted):
    return [Comparison("canary_netlists", corner, 0, f"set {index}", "schematic", schematic[f"drv_{index}_mv"],
                       "extracted", extracted[f"drv_{index}_mv"], CANARY_MV)
            for index in range(design.CANARY_SETS)]


def gap_netlists(corner, seed, schematic, extracted):
    """Bench gap's bitcell and lowest set on the two netlists, with mismatch: one seed draws one cell on both."""
    return [Comparison("gap_netlists", corner, seed or 0, item, "schematic", schematic[figure], "extracted",
                       extracted[figure], limit)
            for item, figure, limit in (("bitcell", "bitcell_drv_mv", BITCELL_MV),
                                        ("lowest set", "canary_drv_mv", CANARY_MV))]


def set_cells(figures, index):
    """The two cells of canary set index in bench canary, as (name, state, mV); a cell held to the
    bottom of its bracket has no figure and is left out."""
    return [(f"k{index}", state, figures[f"cell_{index}_{state}_mv"]) for state in (0, 1)
            if f"cell_{index}_{state}_mv" in figures]


def deciding_replica(figures):
    """The cells of the bench gap replica whose DRV is the set's by the 2-of-3 vote, as (name, state, mV)."""
    replicas = []
    for replica in range(1, benches.SETTINGS["replicas"] + 1):
        cells = [(f"c{state}r{replica}", state, figures[f"c{state}r{replica}_mv"]) for state in (0, 1)
                 if f"c{state}r{replica}_mv" in figures]
        if cells:
            replicas.append(cells)
    replicas.sort(key=lambda cells: max(cell[2] for cell in cells), reverse=True)
    if len(replicas) < 2 or max(cell[2] for cell in replicas[1]) != figures.get("canary_drv_mv"):
        raise AgreementError(f"no replica of bench gap gives its set DRV {figures.get('canary_drv_mv')}")
    return replicas[1]


def replica_figure(confirmed, bracket):
    """Second-method DRV of a replica: the higher of its cells' boundaries. A cell held through its
    bracket lies under it; if both do, the replica's boundary is under the bracket too, a miss."""
    found = [value for value in confirmed if value is not None]
    if not found:
        return float("nan"), f"held down to {bracket[1]:.2f} mV"
    return max(found), ""


# RUNS

def _cached(folder, deck, compute):
    """Figures of a finished run are kept in its folder with a digest of its deck, so that a restarted
    matrix skips the run while its deck is unchanged, and reruns it after any change of a template,
    a setting, the sizing or a bracket."""
    path = Path(folder) / "figures.json"
    digest = hashlib.sha256(deck.encode()).hexdigest()
    if path.is_file():
        try:
            kept = json.loads(path.read_text())
            keep = kept["deck"] == digest
        except (ValueError, KeyError, TypeError) as error:
            raise AgreementError(f"{path}: unreadable kept figures ({error}); delete the file to rerun") from error
        if keep:
            return kept["figures"]
    figures = compute()
    path.write_text(json.dumps({"deck": digest, "figures": figures}))
    return figures


def _with_netlists(deck, netlist, root):
    """The deck and the text of the cell netlists that it includes, for the digest of a run."""
    return deck + "".join(path.read_text() for path in runner.netlist_paths(netlist, root))


def _bench(arguments):
    bench, folder, process, temp, seed, netlist, root = arguments
    deck = _with_netlists(runner.deck(bench, process, temp, seed, netlist, root=root), netlist, root)
    return _cached(folder, deck, lambda: runner.simulate(bench, folder, process, temp, seed, netlist, root=root))


def _confirm(arguments):
    folder, process, temp, cell, state, top, bottom, seed, netlist, layout, vctrl, root = arguments
    variables = runner.confirm_variables(cell, state, top, bottom, layout, vctrl)
    deck = _with_netlists(runner.deck("confirm", process, temp, seed, netlist, root=root, **variables), netlist, root)

    def compute():
        try:
            return {"mv": runner.confirm(folder, process, temp, cell, state, top, bottom, seed, netlist, layout,
                                         vctrl, root=root)}
        except measure.MeasureError as error:
            return {"mv": None, "error": str(error)}

    return _cached(folder, deck, compute)


def _bracket(figure_mv, prefix, steps):
    step_mv = post.resolution_mv(prefix, steps)
    return figure_mv + 2 * step_mv, figure_mv - 2 * step_mv


def run(out_folder, corners=CORNERS, seeds=SEEDS, workers=2, root=".", progress=print):
    """Every comparison of the matrix; each run in its own folder under out_folder."""
    out_folder = Path(out_folder)
    sizing = design.load(Path(root, "design/sizing.toml"))
    runner.netlist_paths("extracted", root)
    jobs = {}
    for process, temp in corners:
        corner = corner_name(process, temp)
        for seed in seeds:
            for bench in ("gap", "retention", "drv"):
                jobs[(bench, corner, seed, "schematic")] = (bench, process, temp, seed, "schematic")
            jobs[("gap", corner, seed, "extracted")] = ("gap", process, temp, seed, "extracted")
        for netlist in ("schematic", "extracted"):
            jobs[("canary", corner, None, netlist)] = ("canary", process, temp, None, netlist)

    figures = {}
    with ProcessPoolExecutor(workers) as pool:
        futures = {}
        for key, (bench, process, temp, seed, netlist) in jobs.items():
            folder = out_folder / "_".join(str(part) for part in key)
            folder.mkdir(parents=True, exist_ok=True)
            futures[key] = pool.submit(_bench, (bench, folder, process, temp, seed, netlist, root))
        for count, (key, future) in enumerate(futures.items(), 1):
            figures[key] = future.result()
            progress(f"[{count}/{len(futures)}] {' '.join(str(part) for part in key)}")

        # second method: both cells of each canary bench set, and of the replica that sets each gap figure
        replicas = {}
        for process, temp in corners:
            corner = corner_name(process, temp)
            canary = figures[("canary", corner, None, "extracted")]
            for index in range(design.CANARY_SETS):
                cells = set_cells(canary, index)
                bracket = _bracket(max(cell[2] for cell in cells), "canary", "canary_steps")
                replicas[(corner, 0, f"set {index}")] = (canary[f"drv_{index}_mv"], bracket, [
                    (out_folder / f"confirm_{corner}_set{index}_{state}", process, temp, name, state, *bracket,
                     None, "extracted", "single", f"{sizing.vctrl_mv[index] / 1000:g}", root)
                    for name, state, _ in cells])
            for seed in seeds:
                gap = figures[("gap", corner, seed, "extracted")]
                cells = deciding_replica(gap)
                bracket = _bracket(gap["canary_drv_mv"], "gap_canary", "gap_steps")
                replicas[(corner, seed or 0, "gap set")] = (gap["canary_drv_mv"], bracket, [
                    (out_folder / f"confirm_{corner}_{seed}_{name}", process, temp, name, state, *bracket,
                     seed, "extracted", "gap", None, root)
                    for name, state, _ in cells])
        futures = {key: [pool.submit(_confirm, arguments) for arguments in confirms]
                   for key, (_, _, confirms) in replicas.items()}
        confirmed = {}
        for count, (key, cell_futures) in enumerate(futures.items(), 1):
            confirmed[key] = [future.result() for future in cell_futures]
            progress(f"[{count}/{len(futures)}] confirm {key[0]} seed {key[1]} {key[2]}")

    comparisons = []
    for process, temp in corners:
        corner = corner_name(process, temp)
        for seed in seeds:
            comparisons += bitcell(corner, seed, *(figures[(bench, corner, seed, "schematic")]
                                                   for bench in ("gap", "retention", "drv")))
        comparisons += canary_netlists(corner, figures[("canary", corner, None, "schematic")],
                                       figures[("canary", corner, None, "extracted")])
        for seed in seeds:
            comparisons += gap_netlists(corner, seed, figures[("gap", corner, seed, "schematic")],
                                        figures[("gap", corner, seed, "extracted")])
    for key, (figure, bracket, _) in replicas.items():
        corner, seed, item = key
        errors = [result["error"] for result in confirmed[key] if "error" in result]
        value, note = replica_figure([result["mv"] for result in confirmed[key]], bracket)
        if errors:
            value, note = float("nan"), "; ".join(errors)
        first = "bench canary" if item.startswith("set") else "bench gap"
        comparisons.append(Comparison("canary_second", corner, seed, item, first, figure, "alone, long settle",
                                      value, CANARY_MV, note))
    return comparisons


# REPORT

def write_csv(comparisons, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([field.name for field in fields(Comparison)] + ["difference_mv", "agrees"])
        for comparison in comparisons:
            writer.writerow([*astuple(comparison), f"{comparison.difference_mv:.2f}", int(comparison.agrees)])


def markdown(comparisons, commit, command):
    misses = [comparison for comparison in comparisons if not comparison.agrees]
    lines = ["# Agreement of the retention figures", "",
             f"Generated by `{command}` at commit {commit}. Do not edit.", "",
             f"{len(comparisons)} comparisons, {len(misses)} outside their limit. The bitcell's DRV from bench "
             f"`gap`, bench `retention` and the SNM zero of bench `drv` must agree within {BITCELL_MV:g} mV on "
             f"the schematic. Each canary set's DRV must agree within {CANARY_MV:g} mV between the schematic and "
             "the extracted cells, and between its bench and the second method, which searches both cells of "
             "the deciding replica alone, in a bracket of two bench steps either side of the figure, with ten "
             "times the settle and reltol at 1e-4, on the extracted cells, and takes the higher. Seed 0 is the "
             "run without mismatch. A seed draws each device's mismatch in netlist order, and the schematic lists "
             "the devices as Magic extracts them, so one seed is one cell on both netlists: bench gap's bitcell "
             f"and lowest set are compared between the netlists at every seed, within {BITCELL_MV:g} and "
             f"{CANARY_MV:g} mV. The canary bench runs without mismatch.", "",
             "| Comparison | Corner | Seed | Item | First | mV | Second | mV | Difference (mV) | |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for comparison in comparisons:
        verdict = "agrees" if comparison.agrees else f"**miss** {comparison.note}".strip()
        lines.append(f"| {comparison.kind} | {comparison.corner} | {comparison.seed} | {comparison.item} | "
                     f"{comparison.first} | {comparison.first_mv:.2f} | {comparison.second} | "
                     f"{comparison.second_mv:.2f} | {comparison.difference_mv:+.2f} | {verdict} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    import argparse
    from .report import commit_of
    parser = argparse.ArgumentParser(prog="python -m garvis.agreement")
    parser.add_argument("--out", default="build/agreement")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--report", default="runs/agreement.md")
    arguments = parser.parse_args(argv)
    commit = commit_of()
    comparisons = run(arguments.out, workers=arguments.workers)
    write_csv(comparisons, Path(arguments.report).with_suffix(".csv"))
    Path(arguments.report).write_text(markdown(comparisons, commit, "make agreement"))
    misses = [comparison for comparison in comparisons if not comparison.agrees]
    for comparison in misses:
        print(f"miss: {comparison}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
