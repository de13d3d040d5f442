"""Statistical DRV model: the worst retention supply of N cells from hold SNM samples at one supply."""

import argparse
import csv
import math
import re
import statistics
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.special import erfcinv

COLUMNS = ("corner", "seed", "state0_mv", "state1_mv", "drv_mv", "reference_low_mv", "snm_low_mv",
           "reference_high_mv", "snm_high_mv")
VOLTAGE_COLUMNS = COLUMNS[2:]
CORNER = re.compile(r"[a-z]{2}_m?\d+")
DRV_TOLERANCE_MV = 0.01
FIT_COUNT = 200
LEAST_COUNT = 10
SIZES = (50, 256, 2000, 16384, 131072)
ERROR_SIZES = (50, 2000)


class DrvModelError(ValueError):
    pass


@dataclass(frozen=True)
class Sample:
    corner: str
    seed: int
    state0_mv: float
    state1_mv: float
    drv_mv: float
    reference_low_mv: float
    snm_low_mv: float
    reference_high_mv: float
    snm_high_mv: float


@dataclass(frozen=True)
class Model:
    mu0_mv: float
    sigma0_mv: float
    k: float              # mV of SNM per mV of supply, from the regression of DRV on SNM at V0
    k_two_point: float    # median of the samples' slopes between the two reference supplies
    v0_mv: float
    count: int


# samples file

def read_samples(path):
    path = Path(path)
    if not path.is_file():
        raise DrvModelError(f"{path}: sample file not found")
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except (UnicodeDecodeError, csv.Error) as error:
        raise DrvModelError(f"{path}: not a readable CSV file ({error})") from None
    if not rows:
        raise DrvModelError(f"{path}: the file is empty")

    header = rows[0]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise DrvModelError(f"{path}: missing column {', '.join(missing)}")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise DrvModelError(f"{path}: column {', '.join(repeated)} given more than once")
    positions = {name: header.index(name) for name in COLUMNS}

    samples_by_corner = {}
    lines = {}
    for number, fields in enumerate(rows[1:], 2):
        source = f"{path}:{number}"
        if len(fields) != len(header):
            raise DrvModelError(f"{source}: expected {len(header)} fields, got {len(fields)}")
        sample = read_sample({name: fields[position] for name, position in positions.items()}, source)
        key = sample.corner, sample.seed
        if key in lines:
            raise DrvModelError(f"{source}: {sample.corner} seed {sample.seed} already given on line {lines[key]}")
        lines[key] = number
        samples_by_corner.setdefault(sample.corner, []).append(sample)
    if not samples_by_corner:
        raise DrvModelError(f"{path}: no samples")

    for samples in samples_by_corner.values():
        reference_supplies_mv(samples)
        samples.sort(key=lambda sample: sample.seed)
    return samples_by_corner


