"""Canary configuration: the header size and the eight VCTRL levels from measured canary and bitcell DRVs."""

import dataclasses
import hashlib
import json
import math
import statistics
from dataclasses import dataclass
from pathlib import Path

from . import benches, characterise, design, drvmodel, montecarlo, netlist, runner

LIMIT_MV = 30              # least gap of the locked rows drv_gap and drv_gap_3sigma
STEP_LIMIT_MV = 10         # least step between neighbouring sets, the canary_step row
LEVEL_GRID_MV = 5
# a canary bench figure is good to its bisection step, so a step between two sets can read up to two
# steps short of its true value
CANARY_RESOLUTION_MV = (benches.SETTINGS["canary_top_mv"] - benches.SETTINGS["canary_bottom_mv"]) \
    / 2 ** benches.SETTINGS["canary_steps"]
TABLE_GRID_MV = tuple(range(0, 800, 50))
SETS_PER_RUN = design.CANARY_SETS


class ConfigureError(RuntimeError):
    pass


# MEASURED TABLES

@dataclass(frozen=True)
class Table:
    """Nominal set DRV against VCTRL at each corner, for one header."""
    header: design.Device
    vctrl_mv: tuple
    drv_mv: dict            # corner name -> set DRV at each level of vctrl_mv

    def set_drv(self, corner, vctrl_mv):
        """The set DRV at a level between two measured ones, by linear interpolation."""
        if corner not in self.drv_mv:
            raise ConfigureError(f"header {_label(self.header)}: no canary DRVs at {corner}")
        levels, drvs = self.vctrl_mv, self.drv_mv[corner]
        if not levels[0] <= vctrl_mv <= levels[-1]:
            raise ConfigureError(f"header {_label(self.header)}: VCTRL {vctrl_mv:g} mV lies outside the measured "
                                 f"{levels[0]:g} to {levels[-1]:g} mV")
        for index in range(len(levels) - 1):
            low, high = levels[index], levels[index + 1]
            if low <= vctrl_mv <= high:
                share = (vctrl_mv - low) / (high - low)
                return drvs[index] + share * (drvs[index + 1] - drvs[index])
        raise ConfigureError(f"header {_label(self.header)}: VCTRL grid is not rising")


@dataclass(frozen=True)
class Offsets:
    """How far the paired gap rows lie from the nominal set DRV at one corner, both negative in practice.

    worst_mv is the least paired gap of the samples, sigma3_mv the mean less three sample sigma of the gaps,
    each less the nominal set DRV of the same header and level.
    """
    corner: str
    header: design.Device
    vctrl_mv: float
    nominal_set_mv: float
    worst_mv: float
    sigma3_mv: float
    worst_bitcell_mv: float
    samples: int


def _label(header):
    return f"{header.w:g}/{header.l:g}"


def offsets_from(corner, header, vctrl_mv, nominal_set_mv, pairs):
    """Offsets from (set DRV, bitcell DRV) pairs of one corner's samples."""
    if len(pairs) < 2:
        raise ConfigureError(f"{corner}: {len(pairs)} samples, the 3 sigma offset needs at least 2")
    for set_mv, bitcell_mv in pairs:
        if not (math.isfinite(set_mv) and math.isfinite(bitcell_mv)):
            raise ConfigureError(f"{corner}: a sample's DRV is not finite: {(set_mv, bitcell_mv)!r}")
    gaps = [set_mv - bitcell_mv for set_mv, bitcell_mv in pairs]
    sigma3 = statistics.mean(gaps) - 3 * statistics.stdev(gaps)
    return Offsets(corner, header, vctrl_mv, nominal_set_mv, min(gaps) - nominal_set_mv, sigma3 - nominal_set_mv,
                   max(bitcell for _, bitcell in pairs), len(pairs))


# RUNS

def header_sizing(sizing, header):
    return dataclasses.replace(sizing, header=header)


def _canary_run(arguments):
    folder, corner, levels, sizing, root = arguments
    settings = [f"{value / 1000:g}" for value in levels]
    try:
        found = runner.simulate("canary", folder, corner.process, corner.temp, sizing=sizing, root=root,
                                vctrl_settings=settings)
    except (runner.RunError, runner.spice.SpiceError) as error:
        raise ConfigureError(f"canary at {corner.name}: {error}") from None
    return [found[f"drv_{index}_mv"] for index in range(len(levels))]


