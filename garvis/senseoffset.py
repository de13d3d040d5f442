"""Input offset of a StrongARM latch of kit devices, the sense threshold that bench pattern states."""

import argparse
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import benches, measure, runner, spice

SUPPLY_V = runner.SUPPLY_V

# devices: width and length in um
PAIRS = {"1/0.5": (1.0, 0.5), "1/0.15": (1.0, 0.15)}
DEVICES = {"tail": (1.0, 0.15), "latch_n": (1.0, 0.15), "latch_p": (1.0, 0.15), "reset": (0.5, 0.15)}
DEVICE_ROLES = (
    ("pair", "input pair", "nfet_01v8", "gates on INP and INN, drains on the internal nodes P and N, sources on TAIL"),
    ("tail", "tail", "nfet_01v8", "gate on CLK"),
    ("latch_n", "latch nfets", "nfet_01v8", "cross-coupled, OUTN and OUTP over P and N"),
    ("latch_p", "latch pfets", "pfet_01v8", "cross-coupled, OUTN and OUTP to VDD"),
    ("reset", "reset", "pfet_01v8", "gates on CLK, one each on OUTN, OUTP, P and N"),
)

SETTINGS = {
    "common_mode_drop_mv": 100,
    "clock_ps": 200,        # clock low, every node reset to VDD, until here
    "edge_ps": 50,
    "decide_ps": 1000,      # decision read this long after the clock starts to rise
    "print_ps": 1,
    "max_step_ps": 2,
    "load_ff": 5,           # on each output
    "top_mv": 150,
    "bottom_mv": -150,
    "steps": 10,            # 300 mV / 2**10 = 0.29 mV
    "records": "sense_search.txt",
    "sweep_step_mv": 1,
    "current_na": 100,      # threshold current per square
    "threshold_record": "threshold.txt",
}

# The deck's own simulator options: at the retention benches' gmin=1e-18 abstol=1e-20 the clock edge stops the
# transient at its first time points with "timestep too small", and ngspice still exits cleanly.
OPTIONS = "gmin=1e-12 abstol=1e-12 reltol=1e-4 method=gear"

# The kit's mismatch term is divided by sqrt(l*w*mult), and mult is used nowhere else in the nfet_01v8 and
# pfet_01v8 subcircuits, so this mult takes a device's mismatch away and leaves its current as it was.
QUIET_MULT = 1e6

SEEDS = 100
MINIMUM_CORNER_SEEDS = 50


class SenseOffsetError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    pair: str
    process: str
    temp: int
    pair_only: bool = False

    @property
    def corner(self):
        return f"{self.process}_{'m' if self.temp < 0 else ''}{abs(self.temp)}"

    @property
    def name(self):
        width, length = PAIRS[self.pair]
        return f"pair_{width:g}x{length:g}_{self.corner}" + ("_pair_only" if self.pair_only else "")

    @property
    def label(self):
        return f"{self.pair}" + (", pair mismatch only" if self.pair_only else "")


POINTS = (Point("1/0.5", "tt", 27), Point("1/0.15", "tt", 27), Point("1/0.5", "ss", -40),
          Point("1/0.5", "fs", 125), Point("1/0.5", "tt", 27, pair_only=True))
PELGROM = Point("1/0.5", "tt", 27)


def resolution_mv(settings=SETTINGS):
    return (settings["top_mv"] - settings["bottom_mv"]) / 2 ** settings["steps"]


def _device(size, mult=1):
    width, length = size
    return {"w": width, "l": length, "mult": mult}


def offset_deck(point, seed, settings=SETTINGS):
    header = spice.header(point.process, point.temp, seed=seed, options=OPTIONS, vdd=SUPPLY_V)
    others = QUIET_MULT if point.pair_only else 1
    devices = {name: _device(size, others) for name, size in DEVICES.items()}
    template = benches.environment().get_template("sense_offset.sp.j2")
    return template.render(header=header, pair=_device(PAIRS[point.pair]), **devices, **settings)


