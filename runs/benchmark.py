"""garvis characterise against signoff sim on the same benches, sizing and corners, timed one after the other."""

import argparse
import csv
import subprocess
import sys
import time
from pathlib import Path

from garvis import spec

SIGNOFF_VALUES = Path("build/signoff/bitcell.sim.hold+read+write+drv/spec/values.csv")
SIGNOFF_COMMAND = ["signoff", "sim", "signoff/bitcell.toml", "hold", "read", "write", "drv", "--schematic"]
ROWS = {"hold_snm": "hold", "read_snm": "read", "write_trip": "write", "drv_corners": "drv"}
AGREEMENT_MV = 2.0


class BenchmarkError(RuntimeError):
    pass


def timed(command, log):
    started = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - started
    if result.returncode != 0:
        raise BenchmarkError(f"{' '.join(command)} exited {result.returncode}, see {log}")
    return seconds


def _read(path, parse):
    found = {}
    try:
        with open(path) as handle:
            for number, line in enumerate(csv.DictReader(handle), 2):
                key, value = parse(line)
                if key in found:
                    raise BenchmarkError(f"{path}, line {number}: {key} appears twice")
                found[key] = value
    except FileNotFoundError:
        raise BenchmarkError(f"{path}: not found") from None
    except (KeyError, ValueError, TypeError, AttributeError) as error:
        raise BenchmarkError(f"{path}, line {number}: cannot read it ({error!r})") from None
    if not found:
        raise BenchmarkError(f"{path}: no figures")
    return found


def _signoff_line(line):
    where = line["where"].split(" sample ")
    return (line["row"], where[0], int(where[1]) if len(where) == 2 else 0), float(line["value"])


def _garvis_line(line):
    return (line["bench"], line["corner"], int(line["seed"])), float(line["value_mv"])


def signoff_values(path):
    """(row, corner, sample) -> mV from sign-off's values file; sample 0 without mismatch."""
    return _read(path, _signoff_line)


def garvis_values(path):
    """(bench, corner, seed) -> mV from garvis characterise --values; seed 0 without mismatch."""
    return _read(path, _garvis_line)


def comparisons(signoff, garvis, limits):
    """Each row at tt_27 and at its worst corner by sign-off's figures, and the worst DRV sample."""
    lines = []
    for row, bench in ROWS.items():
        corners = [corner.name for corner in limits.corners]
        try:
            figures = {corner: signoff[(row, corner, 0)] for corner in corners}
            ours = {corner: garvis[(bench, corner, 0)] for corner in corners}
        except KeyError as error:
            raise BenchmarkError(f"no figure for {error.args[0]}") from None
        worst = (max if row == "drv_corners" else min)(figures, key=figures.get)
        for corner in dict.fromkeys(["tt_27", worst]):
            lines.append((row, corner, figures[corner], ours[corner]))
    samples = {key[2]: value for key, value in signoff.items() if key[0] == "drv_mc"}
    found = {key[2]: value for key, value in garvis.items() if key[0] == "drv" and key[2] > 0}
    if sorted(samples) != sorted(found) or not samples:
        raise BenchmarkError(f"sign-off has {len(samples)} drv samples and garvis {len(found)}")
    seed = max(samples, key=samples.get)
    lines.append(("drv_mc", f"tt_27 sample {seed}, the worst", samples[seed], found[seed]))
    return lines


def every_figure(signoff, garvis):
    """(row, corner, sample, sign-off mV, garvis mV) for every figure of sign-off's that garvis also has."""
    found = []
    for (row, corner, sample), value in sorted(signoff.items()):
        bench = "drv" if row == "drv_mc" else ROWS.get(row)
        if bench and (bench, corner, sample) in garvis:
            found.append((row, corner, sample, value, garvis[(bench, corner, sample)]))
    if not found:
        raise BenchmarkError("the two runs have no figure in common")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="runs/benchmark.md")
    parser.add_argument("--folder", default="build/benchmark")
    parser.add_argument("--characterisation", default="runs/characterisation.md")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    limits = spec.load()

    signoff_s = timed(SIGNOFF_COMMAND, folder / "signoff.log")
    characterise = [sys.executable, "-m", "garvis", "characterise", "--samples", "50",
                    "--folder", str(folder / "runs"), "--out", arguments.characterisation,
                    "--values", str(folder / "values.csv")]
    garvis_s = timed(characterise, folder / "garvis.log")

    signoff, garvis = signoff_values(SIGNOFF_VALUES), garvis_values(folder / "values.csv")
    rows = comparisons(signoff, garvis, limits)
    common = every_figure(signoff, garvis)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    row, corner, sample, first, second = max(common, key=lambda item: abs(item[4] - item[3]))
    worst = abs(second - first)
    where = f"{corner} sample {sample}" if sample else corner
    lines = ["# Sizer runs against sign-off's", "",
             f"Made by `make benchmark` (runs/benchmark.py) at commit {commit}, one command after the other on the "
             "same machine, each with every core. Both ran bench hold, read, write and drv at the 15 corners "
             "without mismatch and bench drv at 50 fixed seeds at tt_27, on the schematic of the same sizing.", "",
             "| command | wall time (s) |", "|---|---|",
             f"| `{' '.join(SIGNOFF_COMMAND)}` | {signoff_s:.1f} |",
             f"| `garvis characterise --samples 50` | {garvis_s:.1f} |", "",
             f"The sizer's runs took {signoff_s / garvis_s:.2f} times less wall time.", "",
             "| row | where | signoff sim (mV) | garvis characterise (mV) | difference (mV) |",
             "|---|---|---|---|---|"]
    lines += [f"| {row} | {where} | {signoff:.2f} | {garvis:.2f} | {garvis - signoff:+.2f} |"
              for row, where, signoff, garvis in rows]
    verdict = "within" if worst <= AGREEMENT_MV else "outside"
    lines += ["", f"The table shows each row at tt_27 and at its worst corner, and the worst DRV sample. All "
              f"{len(common)} figures that the two runs have in common were compared, and the largest difference is "
              f"{worst:.2f} mV ({row} at {where}), {verdict} the {AGREEMENT_MV:g} mV allowed."]
    Path(arguments.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if worst <= AGREEMENT_MV else 1


if __name__ == "__main__":
    sys.exit(main())