def measure_tables(sizing, headers, corners, folder, workers, grid_mv=TABLE_GRID_MV, progress=None):
    """Runs bench canary without mismatch on the schematic, eight levels a run, for every header and corner."""
    if len(grid_mv) % SETS_PER_RUN:
        raise ConfigureError(f"a VCTRL grid of {len(grid_mv)} levels does not fill runs of {SETS_PER_RUN}")
    folder = Path(folder)
    chunks = [tuple(grid_mv[start:start + SETS_PER_RUN]) for start in range(0, len(grid_mv), SETS_PER_RUN)]
    arguments = {}
    for header in headers:
        sized = header_sizing(sizing, header)
        place = folder / f"header_{header.w:g}_{header.l:g}"
        root = characterise.cells(sized, place)
        arguments.update({(header, corner.name, index): (place / f"canary_{corner.name}_{index}", corner, chunk, sized,
                                                         str(root))
                          for corner in corners for index, chunk in enumerate(chunks)})
    # the slowest runs are the cold ones at high levels, so they start first
    order = sorted(arguments, key=lambda key: (-key[2], key[1].split("_")[1] != "m40"))
    found = runner.parallel(_canary_run, {key: arguments[key] for key in order}, workers, ConfigureError, progress,
                            "canary tables")
    return {header: Table(header, tuple(grid_mv),
                          {corner.name: tuple(value for index in range(len(chunks))
                                              for value in found[header, corner.name, index]) for corner in corners})
            for header in headers}


def _gap_run(arguments):
    folder, corner, seed, vctrl_mv, sizing, root, netlist = arguments
    try:
        found = runner.simulate("gap", folder, corner.process, corner.temp, seed, netlist=netlist, sizing=sizing,
                                root=root, vctrl=f"{vctrl_mv / 1000:g}")
    except (runner.RunError, runner.spice.SpiceError) as error:
        raise ConfigureError(f"gap at {corner.name} seed {seed or 0}: {error}") from None
    return found["canary_drv_mv"], found["bitcell_drv_mv"]


def measure_gaps(sizing, header, levels_mv, samples, folder, workers, progress=None):
    """Bench gap on the schematic at each corner's level, over seeds 1 to samples and without mismatch: the
    (set DRV, bitcell DRV) pair of every run by corner and seed, seed None being the run without mismatch.

    levels_mv maps each corner to its lowest level, so that trimmed levels can be run as well as fixed ones.
    """
    folder = Path(folder)
    sized = header_sizing(sizing, header)
    root = characterise.cells(sized, folder)
    seeds = [None, *range(1, samples + 1)]
    arguments = {(corner.name, seed): (folder / f"gap_{corner.name}_{seed or 0}", corner, seed, level, sized,
                                       str(root), "schematic")
                 for corner, level in levels_mv.items() for seed in seeds}
    # the cold corners' runs are the longest, so they start first
    order = sorted(arguments, key=lambda key: key[0].split("_")[1] != "m40")
    return runner.parallel(_gap_run, {key: arguments[key] for key in order}, workers, ConfigureError, progress,
                           f"gap {_label(header)}", reports=20)


def offsets_of(header, levels_mv, pairs, samples):
    """Offsets at each corner from the pairs that measure_gaps returned."""
    return {corner.name: offsets_from(corner.name, header, level, pairs[corner.name, None][0],
                                      [pairs[corner.name, seed] for seed in range(1, samples + 1)])
            for corner, level in levels_mv.items()}


def table_to_json(table):
    return {"header": [table.header.w, table.header.l], "vctrl_mv": list(table.vctrl_mv), "drv_mv": table.drv_mv}


def table_from_json(data):
    return Table(design.Device(*data["header"]), tuple(data["vctrl_mv"]),
                 {corner: tuple(values) for corner, values in data["drv_mv"].items()})


def save(path, data):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(data, indent=1))


# CHOICE

@dataclass(frozen=True)
class Prediction:
    """The lowest set at one corner for one header and level, from the table and the measured offsets."""
    corner: str
    set_mv: float              # nominal lowest set DRV
    worst_gap_mv: float        # the drv_gap row, set plus the worst sample's offset
    sigma3_gap_mv: float       # the drv_gap_3sigma row
    worst_bitcell_mv: float    # the worst bitcell that the set must clear
    guard_mv: float

    @property
    def excess_mv(self):
        return self.set_mv - self.worst_bitcell_mv

    @property
    def margin_mv(self):
        """The least of the three readings' margins over the limit, guard included."""
        return min(self.worst_gap_mv, self.sigma3_gap_mv, self.excess_mv) - LIMIT_MV - self.guard_mv

    @property
    def meets(self):
        return self.margin_mv >= 0


def predict(table, offsets, worst_bitcell_mv, vctrl_mv, guard_mv=0.0):
    predictions = []
    for corner, bitcell_mv in worst_bitcell_mv.items():
        if corner not in offsets:
            raise ConfigureError(f"{corner}: no measured offsets")
        set_mv = table.set_drv(corner, vctrl_mv)
        found = offsets[corner]
        predictions.append(Prediction(corner, set_mv, set_mv + found.worst_mv, set_mv + found.sigma3_mv,
                                      bitcell_mv, guard_mv))
    return predictions


def binding(predictions):
    """The prediction with the least margin."""
    if not predictions:
        raise ConfigureError("no corners to judge")
    return min(predictions, key=lambda prediction: prediction.margin_mv)


