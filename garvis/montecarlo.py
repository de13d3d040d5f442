"""Fixed-seed Monte Carlo of the bitcell's DRV by the method of bench drv, across the cores and resumable."""

import argparse
import hashlib
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from . import design, drvmodel, runner, spec

SAMPLES = 2000
NETLIST = "extracted"       # the netlist of sign-off's drv bench at the drv_mc row's corner
REFERENCE_STEP_MV = 100
FIELDS = ("corner", "seed", "state0_mv", "state1_mv", "drv_mv", "reference_low_mv", "snm_low_mv",
          "reference_high_mv", "snm_high_mv")
PERCENTS = (50, 90, 99, 99.9)


class MonteCarloError(RuntimeError):
    pass


def references_mv(nominal_drv_mv):
    """The model's two reference supplies: the 10 mV grid point at or above the nominal DRV, and 100 mV up."""
    low = 10 * math.ceil(nominal_drv_mv / 10)
    return low, low + REFERENCE_STEP_MV


def snm_at_mv(folder, corner, seed, supplies_mv, root="."):
    """Signed hold SNM in mV at two supplies, from one run of the drv deck."""
    low, high = supplies_mv
    grid = {"drv_top_mv": high, "drv_fine_top_mv": high, "drv_bottom_mv": low, "drv_step_mv": high - low}
    folder = Path(folder)
    lobes = runner.drv_pass(folder, grid, corner.process, corner.temp, seed, NETLIST, None, root, 7200, {})
    return {supply: min(lobes[float(supply)]) for supply in supplies_mv}


def sample(corner, seed, folder, references, root="."):
    """One sample's row: each state's DRV, the DRV, and the SNM at the reference supplies."""
    folder = Path(folder)
    states = runner.bracketed_states(folder / "states", corner.process, corner.temp, seed, NETLIST, root=root)
    snm = snm_at_mv(folder / "references", corner, seed, references, root)
    low, high = references
    return {"corner": corner.name, "seed": seed, "state0_mv": states["state0_mv"], "state1_mv": states["state1_mv"],
            "drv_mv": states["drv_mv"], "reference_low_mv": low, "snm_low_mv": snm[low], "reference_high_mv": high,
            "snm_high_mv": snm[high], "top_mv": states["top_mv"], "held_at_bottom": states["held_at_bottom"]}


def digest(corner, seed, references, sizing, netlists, root="."):
    """sha256 of what makes a sample: the drv deck at its corner and seed, the cell netlists' text and the
    reference supplies."""
    deck = runner.deck("drv", corner.process, corner.temp, seed, NETLIST, sizing, root=root)
    low, high = references
    text = f"{deck}{netlists}\nreferences {low} {high} mV\n"
    return hashlib.sha256(text.encode()).hexdigest()


def _run(arguments):
    corner, seed, folder, references, root, made_by = arguments
    folder = runner.fresh(folder)
    try:
        row = sample(corner, seed, folder, references, root)
    except (runner.RunError, runner.spice.SpiceError) as error:
        raise MonteCarloError(f"{corner.name} seed {seed}: {error}") from None
    row["digest"] = made_by
    partial = folder / "figures.json.partial"
    partial.write_text(json.dumps(row))
    partial.replace(folder / "figures.json")
    return row


def finished(folder, made_by):
    """A finished sample's row, or None where it has not finished or its digest is not made_by, so that it is
    stale; a garbled record fails."""
    path = Path(folder) / "figures.json"
    if not path.is_file():
        return None
    try:
        row = json.loads(path.read_text())
    except json.JSONDecodeError:
        raise MonteCarloError(f"{path}: not a sample's record; remove its folder to run it again") from None
    if not isinstance(row, dict) or any(key not in row for key in FIELDS):
        raise MonteCarloError(f"{path}: a field is missing; remove its folder to run it again")

    # A record without a digest predates the digests and nothing shows what made it, so it is taken as
    # stale, not garbled, and run again; run_corner counts it with the stale ones.
    return row if row.get("digest") == made_by else None