def common_mode_v(settings=SETTINGS):
    return SUPPLY_V - settings["common_mode_drop_mv"] / 1000


def threshold_deck(point, seed, evaluation_ua=None, settings=SETTINGS):
    header = spice.header(point.process, point.temp, seed=seed, options=OPTIONS, vdd=SUPPLY_V)
    template = benches.environment().get_template("sense_threshold.sp.j2")
    return template.render(header=header, pair=_device(PAIRS[point.pair]), sweep_top_v=SUPPLY_V,
                           common_mode_v=f"{common_mode_v(settings):g}", evaluation_ua=evaluation_ua, **settings)


# RECORDS

def read_search(path):
    """A search's records as (differential mV, decision, OUTP V, OUTN V, end ps), in the order run."""
    try:
        table = measure.read_table(path, 5)
    except measure.MeasureError as error:
        raise SenseOffsetError(str(error)) from None
    records = [(float(mv), int(decision), float(outp), float(outn), float(end)) for mv, decision, outp, outn, end
               in table]
    if any(decision not in (0, 1) for _, decision, *_ in table):
        raise SenseOffsetError(f"{path}: a decision is not 0 or 1")
    return records


def offset_from_records(records, supply=SUPPLY_V, settings=SETTINGS):
    """The input offset in mV: the differential at which the latch's decision turns from OUTN to OUTP high.

    The bracket's top must read OUTP high and its bottom OUTN high, each resolved to over half the supply at
    the decision time; every record must come from a transient that ran to that time.
    """
    expected = settings["steps"] + 2
    if len(records) != expected:
        raise SenseOffsetError(f"{len(records)} search records, expected {expected}")
    stop_ps = settings["clock_ps"] + settings["decide_ps"]
    for mv, _, _, _, end_ps in records:
        if abs(end_ps - stop_ps) > 0.5:
            raise SenseOffsetError(f"the transient at {mv:g} mV stopped at {end_ps:g} ps, not {stop_ps} ps")

    (top_mv, top, top_p, top_n, _), (bottom_mv, bottom, bottom_p, bottom_n, _) = records[:2]
    if (top_mv, bottom_mv) != (settings["top_mv"], settings["bottom_mv"]):
        raise SenseOffsetError(f"the bracket ends are {top_mv:g} and {bottom_mv:g} mV, expected "
                               f"{settings['top_mv']} and {settings['bottom_mv']} mV")
    if top == bottom:
        side = "OUTP" if top else "OUTN"
        raise SenseOffsetError(f"not bracketed: {side} is high at both {top_mv:g} and {bottom_mv:g} mV, so the "
                               "offset lies outside the bracket")
    if not top:
        raise SenseOffsetError(f"the decision falls with the differential: OUTN is high at {top_mv:g} mV")
    for mv, outp, outn in ((top_mv, top_p, top_n), (bottom_mv, bottom_p, bottom_n)):
        if abs(outp - outn) < supply / 2:
            raise SenseOffsetError(f"the latch has not resolved at {mv:g} mV: OUTP {outp:g} V, OUTN {outn:g} V")

    try:
        return measure.search_result([(mv, bool(decision)) for mv, decision, *_ in records], resolution_mv(settings))
    except measure.MeasureError as error:
        raise SenseOffsetError(str(error)) from None


def read_device(path, columns):
    """One device's record: threshold mV and current uA, with the gate mV at the evaluation current in three."""
    try:
        table = measure.read_table(path, columns)
    except measure.MeasureError as error:
        raise SenseOffsetError(str(error)) from None
    if len(table) != 1:
        raise SenseOffsetError(f"{path}: {len(table)} records, expected one")
    return tuple(float(value) for value in table[0])


# RUNS