def levels_on_grid(table, grid_mv=LEVEL_GRID_MV):
    first = grid_mv * math.ceil(table.vctrl_mv[0] / grid_mv)
    return range(first, int(table.vctrl_mv[-1]) + 1, grid_mv)


def lowest_level(table, offsets, worst_bitcell_mv, guard_mv=0.0, grid_mv=LEVEL_GRID_MV):
    """The least level on the grid at which every corner meets both gap rows and clears its worst bitcell.

    A table whose highest level still misses fails with its best reading; it never returns the nearest.
    """
    best = None
    for level in levels_on_grid(table, grid_mv):
        predictions = predict(table, offsets, worst_bitcell_mv, level, guard_mv)
        worst = binding(predictions)
        if worst.meets:
            return level, predictions
        if best is None or worst.margin_mv > best[1].margin_mv:
            best = level, worst
    level, worst = best
    raise ConfigureError(f"header {_label(table.header)}: no level from {table.vctrl_mv[0]:g} to "
                         f"{table.vctrl_mv[-1]:g} mV meets the rows; the best, {level:g} mV, misses by "
                         f"{-worst.margin_mv:.2f} mV at {worst.corner}")


def least_steps(table, level_mv, corners, grid_mv=LEVEL_GRID_MV, sets=design.CANARY_SETS):
    """The least equal step of VCTRL whose set DRVs rise by the canary_step row plus two bisection steps of the
    canary bench at every corner, and the least predicted step with its corner."""
    needed = STEP_LIMIT_MV + 2 * CANARY_RESOLUTION_MV
    for step in range(grid_mv, int(table.vctrl_mv[-1]) + 1, grid_mv):
        top = level_mv + step * (sets - 1)
        if top > table.vctrl_mv[-1]:
            break
        least = min(((table.set_drv(corner, level_mv + step * (index + 1))
                      - table.set_drv(corner, level_mv + step * index)), corner)
                    for corner in corners for index in range(sets - 1))
        if least[0] >= needed:
            return step, least
    raise ConfigureError(f"header {_label(table.header)}: no equal step from {level_mv:g} mV keeps eight sets "
                         f"{needed:.1f} mV apart inside the measured levels")


@dataclass(frozen=True)
class Choice:
    table: Table
    level_mv: float
    step_mv: float
    predictions: tuple
    least_step: tuple          # (mV, corner)

    @property
    def levels_mv(self):
        return tuple(self.level_mv + self.step_mv * index for index in range(design.CANARY_SETS))

    @property
    def mean_excess_mv(self):
        return statistics.mean(prediction.excess_mv for prediction in self.predictions)


def choose(tables, offsets_by_header, worst_bitcell_mv, guard_mv=0.0):
    """Every header's lowest level and steps, best first, by the mean excess of the lowest set over the worst
    bitcell across the corners; a header with no level that meets the rows is left out, with its reason."""
    choices, refused = [], {}
    for table in tables:
        try:
            offsets = offsets_by_header[table.header]
            level, predictions = lowest_level(table, offsets, worst_bitcell_mv, guard_mv)
            step, least = least_steps(table, level, list(worst_bitcell_mv))
        except (ConfigureError, KeyError) as error:
            refused[table.header] = str(error) if isinstance(error, ConfigureError) else "no measured offsets"
            continue
        choices.append(Choice(table, level, step, tuple(predictions), least))
    choices.sort(key=lambda choice: choice.mean_excess_mv)
    return choices, refused


def trimmed_levels(table, offsets, worst_bitcell_mv, group_of, guard_mv=0.0):
    """The lowest level for each group of corners, such as a process corner trimmed once per die and fixed
    over temperature, with every corner's prediction at its group's level."""
    groups = {}
    for corner in worst_bitcell_mv:
        groups.setdefault(group_of(corner), []).append(corner)
    found = {}
    for name, members in groups.items():
        level, predictions = lowest_level(table, offsets, {corner: worst_bitcell_mv[corner] for corner in members},
                                          guard_mv)
        found[name] = level, predictions
    return found


def process_of(corner):
    return corner.split("_")[0]


# ARRAY ESTIMATE

@dataclass(frozen=True)
class ArrayEstimate:
    """The worst DRV of an array of cells at one corner, by the DRV model and the Monte Carlo tail."""
    corner: str
    cells: int
    model_mv: float
    monte_carlo_mv: float | None    # worst of the first cells seeds, where the samples reach that many
    shortfall_mv: float             # the model's measured shortfall, carried where monte_carlo_mv is None
    source: str

    @property
    def estimate_mv(self):
        if self.monte_carlo_mv is not None:
            return max(self.model_mv, self.monte_carlo_mv)
        return self.model_mv + self.shortfall_mv


