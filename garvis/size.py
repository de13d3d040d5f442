"""Size search of the bitcell within the area row, scored as sign-off judges its rows."""

import dataclasses
import itertools
import math
import statistics
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import benches, characterise, design, equations, layout
from .characterise import Job

# SEARCH GRID
# widths and lengths in um; the pull-ups share a gate column with the pull-downs, so pu.l follows pd.l
GRID = {
    "pd_w": (0.42, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8),
    "ax_w": (0.42, 0.5, 0.55, 0.6),
    "pu_w": (0.42, 0.5),
    "ax_l": (0.15, 0.18, 0.2),
    "pd_l": (0.15, 0.18),
}
SIZE_ROWS = ("hold_snm", "read_snm", "write_trip")
DRV_ROW = "drv_mc"
AREA_ROW = "bitcell_area"
# array tails: mean less 4.5 sigma over the fixed seeds, about the worst cell of 128 kb
TAIL_SIGMAS = 4.5
TAILS = (("read_snm", "sf_125"), ("write_trip", "fs_125"))
SIMULATED = 48       # candidates the hand equations pass on to simulation
SCREEN_SAMPLES = 10  # seeds of the tail benches that pick the leading candidates
LEADING = 6
SAMPLES = 50


class SizeError(RuntimeError):
    pass


@dataclass
class Candidate:
    sizing: design.Sizing
    area_um2: float
    estimates: dict = field(default_factory=dict)       # hand equations at the tail corners
    nominal: dict = field(default_factory=dict)         # (bench, corner) -> mV
    drv_samples: dict = field(default_factory=dict)     # corner -> mV in seed order, bench drv
    tail_samples: dict = field(default_factory=dict)    # row -> mV in seed order
    screen_samples: dict = field(default_factory=dict)  # row -> mV in seed order, the first seeds only

    @property
    def label(self):
        s = self.sizing
        return f"PD {s.pd.w:g}/{s.pd.l:g}, AX {s.ax.w:g}/{s.ax.l:g}, PU {s.pu.w:g}/{s.pu.l:g}"


@dataclass(frozen=True)
class Margin:
    row: str
    value: float
    where: str
    margin: float       # share of the limit, negative where missed


# CANDIDATES

def area_um2(sizing):
    """The bitcell's area as its layout generator draws it; sizes it can't draw fail."""
    try:
        layout.bitcell(sizing)
        layout.canary(sizing)
        _, _, width, height, _ = layout.bitcell_geometry(sizing)
    except (layout.LayoutError, ValueError) as error:
        raise SizeError(f"sizes the layout can't draw: {error}") from None
    return round(width * height, 4)


def with_sizes(base, pd_w, ax_w, pu_w, ax_l, pd_l):
    return dataclasses.replace(base, pd=design.Device(pd_w, pd_l), ax=design.Device(ax_w, ax_l),
                               pu=design.Device(pu_w, pd_l))


def grid_candidates(base, limits, grid=GRID):
    """Candidates of the grid within the area row, and the counts left out for area and for layout."""
    area_row = limits.row(AREA_ROW)
    kept, outside, undrawable = [], 0, 0
    keys = ("pd_w", "ax_w", "pu_w", "ax_l", "pd_l")
    for sizes in itertools.product(*(grid[key] for key in keys)):
        sizing = with_sizes(base, *sizes)
        try:
            area = area_um2(sizing)
        except SizeError:
            undrawable += 1
            continue
        if not area_row.meets(area):
            outside += 1
            continue
        kept.append(Candidate(sizing, area))
    return kept, outside, undrawable


def estimates(sizing):
    """Hand equations at the tail corners."""
    return {
        "cell_ratio": equations.cell_ratio(sizing),
        "pullup_ratio": equations.pullup_ratio(sizing),
        "read_margin_mv": equations.read_margin_mv(sizing, dict(TAILS)["read_snm"]),
        "write_trip_mv": equations.write_trip_mv(sizing, dict(TAILS)["write_trip"]),
    }


def estimated_margin(found, reference):
    """The smaller of the estimated read margin and write trip, each as a share of the reference's."""
    return min(found["read_margin_mv"] / reference["read_margin_mv"],
               found["write_trip_mv"] / reference["write_trip_mv"])