def run_offset(point, seed, folder, settings=SETTINGS):
    folder = runner.fresh(folder)
    what = f"{point.name} seed {seed if seed is not None else 'none'}"
    try:
        spice.run(offset_deck(point, seed, settings), folder)
        return offset_from_records(read_search(folder / settings["records"]), settings=settings)
    except (spice.SpiceError, SenseOffsetError) as error:
        raise SenseOffsetError(f"{what}: {error}, see {folder / 'run.log'}") from None


def run_device(point, seed, folder, evaluation_ua=None, settings=SETTINGS):
    folder = runner.fresh(folder)
    try:
        spice.run(threshold_deck(point, seed, evaluation_ua, settings), folder)
        return read_device(folder / settings["threshold_record"], 2 if evaluation_ua is None else 3)
    except (spice.SpiceError, SenseOffsetError) as error:
        what = f"one device seed {seed if seed is not None else 'none'}"
        raise SenseOffsetError(f"{what}: {error}, see {folder / 'run.log'}") from None


def _offset(arguments):
    return run_offset(*arguments)


def _device_run(arguments):
    return run_device(*arguments)


def offsets(point, seeds, folder, workers, progress=print):
    """Offsets in mV by seed, with the one without mismatch under the key None, and the wall time in s."""
    folder = Path(folder)
    started = time.monotonic()
    arguments = {seed: (point, seed, folder / f"seed_{seed}") for seed in seeds}
    arguments[None] = (point, None, folder / "nominal")
    found = runner.parallel(_offset, arguments, workers, SenseOffsetError, progress, point.name, reports=4)
    return found, time.monotonic() - started


def devices(point, seeds, folder, workers):
    """One input device alone over seeds: its threshold and its gate voltage at the evaluation current, the
    current that the device without mismatch draws with its gate at the common mode and its drain at VDD."""
    folder = Path(folder)
    nominal_mv, evaluation_ua = run_device(point, None, folder / "nominal")
    arguments = {seed: (point, seed, folder / f"seed_{seed}", f"{evaluation_ua:g}") for seed in seeds}
    found = runner.parallel(_device_run, arguments, workers, SenseOffsetError)
    thresholds = [found[seed][0] for seed in seeds]
    gates = [found[seed][2] for seed in seeds]
    return {"nominal_mv": nominal_mv, "evaluation_ua": evaluation_ua, "threshold": summary(thresholds, seeds),
            "gate": summary(gates, seeds), "slope": float(np.polyfit(thresholds, gates, 1)[0])}


def check_mismatch(point, folder, workers):
    """Seeds 1 and 2 must give offsets apart by more than the search's resolution, or mismatch is not on."""
    found = runner.parallel(_offset, {seed: (point, seed, Path(folder) / f"seed_{seed}") for seed in (1, 2)},
                            workers, SenseOffsetError)
    if abs(found[1] - found[2]) <= resolution_mv():
        raise SenseOffsetError(f"{point.name}: seeds 1 and 2 give {found[1]:.2f} and {found[2]:.2f} mV, so the "
                               "kit's mismatch is not on")
    return found


def summary(values, seeds):
    """Mean, sample sigma, the worst offset by magnitude with its seed, and 6 sigma, all in mV."""
    if len(values) != len(seeds) or len(values) < 2:
        raise SenseOffsetError(f"{len(values)} offsets for {len(seeds)} seeds, at least two needed")
    array = np.asarray(values, dtype=float)
    worst = int(np.argmax(np.abs(array)))
    sigma = float(np.std(array, ddof=1))
    return {"mean": float(np.mean(array)), "sigma": sigma, "worst": float(array[worst]), "worst_seed": seeds[worst],
            "six_sigma": 6 * sigma, "count": len(values)}


def kit_sigma_mv(width, length, models=None):
    """The threshold sigma of one nfet_01v8 by the kit's own formula, from its coefficient in models_global."""
    models = models or spice.models_folder()
    text = (Path(models) / "continuous" / "models_global.spice").read_text()
    found = re.search(r"sw_mm_vth0_sky130_fd_pr__nfet_01v8\s*=\s*([-+0-9.eE]+)", text)
    if not found:
        raise SenseOffsetError("the kit's nfet_01v8 mismatch coefficient is missing from models_global.spice")
    # geometry factors of delvto in the nfet_01v8 subcircuit of continuous/models_fet.spice
    shape = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return 1000 * float(found.group(1)) * shape / math.sqrt(width * length)