def carried_shortfall(corner, shortfalls):
    """The shortfall of the same process's corner nearest in temperature, else the largest measured; a model
    that read high elsewhere lends no credit, so a shortfall is never taken below zero."""
    if not shortfalls:
        raise ConfigureError(f"{corner}: no corner has enough Monte Carlo samples to measure the model's shortfall")
    process = process_of(corner)
    same = [name for name in shortfalls if process_of(name) == process]
    if same:
        source = min(same, key=lambda name: (abs(_temperature(name) - _temperature(corner)), name))
    else:
        source = max(shortfalls, key=lambda name: (shortfalls[name], name))
    return max(0.0, shortfalls[source]), source


def _temperature(corner):
    text = corner.split("_")[1]
    return -float(text[1:]) if text.startswith("m") else float(text)


def array_estimates(samples_by_corner, corners, cells, probability):
    models = {}
    for corner in corners:
        if corner not in samples_by_corner:
            raise ConfigureError(f"{corner}: no DRV samples to fit the model on")
        models[corner] = drvmodel.fit(samples_by_corner[corner], min(drvmodel.FIT_COUNT,
                                                                      len(samples_by_corner[corner])))
    worst = {}
    for corner, samples in samples_by_corner.items():
        if len(samples) >= cells:
            model = models.get(corner) or drvmodel.fit(samples, min(drvmodel.FIT_COUNT, len(samples)))
            worst[corner] = drvmodel.monte_carlo_worst(samples, cells)[0], drvmodel.worst_drv_mv(model, cells,
                                                                                                probability)
    shortfalls = {corner: found - model_mv for corner, (found, model_mv) in worst.items()}
    estimates = {}
    for corner in corners:
        model_mv = drvmodel.worst_drv_mv(models[corner], cells, probability)
        if corner in worst:
            estimates[corner] = ArrayEstimate(corner, cells, model_mv, worst[corner][0], 0.0, corner)
        else:
            shortfall, source = carried_shortfall(corner, shortfalls)
            estimates[corner] = ArrayEstimate(corner, cells, model_mv, None, shortfall, source)
    return estimates


# CONFIRMATION

@dataclass(frozen=True)
class Measured:
    """The rows of one corner from a gap run at the chosen level."""
    corner: str
    level_mv: float
    nominal_set_mv: float
    worst_gap_mv: float
    sigma3_gap_mv: float
    lowest_set_mv: float
    worst_bitcell_mv: float

    @property
    def strict_gap_mv(self):
        return self.lowest_set_mv - self.worst_bitcell_mv


def measured_rows(levels_mv, pairs, samples):
    found = {}
    for corner, level in levels_mv.items():
        name = getattr(corner, "name", corner)
        drawn = [pairs[name, seed] for seed in range(1, samples + 1)]
        offsets = offsets_from(name, None, level, pairs[name, None][0], drawn)
        found[name] = Measured(name, level, offsets.nominal_set_mv, offsets.nominal_set_mv + offsets.worst_mv,
                               offsets.nominal_set_mv + offsets.sigma3_mv, min(pair[0] for pair in drawn),
                               offsets.worst_bitcell_mv)
    return found


def shortfall_mv(measured, worst_bitcell_mv):
    """How far the worst corner falls under the limit on any reading: the two rows, the strict gap and the
    nominal set over the worst bitcell; zero or less where every corner meets them. Returns (mV, corner)."""
    def least(row):
        return min(row.worst_gap_mv, row.sigma3_gap_mv, row.strict_gap_mv,
                   row.nominal_set_mv - worst_bitcell_mv[row.corner])
    worst = min(measured.values(), key=least)
    return LIMIT_MV - least(worst), worst.corner


# THE WHOLE STEP

ATTEMPTS = 3


def _digest(*parts):
    return hashlib.sha256(json.dumps(parts, sort_keys=True, default=str).encode()).hexdigest()


def _read_kept(path, key):
    """A stage's result kept in path under a digest of its inputs, or None where it is missing or stale."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        kept = json.loads(path.read_text())
        return kept["value"] if kept["key"] == key else None
    except (ValueError, KeyError, TypeError) as error:
        raise ConfigureError(f"{path}: unreadable kept result ({error}); delete it to run the stage again")


def _kept(path, key, compute):
    value = _read_kept(path, key)
    if value is None:
        value = compute()
        save(path, {"key": key, "value": value})
    return value


def _pairs_to_json(pairs):
    return [[corner, seed, *pair] for (corner, seed), pair in pairs.items()]


def _pairs_from_json(rows):
    return {(corner, seed): (set_mv, bitcell_mv) for corner, seed, set_mv, bitcell_mv in rows}


@dataclass
class Study:
    """All that the configuration measured and chose, for the sizing file and the report."""
    cells: int
    probability: float
    samples: int
    guard_mv: float
    tables: dict
    worst50_mv: dict
    estimates: dict
    first_offsets: dict
    first_header: design.Device
    first_level_mv: float
    provisional: list
    refused: dict
    offsets: dict = dataclasses.field(default_factory=dict)
    choices: list = dataclasses.field(default_factory=list)
    attempts: list = dataclasses.field(default_factory=list)   # (level, measured rows, shortfall, corner)
    chosen: Choice | None = None
    trims: dict = dataclasses.field(default_factory=dict)      # name -> (levels by corner, measured rows)
    trimmed_headers: list = dataclasses.field(default_factory=list)   # (header, levels by corner, predictions)
    best_trim: tuple | None = None                             # (header, levels by corner, measured rows)

    @property
    def worst_bitcell_mv(self):
        """The bitcell each corner's lowest set must clear: the worst of the samples or of the array."""
        return {corner: max(value, self.estimates[corner].estimate_mv) if self.estimates else value
                for corner, value in self.worst50_mv.items()}