def screen(candidates, base, limits, count=SIMULATED):
    """The count candidates with the largest estimated margins against the sizes the search starts from.

    The equations are first order, so they only rank, and drop a candidate only where a read upsets it (the
    read disturb reaches the opposite inverter's trip point) or a bitline at 0 V can't write it.
    """
    reference = estimates(base)
    if reference["write_trip_mv"] <= 0 or reference["read_margin_mv"] <= 0:
        raise SizeError(f"the starting sizes can't be read or written by the hand equations: {reference}")
    kept = []
    for candidate in candidates:
        try:
            candidate.estimates = estimates(candidate.sizing)
        except equations.EquationError:
            continue
        if candidate.estimates["write_trip_mv"] > 0 and candidate.estimates["read_margin_mv"] > 0:
            kept.append(candidate)
    kept.sort(key=lambda candidate: -estimated_margin(candidate.estimates, reference))
    return kept[:count]


# MARGINS AND RANKING

def _nominal(candidate, bench, corner):
    if (bench, corner) not in candidate.nominal:
        raise SizeError(f"{candidate.label}: no {bench} figure at {corner}")
    return candidate.nominal[(bench, corner)]


def row_margin(candidate, limits, name):
    """A simulated row's worst figure over its corners; bench drv by its worst sample once sampled, and by the
    nominal figure before that."""
    row = limits.row(name)
    if name == DRV_ROW:
        found = []
        for corner in row.corners:
            if candidate.drv_samples.get(corner):
                values = candidate.drv_samples[corner]
                worst = max(values)
                found.append((worst, f"{corner} seed {values.index(worst) + 1} of {len(values)}"))
            else:
                found.append((_nominal(candidate, "drv", corner), f"{corner} nominal"))
    else:
        bench = characterise.ROW_BENCHES[name]
        found = [(_nominal(candidate, bench, corner), corner) for corner in row.corners]
    value, where = row.worst(found)
    return Margin(name, value, where, row.margin(value))


def margins(candidate, limits):
    return [row_margin(candidate, limits, name) for name in SIZE_ROWS + (DRV_ROW,)]


def smallest_margin(candidate, limits, rows=SIZE_ROWS + (DRV_ROW,)):
    return min((row_margin(candidate, limits, name) for name in rows), key=lambda margin: margin.margin)


def sampled(candidate, limits):
    return all(candidate.drv_samples.get(corner) for corner in limits.row(DRV_ROW).corners)


def meets_every_row(candidate, limits):
    """Every scored row met, DRV by its worst sample, and the area row."""
    return (sampled(candidate, limits) and smallest_margin(candidate, limits).margin >= 0
            and limits.row(AREA_ROW).meets(candidate.area_um2))


def nominal_pass(candidate, limits):
    """Every scored row met without mismatch, DRV by its nominal figure."""
    drv = limits.row(DRV_ROW)
    return (all(row_margin(candidate, limits, name).margin >= 0 for name in SIZE_ROWS)
            and all(drv.meets(_nominal(candidate, "drv", corner)) for corner in drv.corners))


def tails(candidate, samples=None):
    """Mean less TAIL_SIGMAS sigma of each tail row's samples, in mV; samples defaults to the full set."""
    samples = candidate.tail_samples if samples is None else samples
    found = {}
    for name, _ in TAILS:
        values = samples.get(name)
        if not values or len(values) < 2:
            raise SizeError(f"{candidate.label}: no samples for the {name} tail")
        found[name] = statistics.fmean(values) - TAIL_SIGMAS * statistics.stdev(values)
    return found


def tail_margin(candidate, limits, samples=None):
    return min(limits.row(name).margin(value) for name, value in tails(candidate, samples).items())


def rank(candidates, limits):
    """Candidates that meet every row first, by the larger margin of the array tails, then the rest by their
    smallest margin; ties go to the larger smallest margin."""
    def key(candidate):
        smallest = smallest_margin(candidate, limits).margin
        if meets_every_row(candidate, limits):
            return (0, -tail_margin(candidate, limits), -smallest)
        return (1, -smallest, 0)
    return sorted(candidates, key=key)


def choose(candidates, limits):
    ranked = rank(candidates, limits)
    if not ranked or not meets_every_row(ranked[0], limits):
        best = ranked[0] if ranked else None
        detail = f"; the best, {best.label}, misses by {100 * smallest_margin(best, limits).margin:.1f}%" if best else ""
        raise SizeError(f"no candidate meets every row{detail}")
    return ranked[0]


def leaders(candidates, limits, count=LEADING):
    """The nominal screen: every row met without mismatch, DRV included, then the larger tail margin over the
    screen's seeds where they were run, or else the larger smallest margin of the SNM and write rows."""
    passed = [candidate for candidate in candidates if nominal_pass(candidate, limits)]

    def key(candidate):
        smallest = smallest_margin(candidate, limits, SIZE_ROWS).margin
        if candidate.screen_samples:
            return (-tail_margin(candidate, limits, candidate.screen_samples), -smallest)
        return (-smallest, 0)
    return sorted(passed, key=key)[:count]