# REPORT

def commit():
    from .cli import _commit
    return _commit()


def _sizes(size):
    return f"{size[0]:g}/{size[1]:g}"


def correlation(first, second):
    seeds = sorted(set(first) & set(second))
    return float(np.corrcoef([first[seed] for seed in seeds], [second[seed] for seed in seeds])[0, 1])


def csv_text(results):
    lines = ["point,seed,offset_mv"]
    for point, found in results.items():
        lines += [f"{point.name},{seed},{value:.4f}" for seed, value in sorted(found["offsets"].items())]
    return "\n".join(lines) + "\n"


def design_lines(settings=SETTINGS):
    lines = ["## Design", "", "| device | model | W/L (um) | connection |", "|---|---|---|---|"]
    pair_sizes = " or ".join(_sizes(size) for size in PAIRS.values())
    for key, name, model, connection in DEVICE_ROLES:
        size = pair_sizes if key == "pair" else _sizes(DEVICES[key])
        lines.append(f"| {name} | sky130_fd_pr__{model} | {size} | {connection} |")
    lines += ["", f"The supply is {SUPPLY_V:g} V and both inputs sit at {common_mode_v(settings):g} V common mode, as "
              "precharged bitlines a little discharged. The clock is low for "
              f"{settings['clock_ps']} ps, with every node reset to VDD, and then rises in {settings['edge_ps']} ps. "
              f"Each output carries {settings['load_ff']} fF. The decision is the sign of OUTP minus OUTN "
              f"{settings['decide_ps']} ps after the clock starts to rise, and OUTP high means INP was read as the "
              f"higher input. The decks use `{OPTIONS}`, since at the project's default options the clock edge "
              "stops the transient at its first time points.", ""]
    return lines


def method_lines(settings=SETTINGS):
    return ["## Method", "",
            f"- Each seed is one ngspice run at its corner with the kit's mismatch on. Inside one control block the "
            f"run decides at both bracket ends, {settings['top_mv']} and {settings['bottom_mv']} mV, and then "
            f"bisects the input differential in {settings['steps']} steps, to {resolution_mv(settings):.2f} mV.",
            "- The offset is the middle of the narrowest pair of differentials that the latch decides apart. A "
            "seed whose bracket ends agree, whose ends have not resolved to over half the supply, or whose "
            "transient stopped early fails the whole run.",
            "- Seeds 1 and 2 of the first case run first and must give different offsets, or the run stops with "
            "the mismatch taken as off. A run without mismatch at each point gives the ideal latch's offset.",
            f"- The pair-only case gives every device but the input pair mult={QUIET_MULT:g}. The kit divides its "
            "mismatch term by sqrt(l w mult) and uses mult nowhere else, so those devices keep their currents and "
            "lose their mismatch.", ""]


