"""Characterisation report: the strict reading of the DRV gap from sign-off's values file."""

import csv
import math
import re
import statistics
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .benches import SETTINGS

HEADER = ["row", "where", "value", "unit", "netlist"]
CANARY_ROW = "canary_drv"
BITCELL_ROW = "bitcell_drv_corners"
GAP_ROW = "drv_gap"
GAP_3SIGMA_ROW = "drv_gap_3sigma"
USED_ROWS = (CANARY_ROW, BITCELL_ROW, GAP_ROW, GAP_3SIGMA_ROW)
WHERE = re.compile(r"(?P<corner>[a-z]{2}_m?\d+)(?: sample (?P<sample>\d+)|(?P<statistic>, \S+ of \d+ samples))?")


class ReportError(ValueError):
    pass


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    sample: int       # 0 for the run without mismatch, -1 for a statistic over the samples
    netlist: str
    value: float
    source: str

    @property
    def key(self):
        return self.row, self.corner, self.sample, self.netlist


@dataclass(frozen=True)
class Limits:
    path: str
    samples: int
    corners: tuple
    figures: dict
    gap_mv: float     # the least gap the specification allows


@dataclass(frozen=True)
class StrictGap:
    corner: str
    netlist: str
    lowest_set_mv: float
    highest_bitcell_mv: float
    samples: int
    expected: int
    limit_mv: float
    worst_sample_mv: float = math.nan   # the least gap of one sample, its set less its own bitcell
    mean_3sigma_mv: float = math.nan    # the mean of those gaps less three sample standard deviations
    bounds: int = 0                     # bitcells written as the bottom of their bracket

    @property
    def gap_mv(self):
        return self.lowest_set_mv - self.highest_bitcell_mv

    @property
    def complete(self):
        return self.samples == self.expected

    @property
    def status(self):
        if not self.complete:
            return f"{self.samples} of {self.expected} samples"
        return "met" if self.gap_mv >= self.limit_mv else "under the limit"


# values file

def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: values file not found")
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except (UnicodeDecodeError, csv.Error) as error:
        raise ReportError(f"{path}: not a readable CSV file ({error})") from None
    if not rows or rows[0] != HEADER:
        raise ReportError(f"{path}: the first line must be {','.join(HEADER)}")
    values = []
    for number, fields in enumerate(rows[1:], 2):
        if len(fields) != len(HEADER):
            raise ReportError(f"{path}:{number}: expected {len(HEADER)} fields, got {len(fields)}")
        # the other rows, such as an area measured on a bounding box, have places of their own
        if fields[0] in USED_ROWS:
            values.append(read_value(fields, f"{path}:{number}"))
    return values


def read_value(fields, source):
    """One row of the values file, whose field count read_values has checked."""
    row, where, text, _, netlist = fields
    match = WHERE.fullmatch(where)
    if not match:
        raise ReportError(f"{source}: cannot read the place {where!r}")
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{source}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{source}: not a finite number: {text!r}")
    if not netlist.strip():
        raise ReportError(f"{source}: the netlist field is empty")
    sample = -1 if match["statistic"] else int(match["sample"] or 0)
    return Value(row, match["corner"], sample, netlist, value, source)


# limits file

def read_limits(path):
    data = load_toml(path)
    known = corner_names(data, path)
    canary, bitcell = (spec_row(data, name, path) for name in (CANARY_ROW, BITCELL_ROW))
    for key in ("samples", "corners"):
        if canary[key] != bitcell[key]:
            raise ReportError(f"{path}: {CANARY_ROW} and {BITCELL_ROW} must have the same {key}, "
                              "as they come from the same runs")
    unknown = [corner for corner in canary["corners"] if corner not in known]
    if unknown:
        raise ReportError(f"{path}: {CANARY_ROW} names corners with no [[corner]] table: {', '.join(unknown)}")
    figures = {row["name"]: row["figure"] for row in (canary, bitcell)}
    return Limits(str(path), canary["samples"], tuple(canary["corners"]), figures, gap_limit(data, path))


def gap_limit(data, path):
    """The least gap the specification allows, from the drv_gap row."""
    found = [table for table in data.get("spec", []) if isinstance(table, dict) and table.get("name") == GAP_ROW]
    if len(found) != 1:
        raise ReportError(f"{path}: expected one [[spec]] row named {GAP_ROW}, found {len(found)}")
    minimum = found[0].get("min")
    if isinstance(minimum, bool) or not isinstance(minimum, (int, float)):
        raise ReportError(f"{path}: row {GAP_ROW} has no numeric min")
    return float(minimum)