def run_corner(corner, seeds, folder, references, workers, root=".", progress=print, commit="unknown"):
    """Every seed's row, and the wall time of the runs that made them summed over restarts with the commits they
    ran at; a finished sample of the same deck, netlists and references is read back, a stale one is run again,
    and a failed one stops the run with its seed and log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # digests of the present deck, netlists and references
    sizing = design.load(Path(root, "design/sizing.toml"))
    netlists = "".join(path.read_text() for path in runner.netlist_paths(NETLIST, root))
    made_by = {seed: digest(corner, seed, references, sizing, netlists, root) for seed in seeds}

    # The timing record is started afresh when the deck without mismatch, the netlists or the references
    # change, so that the time and commits of stale samples are not reported with the new ones.
    timing = folder / "timing.json"
    setup = digest(corner, None, references, sizing, netlists, root)
    record = json.loads(timing.read_text()) if timing.is_file() else {}
    if record.get("digest") != setup:
        record = {"digest": setup, "seconds": 0.0, "commits": []}

    rows = {}
    missing = []
    for seed in seeds:
        row = finished(folder / f"seed_{seed}", made_by[seed])
        if row is None:
            missing.append(seed)
        else:
            rows[seed] = row
    stale = sum(1 for seed in missing if (folder / f"seed_{seed}" / "figures.json").is_file())
    progress(f"{corner.name}: {len(rows)} of {len(seeds)} samples already finished, {stale} stale ones to run again")
    started = time.monotonic()
    arguments = {seed: (corner, seed, folder / f"seed_{seed}", references, root, made_by[seed]) for seed in missing}
    rows.update(runner.parallel(_run, arguments, workers, MonteCarloError, progress, corner.name, reports=20))
    if missing:
        record["seconds"] += time.monotonic() - started
        record["commits"] = list(dict.fromkeys(record.get("commits", []) + [commit]))
        timing.write_text(json.dumps(record))
    return [rows[seed] for seed in seeds], record


def _nominal(arguments):
    return runner.bracketed_drv(*arguments)["drv_mv"]


def highest_nominal_corner(limits, folder, workers, root="."):
    """The corner whose DRV without mismatch is highest, with every corner's figure."""
    folder = Path(folder)
    arguments = {corner.name: (folder / corner.name, corner.process, corner.temp, None, NETLIST, None, root)
                 for corner in limits.corners}
    found = runner.parallel(_nominal, arguments, workers, (runner.RunError, runner.spice.SpiceError))
    return max(found, key=found.get), found


# REPORTS

def csv_text(rows):
    lines = [",".join(FIELDS)]
    for row in rows:
        lines.append(",".join(str(row[key]) if key in ("corner", "seed") else f"{row[key]:.4f}" for key in FIELDS))
    return "\n".join(lines) + "\n"


def summary(values):
    array = np.asarray(values, dtype=float)
    worst = int(np.argmax(array))
    return {"mean": float(np.mean(array)), "sigma": float(np.std(array, ddof=1)), "worst": float(array[worst]),
            "worst_index": worst, **{f"p{percent:g}": float(np.percentile(array, percent)) for percent in PERCENTS}}