def result_lines(results):
    lines = ["## Results", "",
             "| input pair (um) | corner | seeds | without mismatch (mV) | mean (mV) | sigma (mV) | worst (mV) | "
             "6 sigma (mV) | wall time (s) |", "|---|---|---|---|---|---|---|---|---|"]
    for point, found in results.items():
        figures = found["summary"]
        lines.append(f"| {point.label} | {point.corner} | {figures['count']} | {found['nominal']:.2f} | "
                     f"{figures['mean']:.2f} | {figures['sigma']:.2f} | {figures['worst']:.2f} (seed "
                     f"{figures['worst_seed']}) | {figures['six_sigma']:.1f} | {found['seconds']:.0f} |")
    errors = max(abs(found["summary"]["mean"]) / (found["summary"]["sigma"] / math.sqrt(found["summary"]["count"]))
                 for found in results.values())
    paragraph = f"Every mean lies within {errors:.1f} standard errors of zero, as a symmetric latch's should."
    others = [point for point in results if point.pair == PELGROM.pair and not point.pair_only and point != PELGROM]
    if others:
        found = " and ".join(f"{correlation(results[PELGROM]['offsets'], results[point]['offsets']):.3f} at "
                             f"{point.corner}" for point in others)
        paragraph += (" The kit's mismatch term does not depend on the corner and the corners share their seeds, so "
                      "the corners' samples are not independent. "
                      f"The offsets of the {PELGROM.pair} um pair correlate with those at {PELGROM.corner} by {found}, "
                      "and the corners differ mainly in how strongly the latch turns the same mismatch into offset.")
    return lines + ["", paragraph, ""]


def pelgrom_lines(results, device, kit_mv, settings=SETTINGS):
    base = results[PELGROM]["summary"]["sigma"]
    only = next((found["summary"]["sigma"] for point, found in results.items()
                 if point.pair_only and point.pair == PELGROM.pair and point.corner == PELGROM.corner), None)
    threshold, gate = device["threshold"], device["gate"]
    estimate = math.sqrt(2) * threshold["sigma"]
    biased = math.sqrt(2) * gate["sigma"]
    width, length = PAIRS[PELGROM.pair]
    current = device["evaluation_ua"]
    lines = ["## Pelgrom comparison", "",
             f"A single nfet_01v8 of {PELGROM.pair} um was run alone in a DC deck at {PELGROM.corner} over the same "
             f"{threshold['count']} seeds, with its drain at VDD. Its threshold is taken as the gate voltage at "
             f"{settings['current_na']} nA per square. We also took the gate voltage at which it draws {current:.1f} uA, "
             f"the current of the device without mismatch with its gate at the {common_mode_v(settings):g} V common "
             "mode, where the input pair starts the evaluation. The offset of a pair is about sqrt(2) times the "
             "sigma of one device.", "",
             "| figure | sigma (mV) | latch over figure |", "|---|---|---|",
             f"| one device's threshold, by the kit's formula for {width:g}/{length:g} um | {kit_mv:.2f} | |",
             f"| one device's threshold, measured (mean {threshold['mean']:.1f} mV, {device['nominal_mv']:.1f} mV "
             f"without mismatch) | {threshold['sigma']:.2f} | |",
             f"| one device's gate voltage at {current:.1f} uA, measured | {gate['sigma']:.2f} | |",
             f"| Pelgrom estimate from the threshold, sqrt(2) times its sigma | {estimate:.2f} | {base / estimate:.2f} |",
             f"| Pelgrom estimate from the gate voltage at {current:.1f} uA | {biased:.2f} | {base / biased:.2f} |"]
    if only is not None:
        lines.append(f"| latch offset, the input pair's mismatch only | {only:.2f} | |")
    lines += [f"| latch offset, every device's mismatch | {base:.2f} | |", "",
              f"The latch's offset sigma at {PELGROM.corner} is {base / estimate:.2f} times the Pelgrom estimate from "
              f"the threshold, so the input pair alone does not set it."]
    if only is not None:
        rest = math.sqrt(max(base ** 2 - only ** 2, 0.0))
        overdrive = common_mode_v(settings) - device["nominal_mv"] / 1000
        lines += ["",
                  f"With the input pair's mismatch alone the latch's sigma is {only:.2f} mV, {only / estimate:.2f} "
                  f"times the estimate from the threshold and {only / biased:.2f} times the one from the gate voltage "
                  f"at the evaluation current. At that current a seed's gate voltage moves {device['slope']:.2f} times "
                  "as far as its threshold, so the estimate taken at the pair's own bias is the one to compare.", "",
                  f"The other devices add {rest:.1f} mV in quadrature. We did not split that share by device. A likely "
                  f"reason for its size is the input pair's overdrive of about {overdrive:.1f} V at this common mode, "
                  "which gives the pair little gm for its current, so the latch and tail devices' mismatch is hardly "
                  "divided down when it is referred to the input."]
    return lines + [""]