def gaps_kept(sizing, header, levels_mv, samples, folder, workers, progress):
    sized = header_sizing(sizing, header)
    key = _digest("gap", _cell_texts(sized), {corner.name: level for corner, level in levels_mv.items()}, samples,
                  benches.render("gap", sized))
    rows = _kept(Path(folder) / "pairs.json", key,
                 lambda: _pairs_to_json(measure_gaps(sizing, header, levels_mv, samples, Path(folder) / "runs",
                                                     workers, progress)))
    return _pairs_from_json(rows)


def _cell_texts(sizing):
    return [generator(sizing).split("\n", 1)[1] for generator in (netlist.bitcell, netlist.canary)]


def tables_kept(sizing, headers, corners, folder, workers, progress):
    tables = {}
    missing = []
    for header in headers:
        key = _digest("table", _cell_texts(header_sizing(sizing, header)), [corner.name for corner in corners],
                      TABLE_GRID_MV, benches.render("canary", sizing))
        path = Path(folder) / f"table_{header.w:g}_{header.l:g}.json"
        kept = _read_kept(path, key)
        if kept is None:
            missing.append((header, path, key))
        else:
            tables[header] = table_from_json(kept)
    if missing:
        found = measure_tables(sizing, [header for header, _, _ in missing], corners, Path(folder) / "runs", workers,
                               progress=progress)
        for header, path, key in missing:
            save(path, {"key": key, "value": table_to_json(found[header])})
            tables[header] = found[header]
    return [tables[header] for header in headers]


def configure(sizing, corners, headers, folder, workers, samples=50, guard_mv=5.0, leading=3, estimates=None,
              cells=0, probability=0.5, progress=None):
    """Chooses the header and the eight levels, confirms them by bench gap and returns the whole Study."""
    folder = Path(folder)
    headers = list(dict.fromkeys([sizing.header, *headers]))
    tables = tables_kept(sizing, headers, corners, folder / "tables", workers, progress)

    # offsets of the present header at its present level stand in for every header's until each is measured
    first_levels = {corner: sizing.vctrl_mv[0] for corner in corners}
    pairs = gaps_kept(sizing, sizing.header, first_levels, samples, folder / "gap_present", workers, progress)
    first = offsets_of(sizing.header, first_levels, pairs, samples)
    worst50 = {corner.name: first[corner.name].worst_bitcell_mv for corner in corners}
    study = Study(cells, probability, samples, guard_mv, {table.header: table for table in tables}, worst50,
                  estimates or {}, first, sizing.header, sizing.vctrl_mv[0], [], {})
    target = study.worst_bitcell_mv
    study.provisional, study.refused = choose(tables, {header: first for header in headers}, target, guard_mv)

    for choice in study.provisional[:leading]:
        header = choice.table.header
        levels = {corner: choice.level_mv for corner in corners}
        place = folder / f"gap_{header.w:g}_{header.l:g}_{choice.level_mv:g}"
        pairs = gaps_kept(sizing, header, levels, samples, place, workers, progress)
        study.offsets[header] = offsets_of(header, levels, pairs, samples)
    measured_tables = [study.tables[header] for header in study.offsets]
    study.choices, refused = choose(measured_tables, study.offsets, target, guard_mv)
    study.refused.update(refused)
    if not study.choices:
        raise ConfigureError("no header meets the rows with its own offsets: "
                             + "; ".join(f"{_label(header)}: {reason}" for header, reason in refused.items()))

    choice = study.choices[0]
    header, level = choice.table.header, choice.level_mv
    for attempt in range(ATTEMPTS):
        levels = {corner: level for corner in corners}
        place = folder / f"gap_{header.w:g}_{header.l:g}_{level:g}"
        pairs = gaps_kept(sizing, header, levels, samples, place, workers, progress)
        rows = measured_rows(levels, pairs, samples)
        short, corner = shortfall_mv(rows, target)
        study.attempts.append((level, rows, short, corner))
        if short <= 0:
            step, least = least_steps(choice.table, level, [corner.name for corner in corners])
            study.chosen = Choice(choice.table, level, step, tuple(predict(choice.table, study.offsets[header],
                                                                           target, level, guard_mv)), least)
            break
        level = LEVEL_GRID_MV * math.ceil((level + short + guard_mv) / LEVEL_GRID_MV)
    else:
        raise ConfigureError(f"header {_label(header)}: {ATTEMPTS} confirmation runs missed, the last by "
                             f"{study.attempts[-1][2]:.2f} mV at {study.attempts[-1][3]}")

    # levels trimmed once per die for each process corner, and for every corner, each confirmed by bench gap
    offsets = study.offsets[header]
    for name, group_of in (("process", process_of), ("corner", lambda corner: corner)):
        found = trimmed_levels(choice.table, offsets, target, group_of, guard_mv)
        levels = {corner: found[group_of(corner.name)][0] for corner in corners}
        place = folder / f"gap_{header.w:g}_{header.l:g}_trim_{name}"
        pairs = gaps_kept(sizing, header, levels, samples, place, workers, progress)
        study.trims[name] = ({corner.name: level for corner, level in levels.items()},
                             measured_rows(levels, pairs, samples))

    # every header trimmed per process, predicted on its own offsets or else the present header's, and the
    # best of them run in bench gap
    for table in tables:
        found = study.offsets.get(table.header, first)
        try:
            trimmed = trimmed_levels(table, found, target, process_of, guard_mv)
        except ConfigureError:
            continue
        levels = {corner: trimmed[process_of(corner)][0] for corner in target}
        predictions = [prediction for _, group in trimmed.values() for prediction in group]
        study.trimmed_headers.append((table.header, levels, predictions))
    study.trimmed_headers.sort(key=lambda item: statistics.mean(prediction.excess_mv for prediction in item[2]))
    if study.trimmed_headers:
        best, levels, _ = study.trimmed_headers[0]
        by_corner = {corner: levels[corner.name] for corner in corners}
        place = folder / f"gap_{best.w:g}_{best.l:g}_trim_process"
        pairs = gaps_kept(sizing, best, by_corner, samples, place, workers, progress)
        study.best_trim = best, levels, measured_rows(by_corner, pairs, samples)
    return study