# SIMULATION

@dataclass
class Search:
    grid: int
    outside_area: int
    undrawable: int
    screened: list
    leading: list
    ranked: list
    chosen: Candidate | None
    seconds: float


def _simulate(pairs, folder, workers, progress, label):
    """Runs (candidate index, candidate, job) triples, each candidate under its own folder with its netlists."""
    tasks = []
    for index, candidate, job in pairs:
        root = Path(folder) / f"candidate_{index:03d}"
        if not (root / "cells").is_dir():
            characterise.cells(candidate.sizing, root)
        tasks.append(((index, job), job, root / job.folder_name, candidate.sizing, root))
    return characterise.run_tasks(tasks, workers, progress, label)


def _file(candidates, found):
    for (index, job), value in sorted(found.items(), key=lambda item: item[0][1].seed or 0):
        candidate = candidates[index]
        if job.seed is None:
            candidate.nominal[(job.bench, job.corner.name)] = value
        elif job.bench == "drv":
            candidate.drv_samples.setdefault(job.corner.name, []).append(value)
        else:
            name = next(row for row, bench in characterise.ROW_BENCHES.items() if bench == job.bench)
            candidate.tail_samples.setdefault(name, []).append(value)


def _tail_jobs(limits, seeds):
    jobs = []
    for name, corner in TAILS:
        jobs += [Job(characterise.ROW_BENCHES[name], limits.corner(corner), seed) for seed in seeds]
    return jobs


def search(base, limits, folder, workers=1, count=LEADING, samples=SAMPLES, grid=GRID, simulated=SIMULATED,
           screen_samples=SCREEN_SAMPLES, progress=print):
    """Grid within the area row, hand-equation screen, nominal runs at every corner, a few seeds of the tail
    benches, then the full seeds of bench drv and of the tails for the leading candidates."""
    started = time.monotonic()
    candidates, outside, undrawable = grid_candidates(base, limits, grid)
    if not any(candidate.sizing == base for candidate in candidates):
        try:
            candidates.append(Candidate(base, area_um2(base)))
        except SizeError:
            pass
    screened = screen(candidates, base, limits, simulated)
    progress(f"size: {len(candidates)} candidates within the area row ({outside} outside, {undrawable} not drawable); "
             f"the hand equations pass {len(screened)} on")
    if not screened:
        raise SizeError("no candidate passes the hand equations' screen")

    # nominal figures at every corner, and DRV at the drv_mc row's corners
    corners = limits.corners
    drv_corners = [limits.corner(name) for name in limits.row(DRV_ROW).corners]
    pairs = [(index, candidate, job) for index, candidate in enumerate(screened)
             for job in characterise.nominal_jobs(corners, ("hold", "read", "write"))
             + [Job("drv", corner) for corner in drv_corners]]
    _file(screened, _simulate(pairs, folder, workers, progress, "size, nominal"))

    # the first seeds of the tail benches for every candidate that meets the rows without mismatch
    passed = [candidate for candidate in screened if nominal_pass(candidate, limits)]
    if not passed:
        raise SizeError("no candidate meets every row without mismatch")
    seeds = range(1, screen_samples + 1)
    pairs = [(screened.index(candidate), candidate, job) for candidate in passed for job in _tail_jobs(limits, seeds)]
    _file(screened, _simulate(pairs, folder, workers, progress, "size, tail screen"))
    for candidate in passed:
        candidate.screen_samples, candidate.tail_samples = candidate.tail_samples, {}

    # the leading candidates: DRV as its row judges it, the tails over every seed, DRV at the other corners
    leading = leaders(screened, limits, count)
    pairs = []
    for candidate in leading:
        index = screened.index(candidate)
        for corner in drv_corners:
            pairs += [(index, candidate, job) for job in characterise.sample_jobs("drv", corner, samples)]
        pairs += [(index, candidate, job) for job in _tail_jobs(limits, range(1, samples + 1))]
        pairs += [(index, candidate, Job("drv", corner)) for corner in corners if corner not in drv_corners]
    _file(screened, _simulate(pairs, folder, workers, progress, "size, samples"))

    ranked = rank(leading, limits)
    chosen = ranked[0] if meets_every_row(ranked[0], limits) else None
    return Search(len(candidates), outside, undrawable, screened, leading, ranked, chosen, time.monotonic() - started)


# REPORTS

