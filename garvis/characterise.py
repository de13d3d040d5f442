"""Runs the bitcell's benches over corners and seeds with the sizer's header, in parallel."""

import math
import time
from dataclasses import dataclass
from pathlib import Path

from . import netlist, runner, spec

# the sizer's runs of the sign-off decks: a 5 mV butterfly step and a 50 ps write transient each moved
# no figure by more than 0.4 mV at five corners, and bench drv runs as a coarse and a fine pass
SIZER_SETTINGS = {"hold": {"step": "5m"}, "read": {"step": "5m"}, "write": {"tran_step": "50p"}, "drv": {}}
FIGURES = {"hold": "snm_mv", "read": "snm_mv", "write": "trip_mv", "drv": "drv_mv"}
ROW_BENCHES = {"hold_snm": "hold", "read_snm": "read", "write_trip": "write", "drv_mc": "drv"}


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Job:
    bench: str
    corner: spec.Corner
    seed: int | None = None

    @property
    def folder_name(self):
        return f"{self.bench}_{self.corner.name}_{self.seed or 0}"


def cells(sizing, folder):
    """A root for the runs with the cell netlists of this sizing, so no run reads cells/ of the project."""
    folder = Path(folder)
    netlist.write_extracted_order(sizing, folder / "cells", folder / "order")
    return folder


def run_job(job, folder, sizing, root):
    corner = job.corner
    if job.bench == "drv":
        figures = runner.bracketed_drv(folder, corner.process, corner.temp, job.seed, sizing=sizing, root=root)
    else:
        figures = runner.simulate(job.bench, folder, corner.process, corner.temp, job.seed, sizing=sizing,
                                  root=root, **SIZER_SETTINGS[job.bench])
    return figures[FIGURES[job.bench]]


def _run(arguments):
    job, folder, sizing, root = arguments
    try:
        return run_job(job, folder, sizing, root)
    except (runner.RunError, runner.spice.SpiceError) as error:
        raise CharacteriseError(f"{job.bench} at {job.corner.name} seed {job.seed or 0}: {error}") from None


def run_jobs(jobs, folder, sizing, workers=1, progress=None, label="runs"):
    """Each job's figure in mV, every run in its own folder under folder; one failed run stops them all."""
    folder = Path(folder)
    root = cells(sizing, folder)
    tasks = [(job, job, folder / job.folder_name, sizing, root) for job in jobs]
    return run_tasks(tasks, workers, progress, label)


def run_tasks(tasks, workers=1, progress=None, label="runs"):
    """Figures by key of (key, job, folder, sizing, root) tasks, the longest benches first."""
    order = sorted(tasks, key=lambda task: task[1].bench != "drv")
    arguments = {key: (job, folder, sizing, str(root)) for key, job, folder, sizing, root in order}
    return runner.parallel(_run, arguments, workers, CharacteriseError, progress, label)


def nominal_jobs(corners, benches=("hold", "read", "write", "drv")):
    return [Job(bench, corner) for bench in benches for corner in corners]


def sample_jobs(bench, corner, samples):
    return [Job(bench, corner, seed) for seed in range(1, samples + 1)]


@dataclass
class Characterisation:
    nominal: dict           # (bench, corner name) -> mV
    samples: dict           # (bench, corner name) -> list of mV in seed order
    seconds: float

    def worst(self, row):
        """The row's worst nominal figure and its corner, over the row's corners."""
        bench = ROW_BENCHES[row.name]
        found = [(self.nominal[(bench, corner)], corner) for corner in row.corners if (bench, corner) in self.nominal]
        if len(found) != len(row.corners):
            raise CharacteriseError(f"row {row.name} has {len(found)} of {len(row.corners)} corners")
        return row.worst(found)


def characterise(sizing, folder, limits, samples=50, workers=1, progress=None):
    """The four benches at every corner, and bench drv's samples at the drv_mc row's corners."""
    started = time.monotonic()
    drv_row = limits.row("drv_mc")
    jobs = nominal_jobs(limits.corners)
    for name in drv_row.corners:
        jobs += sample_jobs("drv", limits.corner(name), samples)
    found = run_jobs(jobs, folder, sizing, workers, progress, "characterise")
    nominal, sampled = {}, {}
    for job, value in sorted(found.items(), key=lambda item: (item[0].seed or 0)):
        if job.seed is None:
            nominal[(job.bench, job.corner.name)] = value
        else:
            sampled.setdefault((job.bench, job.corner.name), []).append(value)
    return Characterisation(nominal, sampled, time.monotonic() - started)


def table(result, limits, sizing, run):
    """The characterisation as a Markdown report."""
    corners = [corner.name for corner in limits.corners]
    lines = [f"# Bitcell characterisation on the schematic", "",
             f"Sizes in um: PD {sizing.pd.w}/{sizing.pd.l}, AX {sizing.ax.w}/{sizing.ax.l}, "
             f"PU {sizing.pu.w}/{sizing.pu.l}. Written by {run} in {result.seconds:.0f} s.", "",
             "| corner | hold SNM (mV) | read SNM (mV) | write trip (mV) | DRV (mV) |", "|---|---|---|---|---|"]
    for corner in corners:
        values = [result.nominal.get((bench, corner), math.nan) for bench in ("hold", "read", "write", "drv")]
        lines.append(f"| {corner} | " + " | ".join(f"{value:.2f}" for value in values) + " |")
    lines += ["", "| row | limit | worst | corner | margin |", "|---|---|---|---|---|"]
    for name in ("hold_snm", "read_snm", "write_trip"):
        row = limits.row(name)
        value, corner = result.worst(row)
        lines.append(f"| {name} | {_limit(row)} | {value:.2f} | {corner} | {100 * row.margin(value):.1f}% |")
    row = limits.row("drv_mc")
    for corner in row.corners:
        values = result.samples.get(("drv", corner), [])
        if values:
            worst = max(values)
            lines.append(f"| drv_mc | {_limit(row)} | {worst:.2f} (worst of {len(values)}, seed "
                         f"{values.index(worst) + 1}) | {corner} | {100 * row.margin(worst):.1f}% |")
    return "\n".join(lines) + "\n"


def values(result):
    """The figures as CSV lines, row by row as sign-off names them: bench, corner, seed (0 without mismatch), mV."""
    lines = ["bench,corner,seed,value_mv"]
    for (bench, corner), value in sorted(result.nominal.items()):
        lines.append(f"{bench},{corner},0,{value:.4f}")
    for (bench, corner), found in sorted(result.samples.items()):
        lines += [f"{bench},{corner},{seed},{value:.4f}" for seed, value in enumerate(found, 1)]
    return "\n".join(lines) + "\n"


def _limit(row):
    return f"at least {row.minimum:g}" if row.minimum is not None else f"at most {row.maximum:g}"