def histogram_svg(rows_by_corner, bin_mv=10, width=640, height=320):
    """Counts of DRV per bin_mv bin, one panel row of bars per corner, as an SVG picture."""
    colours = ("#3b6ea5", "#c0504d")
    values = [row["drv_mv"] for rows in rows_by_corner.values() for row in rows]
    low = bin_mv * math.floor(min(values) / bin_mv)
    high = bin_mv * math.ceil(max(values) / bin_mv) + bin_mv
    edges = np.arange(low, high + bin_mv, bin_mv)
    margin, plot_width, plot_height = 50, width - 70, height - 70
    counts = {corner: np.histogram([row["drv_mv"] for row in rows], edges)[0] for corner, rows in rows_by_corner.items()}
    tallest = max(int(count.max()) for count in counts.values())
    scale_x = plot_width / (edges[-1] - edges[0])
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" '
             'font-size="11">', f'<rect width="{width}" height="{height}" fill="white"/>']
    for number, (corner, count) in enumerate(counts.items()):
        colour = colours[number % len(colours)]
        for index, value in enumerate(count):
            if value:
                bar = plot_height * value / tallest
                x = margin + (edges[index] - edges[0]) * scale_x
                parts.append(f'<rect x="{x:.1f}" y="{20 + plot_height - bar:.1f}" width="{bin_mv * scale_x:.1f}" '
                             f'height="{bar:.1f}" fill="{colour}" fill-opacity="0.6"/>')
        parts.append(f'<text x="{width - 150}" y="{35 + 15 * number}" fill="{colour}">{corner}, '
                     f'{len(rows_by_corner[corner])} samples</text>')
    axis_y = 20 + plot_height
    parts.append(f'<line x1="{margin}" y1="{axis_y}" x2="{margin + plot_width}" y2="{axis_y}" stroke="black"/>')
    for tick in range(int(edges[0]), int(edges[-1]) + 1, 100):
        x = margin + (tick - edges[0]) * scale_x
        parts.append(f'<text x="{x:.1f}" y="{axis_y + 15}" text-anchor="middle">{tick}</text>')
    parts.append(f'<text x="{margin + plot_width / 2}" y="{height - 10}" text-anchor="middle">DRV (mV), '
                 f'{bin_mv} mV bins</text>')
    parts.append(f'<text x="12" y="{20 + plot_height / 2}" transform="rotate(-90 12 {20 + plot_height / 2})" '
                 f'text-anchor="middle">samples, tallest bar {tallest}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def report(rows_by_corner, nominal_mv, timings, command, csv_path, picture):
    made = sorted({commit for timing in timings.values() for commit in timing.get("commits", [])})
    lines = ["# DRV over 2000 Monte Carlo samples", "",
             f"Made by `{command}` from samples run at commit {', '.join(made) or 'not recorded'}: bench drv's deck "
             "on the extracted bitcell, as sign-off's drv bench runs it, at tt_27 and at the corner with the highest "
             f"DRV without mismatch, seeds 1 to {max(len(rows) for rows in rows_by_corner.values())}. Each state's "
             "DRV is where its own lobe of the butterfly closes, found on the sign-off grid around the crossing; the "
             f"DRV is the higher of the two. The samples are in `{csv_path}` and the histogram is `{picture}`, both "
             "written by `garvis/montecarlo.py`.", "",
             "| corner | DRV without mismatch (mV) | samples | mean (mV) | sigma (mV) | worst (mV) | "
             + " | ".join(f"{percent:g}% (mV)" for percent in PERCENTS) + " | wall time |",
             "|---|---|---|---|---|---|" + "---|" * len(PERCENTS) + "---|"]
    for corner, rows in rows_by_corner.items():
        found = summary([row["drv_mv"] for row in rows])
        worst_seed = rows[found["worst_index"]]["seed"]
        lines.append(f"| {corner} | {nominal_mv[corner]:.2f} | {len(rows)} | {found['mean']:.2f} | {found['sigma']:.2f} | "
                     f"{found['worst']:.2f} (seed {worst_seed}) | "
                     + " | ".join(f"{found[f'p{percent:g}']:.2f}" for percent in PERCENTS)
                     + f" | {timings[corner]['seconds'] / 60:.1f} min |")
    lines += ["", "The wall time is that of the runs that made the samples, summed over restarts, on "
              f"{os.cpu_count()} cores.", ""]
    for corner, rows in rows_by_corner.items():
        held = sum(1 for row in rows if row["held_at_bottom"])
        raised = sum(1 for row in rows if row["top_mv"] > runner.DRV_TOPS_MV[0])
        above = sum(1 for row in rows if row["drv_mv"] > 500)
        lines.append(f"At {corner}, {held} samples kept one state down to 50 mV, the grid's foot, which is written as "
                     f"that state's DRV (a bound, not a figure), {above} lay above 500 mV, and {raised} held a state "
                     "above 800 mV, so their grid was raised.")
    return lines


def model_lines(csv_path, probability=0.5):
    """The DRV model fitted at each corner from the written samples, with the time the fits took."""
    samples = drvmodel.read_samples(csv_path)
    started = time.perf_counter()
    models = {corner: drvmodel.fit(found) for corner, found in samples.items()}
    seconds = time.perf_counter() - started
    lines = ["#" + line if line.startswith("#") else line for line in drvmodel.report(samples, models, probability)]
    return [""] + lines + [f"The fits of {len(models)} corners took {1000 * seconds:.1f} ms."]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m garvis.montecarlo")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--folder", default="build/mc2000")
    parser.add_argument("--csv", default="runs/drv_mc2000.csv")
    parser.add_argument("--report", default="runs/drv_mc2000.md")
    parser.add_argument("--picture", default="runs/drv_mc2000.svg")
    parser.add_argument("--limits", default=spec.LIMITS)
    arguments = parser.parse_args(argv)
    command = f"make mc2000 (python -m garvis.montecarlo --samples {arguments.samples})"
    from .cli import _commit
    commit = _commit()
    folder = Path(arguments.folder)
    try:
        limits = spec.load(arguments.limits)
        runner.netlist_paths(NETLIST)
        highest, nominal = highest_nominal_corner(limits, runner.fresh(folder / "nominal"), arguments.workers)
        print(f"highest DRV without mismatch: {highest}, {nominal[highest]:.2f} mV")
        rows_by_corner, timings = {}, {}
        for name in dict.fromkeys(limits.row("drv_mc").corners + (highest,)):
            rows_by_corner[name], timings[name] = run_corner(
                limits.corner(name), list(range(1, arguments.samples + 1)), folder / name,
                references_mv(nominal[name]), arguments.workers, commit=commit)
        Path(arguments.csv).write_text(csv_text([row for rows in rows_by_corner.values() for row in rows]))
        Path(arguments.picture).write_text(histogram_svg(rows_by_corner))
        lines = report(rows_by_corner, nominal, timings, command, arguments.csv, arguments.picture)
        lines += model_lines(arguments.csv)
        Path(arguments.report).write_text("\n".join(lines) + "\n")
    except (spec.SpecError, design.SizingError, runner.RunError, runner.spice.SpiceError, MonteCarloError,
            drvmodel.DrvModelError, OSError) as error:
        print(f"garvis.montecarlo: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