def drv_by_corner(candidate, limits):
    return {corner.name: candidate.nominal.get(("drv", corner.name), math.nan) for corner in limits.corners}


def search_table(result, limits, command, commit, samples=SAMPLES):
    """The [search] table of the sizing file, in TOML."""
    chosen = result.chosen
    lines = ["[search]", f'command = "{command}"', f'commit = "{commit}"', f"candidates = {result.grid}",
             f"simulated = {len(result.screened)}", f"sampled = {len(result.leading)}",
             f"area_um2 = {chosen.area_um2:g}", "", "# worst figure of each scored row, and its margin in percent"]
    for margin in margins(chosen, limits):
        lines.append(f'{margin.row} = {{ mv = {margin.value:.2f}, where = "{margin.where}", '
                     f"margin_pct = {100 * margin.margin:.1f} }}")
    lines += ["", f"# mean less {TAIL_SIGMAS:g} sigma over {samples} seeds"]
    for name, value in tails(chosen).items():
        corner = dict(TAILS)[name]
        lines.append(f'{name}_tail = {{ mv = {value:.2f}, where = "{corner}", '
                     f"margin_pct = {100 * limits.row(name).margin(value):.1f} }}")
    lines += ["", "# bench drv without mismatch at each corner, reported and not scored"]
    foot = benches.drv_grid_mv()[-1]
    held = [corner for corner, value in drv_by_corner(chosen, limits).items() if value == foot]
    if held:
        lines.append(f"# at {', '.join(held)} the cell holds both states down to the grid's foot, so {foot} mV is "
                     "a bound")
    lines.append("drv_nominal_mv = { " + ", ".join(f"{corner} = {value:.2f}"
                                                   for corner, value in drv_by_corner(chosen, limits).items()) + " }")
    return "\n".join(lines) + "\n"


def report(result, limits, command, commit, samples=SAMPLES):
    """The search as a Markdown report for runs/."""
    lines = ["# Bitcell size search", "",
             f"Made by `{command}` at commit {commit} in {result.seconds / 60:.1f} min. "
             f"The grid held {result.grid + result.outside_area + result.undrawable} candidates: "
             f"{result.outside_area} lay outside the area row and {result.undrawable} could not be drawn. "
             f"The hand equations passed {len(result.screened)} of the {result.grid} left on to simulation at "
             f"every corner without mismatch, and the {len(result.leading)} leading candidates got {samples} "
             f"fixed seeds of bench drv at the drv_mc row's corner and of the two tail benches.", "",
             "| rank | sizes, W/L in um | area (um2) | smallest margin | DRV, worst sample (mV) | "
             "read SNM tail at sf_125 (mV) | write trip tail at fs_125 (mV) | meets every row |",
             "|---|---|---|---|---|---|---|---|"]
    for place, candidate in enumerate(result.ranked, 1):
        smallest = smallest_margin(candidate, limits)
        drv = row_margin(candidate, limits, DRV_ROW)
        found = tails(candidate)
        lines.append(f"| {place} | {candidate.label} | {candidate.area_um2:g} | {smallest.row} "
                     f"{100 * smallest.margin:.1f}% at {smallest.where} | {drv.value:.2f} | "
                     f"{found['read_snm']:.2f} | {found['write_trip']:.2f} | "
                     f"{'yes' if meets_every_row(candidate, limits) else 'no'} |")
    lines += ["", "Candidates simulated without mismatch, worst corner of each row, in mV:", "",
              "| sizes, W/L in um | area (um2) | hold SNM | read SNM | write trip | DRV at tt_27 | "
              "read SNM tail, screen seeds | write trip tail, screen seeds | estimated read margin at sf_125 | "
              "estimated write trip at fs_125 |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    ordered = sorted(result.screened, key=lambda candidate: -smallest_margin(candidate, limits, SIZE_ROWS).margin)
    for candidate in ordered:
        cells = [row_margin(candidate, limits, name) for name in SIZE_ROWS]
        screen_tails = tails(candidate, candidate.screen_samples) if candidate.screen_samples else {}
        lines.append(f"| {candidate.label} | {candidate.area_um2:g} | "
                     + " | ".join(f"{cell.value:.1f} ({cell.where})" for cell in cells)
                     + f" | {_nominal(candidate, 'drv', 'tt_27'):.1f} | "
                     + " | ".join(f"{screen_tails[name]:.1f}" if name in screen_tails else "not run"
                                  for name, _ in TAILS)
                     + f" | {candidate.estimates['read_margin_mv']:.1f} | {candidate.estimates['write_trip_mv']:.1f} |")
    return "\n".join(lines) + "\n"