def corner_samples(limits, corners, seeds, folder, workers, progress=print):
    """DRV samples for the model at corners, by bench drv's method on the extracted bitcell as make mc2000 runs
    them. The folder is named after the netlist, so that samples of another cell are never read back."""
    text = Path(runner.netlist_paths(montecarlo.NETLIST)[0]).read_text()
    folder = Path(folder) / hashlib.sha256(text.encode()).hexdigest()[:12]
    _, nominal = montecarlo.highest_nominal_corner(limits, runner.fresh(folder / "nominal"), workers)
    rows = []
    for corner in corners:
        found, _ = montecarlo.run_corner(corner, list(seeds), folder / corner.name,
                                         montecarlo.references_mv(nominal[corner.name]), workers, progress=progress)
        rows += found
    return rows


# REPORT

def worst_case_supply_mv(worst50_mv, guard_mv=50):
    """The fixed standby supply of a worst-case design: the highest worst-sample bitcell DRV plus a guard band."""
    return max(worst50_mv.values()) + guard_mv


def power_supplies_mv(study):
    rows = study.attempts[-1][1]
    fixed = worst_case_supply_mv(study.worst50_mv)
    return {corner: (1800.0, round(rows[corner].nominal_set_mv, 2), round(fixed, 2)) for corner in rows}


def _over_worst50(study, predictions):
    """Each prediction's set over the worst of the 50 gap bitcells at its corner, by corner."""
    return {prediction.corner: prediction.set_mv - study.worst50_mv[prediction.corner] for prediction in predictions}


def _number(value, places=2):
    return "" if value is None else f"{value:.{places}f}"


def sizing_table(study, command, commit):
    chosen = study.chosen
    rows = study.attempts[-1][1]
    excess = {corner: row.nominal_set_mv - study.worst50_mv[corner] for corner, row in rows.items()}
    least = min(excess, key=excess.get)
    most = max(excess, key=excess.get)
    lines = ["[configuration]", f'command = "{command}"', f'commit = "{commit}"', f"cells = {study.cells}",
             f"probability = {study.probability:g}", f"samples = {study.samples}",
             f"attempts = {len(study.attempts)}", "",
             "# the lowest set over the worst of the gap bench's bitcells, without mismatch, least and most",
             f'least_excess = {{ mv = {excess[least]:.2f}, where = "{least}" }}',
             f'most_excess = {{ mv = {excess[most]:.2f}, where = "{most}" }}',
             f'least_step = {{ mv = {chosen.least_step[0]:.2f}, where = "{chosen.least_step[1]}", '
             'by = "the canary tables" }']
    return "\n".join(lines) + "\n"