def report(results, device, command, made_at, workers, wall_s, kit_mv):
    lines = ["# Sense amplifier input offset", "",
             f"Made by `{command}` at commit {made_at}, in {wall_s / 60:.1f} min on {workers} workers.", "",
             "Bench pattern judges a read bit wrong when the bitline differential at the sense time is under a "
             "threshold. The threshold stands for the input offset of the clocked sense amplifier that would read "
             "those bitlines, so we measured the offset of a StrongARM latch built of kit devices under the kit's "
             "mismatch.", ""]
    lines += design_lines() + method_lines() + result_lines(results) + pelgrom_lines(results, device, kit_mv)
    cases = {point: found for point, found in results.items() if point.pair == PELGROM.pair and not point.pair_only}
    worst = max(cases, key=lambda point: cases[point]["summary"]["six_sigma"])
    lines += ["## Threshold", "",
              f"The pattern bench's threshold must cover {cases[worst]['summary']['six_sigma']:.0f} mV, 6 sigma of the "
              f"offset of the {PELGROM.pair} um input pair at its worst corner, {worst.corner}."]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m garvis.senseoffset")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--seeds", type=int, default=SEEDS, help="seeds at tt_27, from 1")
    parser.add_argument("--corner-seeds", type=int, default=SEEDS, help="seeds at ss_m40 and fs_125, from 1")
    parser.add_argument("--out", default="build/sense_offset")
    parser.add_argument("--report", default="runs/sense_offset.md")
    arguments = parser.parse_args(argv)
    given = " ".join(sys.argv[1:] if argv is None else argv)
    command = f"python -m garvis.senseoffset{' ' + given if given else ''}"
    made_at = commit()
    started = time.monotonic()
    try:
        if arguments.seeds < 2:
            raise SenseOffsetError("at least two seeds are needed for a sigma")
        if arguments.corner_seeds < MINIMUM_CORNER_SEEDS:
            raise SenseOffsetError(f"at least {MINIMUM_CORNER_SEEDS} seeds are needed at the other corners")
        folder = runner.fresh(arguments.out)
        first = check_mismatch(POINTS[0], folder / "mismatch_check", arguments.workers)
        print(f"mismatch check, {POINTS[0].name}: seed 1 {first[1]:.2f} mV, seed 2 {first[2]:.2f} mV")

        results = {}
        for point in POINTS:
            count = arguments.seeds if point.corner == "tt_27" else arguments.corner_seeds
            seeds = list(range(1, count + 1))
            found, seconds = offsets(point, seeds, folder / point.name, arguments.workers)
            nominal = found.pop(None)
            figures = summary([found[seed] for seed in seeds], seeds)
            results[point] = {"nominal": nominal, "offsets": found, "summary": figures, "seconds": seconds}
            print(f"{point.name}: mean {figures['mean']:.2f} mV, sigma {figures['sigma']:.2f} mV, worst "
                  f"{figures['worst']:.2f} mV (seed {figures['worst_seed']})")
        (folder / "offsets.csv").write_text(csv_text(results))

        device = devices(PELGROM, list(range(1, arguments.seeds + 1)), folder / "device", arguments.workers)
        kit_mv = kit_sigma_mv(*PAIRS[PELGROM.pair])
        print(f"one device: threshold sigma {device['threshold']['sigma']:.2f} mV, gate sigma at "
              f"{device['evaluation_ua']:g} uA {device['gate']['sigma']:.2f} mV")

        lines = report(results, device, command, made_at, arguments.workers, time.monotonic() - started, kit_mv)
        Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.report).write_text("\n".join(lines) + "\n")
    except (SenseOffsetError, runner.RunError, spice.SpiceError, OSError) as error:
        print(f"garvis.senseoffset: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