def load_toml(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: limits file not found")
    try:
        return tomllib.loads(path.read_text())
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{path}: not a TOML file ({error})") from None


def corner_names(data, path):
    tables = data.get("corner")
    if not isinstance(tables, list) or not all(isinstance(table, dict) for table in tables):
        raise ReportError(f"{path}: no [[corner]] tables")
    return [table.get("name") for table in tables]


def spec_row(data, name, path):
    tables = data.get("spec")
    tables = tables if isinstance(tables, list) else []
    found = [table for table in tables if isinstance(table, dict) and table.get("name") == name]
    if len(found) != 1:
        raise ReportError(f"{path}: expected one [[spec]] row named {name}, found {len(found)}")
    row = found[0]
    samples, corners = row.get("samples"), row.get("corners")
    if type(samples) is not int or samples < 1:
        raise ReportError(f"{path}: row {name} needs a whole number of samples, got {samples!r}")
    if not isinstance(corners, list) or not corners or not all(isinstance(corner, str) for corner in corners):
        raise ReportError(f"{path}: row {name} needs a list of corners, got {corners!r}")
    if not isinstance(row.get("figure"), str):
        raise ReportError(f"{path}: row {name} has no figure")
    return row


# strict gap

def samples_of(values):
    """The gap rows' Monte Carlo samples by row, corner, sample and netlist."""
    found = {}
    for value in values:
        if value.row not in (CANARY_ROW, BITCELL_ROW) or value.sample <= 0:
            continue
        if value.key in found:
            raise ReportError(f"{value.row} at {value.corner} sample {value.sample} on the {value.netlist} "
                              f"netlist appears twice, in {found[value.key].source} and {value.source}")
        found[value.key] = value
    return list(found.values())


def group(samples, limits):
    groups = {}
    for value in samples:
        if value.corner not in limits.corners:
            raise ReportError(f"{value.source}: {value.corner} is not among the corners of "
                              f"{value.row} in {limits.path}")
        rows = groups.setdefault((value.corner, value.netlist), {CANARY_ROW: {}, BITCELL_ROW: {}})
        rows[value.row][value.sample] = value.value
    return groups


def strict_gap(corner, netlist, rows, expected, limit_mv):
    sets, bitcells = rows[CANARY_ROW], rows[BITCELL_ROW]
    if set(sets) != set(bitcells):
        raise ReportError(f"{corner} on the {netlist} netlist: {CANARY_ROW} has {len(sets)} samples and "
                          f"{BITCELL_ROW} {len(bitcells)}; they must come from the same runs")
    paired = [sets[sample] - bitcells[sample] for sample in sorted(sets)]
    spread = statistics.stdev(paired) if len(paired) > 1 else math.nan
    bounds = sum(1 for value in bitcells.values() if value <= BITCELL_BOTTOM_MV + PRINTED_MV)
    return StrictGap(corner, netlist, min(sets.values()), max(bitcells.values()), len(sets), expected, limit_mv,
                     min(paired), statistics.mean(paired) - 3 * spread, bounds)


# a bitcell that holds both states through the gap bench's bracket is written as its bottom
BITCELL_BOTTOM_MV = SETTINGS["gap_bitcell_bottom_mv"]
PRINTED_MV = 0.005


def strict_gaps(values, limits):
    """Per corner and netlist, the lowest canary set DRV over the samples less the highest bitcell DRV."""
    groups = group(samples_of(values), limits)
    if not groups:
        raise ReportError(f"no samples of {CANARY_ROW} or {BITCELL_ROW}")
    gaps = [strict_gap(corner, netlist, rows, limits.samples, limits.gap_mv) for (corner, netlist), rows in groups.items()]
    check_against_signoff(gaps, values)
    return sorted(gaps, key=lambda gap: (limits.corners.index(gap.corner), gap.netlist))


# sign-off prints each value to about five figures, so a difference of two printed values may be off
# by 0.01 mV; a population sigma in place of the sample sigma moves the 3 sigma figure by about 1 mV
CHECK_TOLERANCE_MV = 0.05


def check_against_signoff(gaps, values, tolerance_mv=CHECK_TOLERANCE_MV):
    """The paired figures worked out here must equal sign-off's own for the rows drv_gap (the least
    sample) and drv_gap_3sigma (the lower of its two statistics) wherever the values file has them."""
    own = {}
    for value in values:
        if value.row == GAP_ROW and value.sample > 0:
            own.setdefault(("worst", value.corner, value.netlist), []).append(value.value)
        elif value.row == GAP_3SIGMA_ROW and value.sample < 0:
            own.setdefault(("3sigma", value.corner, value.netlist), []).append(value.value)
    for gap in gaps:
        for kind, mine in (("worst", gap.worst_sample_mv), ("3sigma", gap.mean_3sigma_mv)):
            theirs = own.get((kind, gap.corner, gap.netlist))
            if theirs and abs(min(theirs) - mine) > tolerance_mv:
                row = GAP_ROW if kind == "worst" else GAP_3SIGMA_ROW
                raise ReportError(f"{gap.corner} on the {gap.netlist} netlist: the paired samples give "
                                  f"{mine:.2f} mV where sign-off's row {row} gives {min(theirs):.2f} mV")


def not_run(gaps, limits):
    run = {gap.corner for gap in gaps}
    return [corner for corner in limits.corners if corner not in run]


# markdown

def table(gaps, limits):
    lines = [
        "| Corner | Netlist | Samples | Lowest set DRV (mV) | Highest bitcell DRV (mV) | Strict gap (mV) | | "
        "Worst sample gap (mV) | Mean less 3 sigma (mV) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in limits.corners:
        found = [gap for gap in gaps if gap.corner == corner]
        lines += [f"| {gap.corner} | {gap.netlist} | {gap.samples} of {gap.expected} | {gap.lowest_set_mv:.2f} | "
                  f"{gap.highest_bitcell_mv:.2f} | {gap.gap_mv:.2f} | {gap.status} | {gap.worst_sample_mv:.2f} | "
                  f"{gap.mean_3sigma_mv:.2f} |" for gap in found]
        if not found:
            lines.append(f"| {corner} | | 0 of {limits.samples} | | | | not run | | |")
    return lines


def markdown(gaps, limits, source, commit, run="`garvis report`"):
    figures = " and ".join(f"{name} (`{figure}`)" for name, figure in limits.figures.items())
    missing = not_run(gaps, limits)
    lines = [
        "# Strict DRV gap",
        "",
        f"Generated by `garvis report` from {source} against `{limits.path}`, the values of {run} "
        f"at commit {commit}. Do not edit.",
        "",
        "Each corner's lowest canary set DRV over its Monte Carlo samples, less the highest bitcell "
        f"DRV over the same samples, from the rows {figures}. The specification asks for at least "
        f"{limits.gap_mv:g} mV. A corner is judged only when it has all {limits.samples} samples. "
        "The last two columns pair each sample's set with its own bitcell, as the rows drv_gap and "
        "drv_gap_3sigma do: the least of those gaps, and their mean less three sample standard "
        "deviations.",
        "",
    ]
    if missing:
        lines += [f"{len(missing)} of the {len(limits.corners)} corners were not run.", ""]
    lines += table(gaps, limits) + [""]
    bounded = [gap for gap in gaps if gap.bounds]
    if bounded:
        lines += [" ".join(f"At {gap.corner} on the {gap.netlist} netlist, {gap.bounds} of {gap.samples} bitcells "
                           "held both states down to the bottom of the gap bench's bracket." for gap in bounded)
                  + f" Each is written as {BITCELL_BOTTOM_MV:g} mV, a bound that reads its gap smaller than it is."]
    else:
        lines += [f"No bitcell held both states down to {BITCELL_BOTTOM_MV:g} mV, the bottom of the gap bench's "
                  "bracket."]
    return "\n".join(lines) + "\n"


def commit_of(folder="."):
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=folder, capture_output=True,
                            text=True)
    if result.returncode != 0:
        raise ReportError("not in a git work tree, so the report can't name its run")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=folder,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def write(values_paths, limits_path, out_path, run="`garvis report`"):
    limits = read_limits(limits_path)
    values = [value for path in values_paths for value in read_values(path)]
    gaps = strict_gaps(values, limits)
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    sources = ", ".join(f"`{path}`" for path in values_paths)
    Path(out_path).write_text(markdown(gaps, limits, sources, commit_of(), run))
    return gaps