def report(study, power, command, commit, samples_note):
    chosen = study.chosen
    header = chosen.table.header
    rows = study.attempts[-1][1]
    estimates = study.estimates
    fixed_mv = worst_case_supply_mv(study.worst50_mv)
    lines = ["# Canary configuration and standby power", "",
             f"Made by `{command}` at commit {commit}. The header and the eight VCTRL levels were chosen for an "
             f"array of {study.cells} cells at a probability of {study.probability:g}, and confirmed by bench gap "
             f"on the schematic over seeds 1 to {study.samples} at every corner. The sign-off run on the written "
             "values is the final word on the rows.", "",
             f"The chosen header is W {header.w:g} um, L {header.l:g} um, with levels "
             + ", ".join(f"{level:g}" for level in chosen.levels_mv)
             + f" mV referred to VSS. The least step between neighbouring sets in the canary tables is "
             f"{chosen.least_step[0]:.2f} mV at {chosen.least_step[1]}.", "",
             "## The lowest set at every corner", "",
             "The worst bitcell is the highest of the gap bench's 50 bitcells. The array estimate is the DRV "
             f"model's worst of {study.cells} cells, raised to the Monte Carlo's worst of {study.cells} where a "
             "corner has that many samples, and elsewhere by the model's shortfall at the corner named. The set "
             "is the lowest set without mismatch in the confirming run, and the two rows and the strict gap are "
             "that run's.", "",
             "| corner | worst of 50 (mV) | array estimate (mV) | from | lowest set (mV) | excess over the worst "
             "of 50 (mV) | excess over the array (mV) | drv_gap (mV) | drv_gap_3sigma (mV) | strict gap (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, row in rows.items():
        estimate = estimates.get(corner)
        if estimate is None:
            array, source = None, ""
        else:
            array = estimate.estimate_mv
            source = ("Monte Carlo" if estimate.monte_carlo_mv is not None and estimate.monte_carlo_mv >= estimate.model_mv
                      else "model" if estimate.monte_carlo_mv is not None
                      else f"model + {estimate.shortfall_mv:.2f} of {estimate.source}")
        lines.append(f"| {corner} | {study.worst50_mv[corner]:.2f} | {_number(array)} | {source} | "
                     f"{row.nominal_set_mv:.2f} | {row.nominal_set_mv - study.worst50_mv[corner]:.2f} | "
                     f"{_number(None if array is None else row.nominal_set_mv - array)} | {row.worst_gap_mv:.2f} | "
                     f"{row.sigma3_gap_mv:.2f} | {row.strict_gap_mv:.2f} |")
    excess = {corner: row.nominal_set_mv - study.worst50_mv[corner] for corner, row in rows.items()}
    over = [corner for corner, value in excess.items() if value > 100]
    lines += ["", f"The excess over the worst of 50 runs from {min(excess.values()):.2f} mV "
              f"({min(excess, key=excess.get)}) to {max(excess.values()):.2f} mV ({max(excess, key=excess.get)}). "
              + (f"It exceeds 100 mV at {len(over)} of {len(rows)} corners: {', '.join(over)}."
                 if over else "It stays under 100 mV at every corner."), ""]

    lines += ["## Standby power", "",
              f"The bitcell's leakage without mismatch, holding a state with the wordline low and both bitlines at "
              f"the supply, at 1.8 V, at the lowest set's DRV, and at the fixed supply of a worst-case design, "
              f"{fixed_mv:.2f} mV (the highest worst-of-50 bitcell DRV over the corners plus 50 mV). Power is the "
              "supply times the current it and the bitlines deliver. The ratios are each power over the power at "
              "the lowest set.", "",
              "| corner | set (mV) | current at 1.8 V (pA) | at the set (pA) | at the fixed supply (pA) | power at "
              "1.8 V (pW) | at the set (pW) | at the fixed supply (pW) | 1.8 V over the set | fixed over the set |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, (full, at_set, worst_case) in power_supplies_mv(study).items():
        high, low, fixed = (power[corner, supply] for supply in (full, at_set, worst_case))
        lines.append(f"| {corner} | {at_set:.2f} | {high['current_pa']:.4g} | {low['current_pa']:.4g} | "
                     f"{fixed['current_pa']:.4g} | {high['power_pw']:.4g} | {low['power_pw']:.4g} | "
                     f"{fixed['power_pw']:.4g} | {high['power_pw'] / low['power_pw']:.2f} | "
                     f"{fixed['power_pw'] / low['power_pw']:.2f} |")

    lines += ["", "## Headers compared", "",
              "Each header is named W/L in um. The headers compared have the pull-up's width, the widest that "
              "the pull-up band holds, beside the present one. Each canary table is bench canary without "
              "mismatch at levels from 0 to 750 mV in 50 mV steps. The first level uses the offsets of the "
              f"present header (W {study.first_header.w:g}, L {study.first_header.l:g} um at "
              f"{study.first_level_mv:g} mV) for every header; the leading headers were then run in bench gap at "
              "their first level and chosen again on their own offsets. A guard of "
              f"{study.guard_mv:g} mV is added to the limit in both choices. The excess in this table and the next "
              "is the set less the worst of 50. The choice ranks the headers by the mean excess over the bitcell that "
              "the set must clear, the array estimate where it is higher, which differs from it by the same amount "
              "at a corner for every header and so ranks them alike.", "",
              "| header | first level (mV) | mean excess (mV) | own level (mV) | mean excess (mV) | excess at "
              "tt_27 (mV) | largest excess (mV) |", "|---|---|---|---|---|---|---|"]
    provisional = {choice.table.header: choice for choice in study.provisional}
    own = {choice.table.header: choice for choice in study.choices}
    for table_header in study.tables:
        first = provisional.get(table_header)
        second = own.get(table_header)
        shown = second or first
        if shown is None:
            lines.append(f"| {_label(table_header)} | none | | | | | |")
            continue
        found = _over_worst50(study, shown.predictions)
        first_mean = first and statistics.mean(_over_worst50(study, first.predictions).values())
        second_mean = second and statistics.mean(found.values())
        largest, at_tt = max(found.values()), found["tt_27"]
        lines.append(f"| {_label(table_header)} | {_number(first and first.level_mv, 0)} | "
                     f"{_number(first_mean)} | {_number(second and second.level_mv, 0)} | "
                     f"{_number(second_mean)} | {at_tt:.2f} | {largest:.2f} |")
    for table_header, reason in study.refused.items():
        lines.append("")
        lines.append(f"Header {_label(table_header)} um was refused: {reason}.")

    lines += ["", "## Confirmation runs", "",
              "| attempt | level (mV) | least reading less the limit (mV) | at |", "|---|---|---|---|"]
    for number, (level, _, short, corner) in enumerate(study.attempts, 1):
        lines.append(f"| {number} | {level:g} | {-short:.2f} | {corner} |")

    lines += ["", "## Trimmed levels", "",
              "The lowest level trimmed once per die for each process corner and fixed over temperature, and trimmed "
              "for every corner as a level with a designed temperature slope would, each chosen on the offsets of "
              "the chosen header and run in bench gap at every corner.", "",
              "| corner | fixed level (mV) | excess (mV) | per process (mV) | excess (mV) | its least row (mV) | "
              "per corner (mV) | excess (mV) | its least row (mV) |", "|---|---|---|---|---|---|---|---|---|"]
    process_levels, process_rows = study.trims["process"]
    corner_levels, corner_rows = study.trims["corner"]
    for corner, row in rows.items():
        parts = [f"{chosen.level_mv:g}", f"{excess[corner]:.2f}"]
        for levels, found in ((process_levels, process_rows), (corner_levels, corner_rows)):
            trimmed = found[corner]
            parts += [f"{levels[corner]:g}", f"{trimmed.nominal_set_mv - study.worst50_mv[corner]:.2f}",
                      f"{min(trimmed.worst_gap_mv, trimmed.sigma3_gap_mv, trimmed.strict_gap_mv):.2f}"]
        lines.append(f"| {corner} | " + " | ".join(parts) + " |")
    lines += ["", "The same trim for every header, predicted on its own offsets where it was run in bench gap and on "
              "the present header's elsewhere, ranked by the mean excess over the worst of 50 across the corners:", "",
              "| header | levels per process (mV) | mean excess (mV) | excess at tt_27 (mV) | largest excess (mV) |",
              "|---|---|---|---|---|"]
    for table_header, levels, predictions in study.trimmed_headers:
        by_process = {}
        for corner, level in levels.items():
            by_process.setdefault(process_of(corner), level)
        excess_by_corner = _over_worst50(study, predictions)
        lines.append(f"| {_label(table_header)} | " + ", ".join(f"{name} {level:g}" for name, level in by_process.items())
                     + f" | {statistics.mean(excess_by_corner.values()):.2f} | {excess_by_corner['tt_27']:.2f} | "
                     f"{max(excess_by_corner.values()):.2f} |")
    if study.best_trim:
        best, levels, measured = study.best_trim
        found = {corner: row.nominal_set_mv - study.worst50_mv[corner] for corner, row in measured.items()}
        least = {corner: min(row.worst_gap_mv, row.sigma3_gap_mv, row.strict_gap_mv)
                 for corner, row in measured.items()}
        verdict = "meets" if min(least.values()) >= LIMIT_MV else "misses"
        lines += ["", f"Bench gap on header {_label(best)} um at those levels measured an excess from "
                  f"{min(found.values()):.2f} mV ({min(found, key=found.get)}) to {max(found.values()):.2f} mV "
                  f"({max(found, key=found.get)}), {found['tt_27']:.2f} mV at tt_27, and a least row of "
                  f"{min(least.values()):.2f} mV ({min(least, key=least.get)}), which {verdict} the {LIMIT_MV} mV "
                  "limit."]
    lines += ["", samples_note]
    return "\n".join(lines) + "\n"