def read_sample(texts, source):
    """One row of the samples file as a Sample, from its fields by column name."""
    if not CORNER.fullmatch(texts["corner"]):
        raise DrvModelError(f"{source}: cannot read the corner {texts['corner']!r}")
    try:
        seed = int(texts["seed"])
    except ValueError:
        raise DrvModelError(f"{source}: seed is not an integer: {texts['seed']!r}") from None
    if seed < 1:
        raise DrvModelError(f"{source}: seed must be positive, got {seed}")

    voltages = {}
    for name in VOLTAGE_COLUMNS:
        text = texts[name]
        if not text.strip():
            raise DrvModelError(f"{source}: {name} is empty")
        try:
            value = float(text)
        except ValueError:
            raise DrvModelError(f"{source}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise DrvModelError(f"{source}: {name} is not finite: {text!r}")
        voltages[name] = value

    sample = Sample(texts["corner"], seed, **voltages)
    higher_mv = max(sample.state0_mv, sample.state1_mv)
    if abs(sample.drv_mv - higher_mv) > DRV_TOLERANCE_MV:
        raise DrvModelError(f"{source}: drv_mv {sample.drv_mv} is not the higher state, {higher_mv}")
    if not sample.reference_low_mv < sample.reference_high_mv:
        raise DrvModelError(f"{source}: reference_low_mv {sample.reference_low_mv} is not under "
                            f"reference_high_mv {sample.reference_high_mv}")
    return sample


def reference_supplies_mv(samples):
    """The two reference supplies, which every sample of a corner shares."""
    found = {(sample.reference_low_mv, sample.reference_high_mv) for sample in samples}
    if len(found) != 1:
        raise DrvModelError(f"{samples[0].corner}: the samples differ in their reference supplies "
                            f"(low, high) {sorted(found)}")
    return found.pop()


# model

def n_cell_z(n, probability):
    """Standard normal quantile that the largest of n independent draws stays under with the probability."""
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 1:
        raise DrvModelError(f"the cell count must be a positive integer, got {n!r}")
    if not 0 < probability < 1:
        raise DrvModelError(f"the probability must lie strictly between 0 and 1, got {probability!r}")

    # take 1 - p**(1/n) through expm1, since for a large array p**(1/n) lies within a few ulps of 1
    # and the plain difference keeps only a few digits
    tail = -math.expm1(math.log(probability) / n)
    return math.sqrt(2) * float(erfcinv(2 * tail))


def worst_drv_mv(model, n, probability):
    return model.v0_mv + (model.sigma0_mv * n_cell_z(n, probability) - model.mu0_mv) / model.k


def fit(samples, count=FIT_COUNT):
    if not LEAST_COUNT <= count <= FIT_COUNT:
        raise DrvModelError(f"a fit takes between {LEAST_COUNT} and {FIT_COUNT} samples, asked for {count}")
    corners = sorted({sample.corner for sample in samples})
    if len(corners) > 1:
        raise DrvModelError(f"one fit takes the samples of one corner, got {', '.join(corners)}")
    used = sorted(samples, key=lambda sample: sample.seed)[:count]
    if len(used) < LEAST_COUNT:
        where = corners[0] if corners else "no corner"
        raise DrvModelError(f"{where}: {len(used)} samples, a fit needs at least {LEAST_COUNT}")

    low_mv, high_mv = reference_supplies_mv(used)
    snm_mv = np.array([sample.snm_low_mv for sample in used])
    drv_mv = np.array([sample.drv_mv for sample in used])
    sigma0_mv = float(np.std(snm_mv, ddof=1))
    if not sigma0_mv > 0:
        raise DrvModelError(f"{corners[0]}: SNM at {low_mv} mV has no spread over {len(used)} samples")

    # V0 stays fixed at the supply where every snm_low_mv was measured, so the line passes through
    # (0, V0) where mu0 and sigma0 hold. A fitted intercept would drift with the bend of SNM below V0.
    slope = float(np.dot(snm_mv, drv_mv - low_mv) / np.dot(snm_mv, snm_mv))
    if not slope < 0:
        raise DrvModelError(f"{corners[0]}: DRV does not fall as SNM at {low_mv} mV rises "
                            f"(slope {slope:.4g} mV/mV)")

    two_point = statistics.median((sample.snm_high_mv - sample.snm_low_mv) / (high_mv - low_mv)
                                  for sample in used)
    return Model(float(np.mean(snm_mv)), sigma0_mv, -1 / slope, two_point, low_mv, len(used))


# Monte Carlo

def worst_of(values):
    """The highest value and its position."""
    values = list(values)
    if not values:
        raise DrvModelError("no DRV values to take the worst of")
    for value in values:
        if not math.isfinite(value):
            raise DrvModelError(f"a DRV value is not finite: {value!r}")
    index = max(range(len(values)), key=values.__getitem__)
    return values[index], index


def monte_carlo_worst(samples, n):
    """The worst DRV of the first n seeds and the seed that gives it."""
    ordered = sorted(samples, key=lambda sample: sample.seed)[:n]
    drv_mv, index = worst_of(sample.drv_mv for sample in ordered)
    return drv_mv, ordered[index].seed


def error_pct(model_mv, monte_carlo_mv):
    if monte_carlo_mv == 0:
        raise DrvModelError("a Monte Carlo DRV of 0 mV leaves the model's error undefined")
    return 100 * (model_mv - monte_carlo_mv) / monte_carlo_mv


# report

def report(samples_by_corner, model_by_corner, probability, sizes=SIZES):
    if probability == 0.5:
        meaning = ("the median of the worst of N cells (p = 0.5), the fair comparison with a single Monte "
                   "Carlo draw of N cells")
    else:
        meaning = f"the DRV that the worst of N cells stays under with probability {probability:g}"
    lines = ["# DRV model against Monte Carlo", "",
             f"Each corner is fitted on its first {FIT_COUNT} seeds at most. mu0 and sigma0 are the mean and "
             "sample standard deviation of hold SNM at the lower reference supply V0, and k is the slope of SNM "
             "against supply from the regression of each sample's DRV on its SNM at V0. The model's DRV is "
             f"{meaning}. The Monte Carlo figure is the worst DRV of the first N seeds, and the model's error is "
             "the model less Monte Carlo, over Monte Carlo.", ""]

    for corner, samples in samples_by_corner.items():
        if corner not in model_by_corner:
            raise DrvModelError(f"{corner}: no fitted model")
        lines += corner_report(corner, samples, model_by_corner[corner], probability, sizes)
    return lines


def corner_report(corner, samples, model, probability, sizes):
    lines = [f"## {corner}", "",
             f"Fitted on the first {model.count} of {len(samples)} seeds at V0 = {model.v0_mv:.2f} mV. "
             f"mu0 = {model.mu0_mv:.2f} mV and sigma0 = {model.sigma0_mv:.2f} mV. k = {model.k:.4f} mV/mV by "
             f"regression and {model.k_two_point:.4f} mV/mV as the median two-point slope.", "",
             "| N | model DRV (mV) | Monte Carlo worst (mV) | seed |",
             "|---|---|---|---|"]
    for n in sizes:
        model_mv = worst_drv_mv(model, n, probability)
        if n <= len(samples):
            worst_mv, seed = monte_carlo_worst(samples, n)
            lines.append(f"| {n} | {model_mv:.2f} | {worst_mv:.2f} | {seed} |")
        else:
            lines.append(f"| {n} | {model_mv:.2f} | | |")

    found = []
    missing = []
    for n in ERROR_SIZES:
        if n <= len(samples):
            error = error_pct(worst_drv_mv(model, n, probability), monte_carlo_worst(samples, n)[0])
            found.append(f"{error:+.1f}% at N = {n}")
        else:
            missing.append(f"N = {n}")
    sentences = []
    if found:
        sentences.append(f"The model's error is {' and '.join(found)}.")
    if missing:
        sentences.append(f"{' and '.join(missing)} exceed the {len(samples)} samples and have no Monte Carlo "
                         "figure.")
    return lines + ["", " ".join(sentences), ""]


def write(lines, path):
    try:
        Path(path).write_text("\n".join(lines) + "\n")
    except OSError as error:
        raise DrvModelError(f"{path}: cannot write the report ({error})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m garvis.drvmodel",
                                     description="Fits the statistical DRV model at every corner of a sample file.")
    parser.add_argument("--samples", default="runs/drv_mc2000.csv")
    parser.add_argument("--out", default="runs/drv_model.md")
    parser.add_argument("--probability", type=float, default=0.5)
    arguments = parser.parse_args(argv)

    try:
        samples_by_corner = read_samples(arguments.samples)
        start = time.perf_counter()
        model_by_corner = {corner: fit(samples) for corner, samples in samples_by_corner.items()}
        fit_s = time.perf_counter() - start
        lines = report(samples_by_corner, model_by_corner, arguments.probability)
        lines += [f"Fitted {len(model_by_corner)} corners from `{arguments.samples}` in {1000 * fit_s:.1f} ms."]
        write(lines, arguments.out)
    except DrvModelError as error:
        print(f"drvmodel: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
