import dataclasses
import math

import pytest

from garvis import configure, design, drvmodel, spec
from garvis.configure import ConfigureError, Offsets, Table

HEADER = design.Device(0.42, 2)
SIZING = configure.header_sizing(design.load("design/sizing.toml"), HEADER)
LEVELS = tuple(range(0, 800, 50))


def linear_table(starts, slopes, header=HEADER):
    """Set DRV = start + slope * level at each corner, in mV."""
    return Table(header, LEVELS, {corner: tuple(starts[corner] + slopes[corner] * level for level in LEVELS)
                                  for corner in starts})


def offsets(worst_bitcell, worst_extra=10.0, sigma3_extra=20.0):
    """Rows that lie a bit further below the nominal set than the worst bitcell, as measured ones do."""
    return {corner: Offsets(corner, HEADER, 300, 0.0, -bitcell - worst_extra, -bitcell - sigma3_extra, bitcell, 50)
            for corner, bitcell in worst_bitcell.items()}


BITCELL = {"tt_27": 300.0, "fs_125": 520.0}
TABLE = linear_table({"tt_27": 350.0, "fs_125": 500.0}, {"tt_27": 0.8, "fs_125": 0.5})


# CHOICE

def test_known_answer():
    # fs_125 binds through its 3 sigma row: 500 + 0.5 V - 540 >= 30, so V = 140 mV
    level, predictions = configure.lowest_level(TABLE, offsets(BITCELL), BITCELL)
    assert level == 140
    found = {prediction.corner: prediction for prediction in predictions}
    assert found["fs_125"].sigma3_gap_mv == pytest.approx(30)
    assert found["tt_27"].set_mv == pytest.approx(350 + 0.8 * 140)
    assert configure.binding(predictions).corner == "fs_125"


def test_guard_raises_the_level():
    level, _ = configure.lowest_level(TABLE, offsets(BITCELL), BITCELL, guard_mv=5)
    assert level == 150


def test_no_level_meets_the_row():
    # the highest measured level leaves fs_125 short of its row: the choice fails, not the nearest level
    bitcell = {"tt_27": 300.0, "fs_125": 900.0}
    with pytest.raises(ConfigureError, match="no level from 0 to 750 mV meets the rows.*fs_125"):
        configure.lowest_level(TABLE, offsets(bitcell), bitcell)


def test_nominal_clears_but_3_sigma_does_not():
    # at 110 mV the nominal set clears the worst bitcell by 35 mV, but the 3 sigma row reads 15 mV
    bitcell = {"fs_125": 520.0}
    table = linear_table({"fs_125": 500.0}, {"fs_125": 0.5})
    found = configure.predict(table, offsets(bitcell), bitcell, 110)[0]
    assert found.excess_mv == pytest.approx(35)
    assert found.sigma3_gap_mv == pytest.approx(15)
    assert not found.meets
    level, _ = configure.lowest_level(table, offsets(bitcell), bitcell)
    assert level == 140


def test_just_past_the_limit():
    bitcell = {"fs_125": 520.0}
    table = linear_table({"fs_125": 569.99}, {"fs_125": 0.0})
    with pytest.raises(ConfigureError, match="misses by 0.01 mV"):
        configure.lowest_level(table, offsets(bitcell), bitcell)
    table = linear_table({"fs_125": 570.0}, {"fs_125": 0.0})
    assert configure.lowest_level(table, offsets(bitcell), bitcell)[0] == 0


@pytest.mark.parametrize("order", [("tt_27", "fs_125"), ("fs_125", "tt_27")])
def test_worst_corner_in_both_orders(order):
    margins = {"tt_27": 12.0, "fs_125": 4.0}
    predictions = [configure.Prediction(corner, 100 + margins[corner] + 30, 200, 200, 100, 0) for corner in order]
    assert configure.binding(predictions).corner == "fs_125"
    margins = {"tt_27": 4.0, "fs_125": 12.0}
    predictions = [configure.Prediction(corner, 100 + margins[corner] + 30, 200, 200, 100, 0) for corner in order]
    assert configure.binding(predictions).corner == "tt_27"


def test_binding_reading_is_the_least_of_three():
    worst_gap = configure.Prediction("tt_27", 200, 31, 40, 100, 0)
    sigma3 = configure.Prediction("tt_27", 200, 40, 31, 100, 0)
    excess = configure.Prediction("tt_27", 131, 40, 40, 100, 0)
    assert worst_gap.margin_mv == sigma3.margin_mv == excess.margin_mv == pytest.approx(1)


def test_choose_ranks_by_mean_excess_and_refuses_a_short_header():
    steep = linear_table({"tt_27": 350.0, "fs_125": 500.0}, {"tt_27": 0.8, "fs_125": 0.5})
    flat = linear_table({"tt_27": 330.0, "fs_125": 600.0}, {"tt_27": 0.8, "fs_125": 0.5},
                        header=design.Device(0.42, 4))
    short = linear_table({"tt_27": 100.0, "fs_125": 100.0}, {"tt_27": 0.1, "fs_125": 0.1},
                         header=design.Device(0.42, 0.5))
    found = {table.header: offsets(BITCELL) for table in (steep, flat, short)}
    choices, refused = configure.choose([steep, flat, short], found, BITCELL)
    assert [choice.table.header.l for choice in choices] == [4, 2]
    # tt_27 binds the long header through its 3 sigma row: 330 + 0.8 V - 320 >= 30
    assert choices[0].level_mv == 25
    assert list(refused) == [design.Device(0.42, 0.5)]


def test_steps_keep_every_set_apart():
    step, (least, corner) = configure.least_steps(TABLE, 140, list(BITCELL))
    needed = configure.STEP_LIMIT_MV + 2 * configure.CANARY_RESOLUTION_MV
    # fs_125 rises 0.5 mV a mV of VCTRL, so it needs the larger step
    assert step == 5 * math.ceil(needed / 0.5 / 5)
    assert corner == "fs_125"
    assert least == pytest.approx(0.5 * step)


def test_steps_that_do_not_fit_fail():
    with pytest.raises(ConfigureError, match="no equal step"):
        configure.least_steps(linear_table({"tt_27": 300.0}, {"tt_27": 0.01}), 0, ["tt_27"])


def test_trim_per_process():
    bitcell = {"tt_27": 300.0, "tt_125": 380.0, "fs_125": 520.0}
    table = linear_table({"tt_27": 350.0, "tt_125": 380.0, "fs_125": 500.0},
                         {"tt_27": 0.8, "tt_125": 0.8, "fs_125": 0.5})
    found = configure.trimmed_levels(table, offsets(bitcell), bitcell, configure.process_of)
    assert found["fs"][0] == 140
    # tt_125 binds the tt level: 380 + 0.8 V - 400 >= 30
    assert found["tt"][0] == 65


# TABLES AND OFFSETS

def test_interpolation_and_range():
    assert TABLE.set_drv("tt_27", 125) == pytest.approx(450)
    with pytest.raises(ConfigureError, match="outside the measured"):
        TABLE.set_drv("tt_27", 760)
    with pytest.raises(ConfigureError, match="no canary DRVs at ss_m40"):
        TABLE.set_drv("ss_m40", 100)


def test_offsets_from_pairs():
    pairs = [(600.0, 300.0), (620.0, 280.0), (590.0, 310.0)]
    found = configure.offsets_from("tt_27", HEADER, 300, 610.0, pairs)
    gaps = [300.0, 340.0, 280.0]
    assert found.worst_mv == pytest.approx(280 - 610)
    mean = sum(gaps) / 3
    sigma = math.sqrt(sum((gap - mean) ** 2 for gap in gaps) / 2)
    assert found.sigma3_mv == pytest.approx(mean - 3 * sigma - 610)
    assert found.worst_bitcell_mv == 310


@pytest.mark.parametrize("pairs, message", [([(600.0, 300.0)], "at least 2"),
                                            ([(600.0, 300.0), (math.nan, 300.0)], "not finite")])
def test_garbled_offsets_fail(pairs, message):
    with pytest.raises(ConfigureError, match=message):
        configure.offsets_from("tt_27", HEADER, 300, 610.0, pairs)


def test_a_vctrl_grid_that_does_not_fill_runs_fails():
    with pytest.raises(ConfigureError, match="does not fill runs"):
        configure.measure_tables(None, [HEADER], [], "unused", 1, grid_mv=(0, 50, 100))


def test_measured_shortfall_in_both_orders():
    pairs = {("tt_27", None): (600.0, 250.0), ("fs_125", None): (560.0, 500.0)}
    for seed, (tt_set, fs_set) in enumerate([(600.0, 560.0), (610.0, 555.0)], 1):
        pairs["tt_27", seed] = (tt_set, 280.0)
        pairs["fs_125", seed] = (fs_set, 520.0)
    for order in (("tt_27", "fs_125"), ("fs_125", "tt_27")):
        rows = configure.measured_rows({corner: 300 for corner in order}, pairs, 2)
        short, corner = configure.shortfall_mv(rows, {"tt_27": 280.0, "fs_125": 520.0})
        assert corner == "fs_125"
        # fs_125: gaps 40 and 35, mean 37.5, sigma 3.54, 3 sigma row 26.9 mV
        assert short == pytest.approx(30 - (37.5 - 3 * math.sqrt(12.5)))


# ARRAY ESTIMATE

def sample(corner, seed, snm_mv, drv_mv, low=190.0):
    return drvmodel.Sample(corner, seed, drv_mv, drv_mv - 20, drv_mv, low, snm_mv, low + 100, snm_mv + 40)


def samples_with_tail(corner, count, tail_mv=0.0):
    """DRV falls 2.5 mV a mV of SNM at 190 mV; the last seed's cell lies tail_mv above that line."""
    found = []
    for seed in range(1, count + 1):
        snm = 10 * math.sin(seed)
        found.append(sample(corner, seed, snm, 190 - 2.5 * snm + (tail_mv if seed == count else 0)))
    return found


def test_carried_shortfall_same_process_first():
    shortfalls = {"tt_27": 30.0, "fs_125": 20.0}
    assert configure.carried_shortfall("fs_m40", shortfalls) == (20.0, "fs_125")
    assert configure.carried_shortfall("tt_125", shortfalls) == (30.0, "tt_27")


@pytest.mark.parametrize("order", [("tt_27", "fs_125"), ("fs_125", "tt_27")])
def test_carried_shortfall_largest_in_both_orders(order):
    for values in ((30.0, 20.0), (20.0, 30.0)):
        shortfalls = dict(zip(order, values))
        largest = max(shortfalls, key=shortfalls.get)
        assert configure.carried_shortfall("ss_m40", shortfalls) == (30.0, largest)


def test_a_model_that_reads_high_lends_no_credit():
    assert configure.carried_shortfall("ss_m40", {"tt_27": -12.0}) == (0.0, "tt_27")


def test_no_measured_shortfall_fails():
    with pytest.raises(ConfigureError, match="no corner has enough"):
        configure.carried_shortfall("ss_m40", {})


def test_array_estimates():
    samples = {"tt_27": samples_with_tail("tt_27", 300, tail_mv=60), "ss_m40": samples_with_tail("ss_m40", 50)}
    found = configure.array_estimates(samples, ["tt_27", "ss_m40"], 256, 0.5)
    tt = found["tt_27"]
    worst = max(sample.drv_mv for sample in samples["tt_27"][:256])
    assert tt.monte_carlo_mv == pytest.approx(worst)
    assert tt.estimate_mv == pytest.approx(max(tt.model_mv, worst))
    ss = found["ss_m40"]
    assert ss.monte_carlo_mv is None and ss.source == "tt_27"
    assert ss.shortfall_mv == pytest.approx(max(0.0, worst - tt.model_mv))
    assert ss.estimate_mv == pytest.approx(ss.model_mv + ss.shortfall_mv)


def test_array_estimate_needs_samples_at_every_corner():
    with pytest.raises(ConfigureError, match="ff_125: no DRV samples"):
        configure.array_estimates({"tt_27": samples_with_tail("tt_27", 300)}, ["tt_27", "ff_125"], 256, 0.5)


# SIZING FILE

def test_record_of_each_table():
    text = '[search]\ncommand = "garvis size"\ncommit = "abc1234"\n\n[configuration]\ncommand = "garvis configure"\n'
    assert design.record(text, "search") == ("garvis size", "abc1234")
    assert design.record(text, "configuration") == ("garvis configure", "not recorded")
    assert design.record("", "search") == ("not recorded", "not recorded")


def test_table_text_ends_at_the_next_table():
    text = ('kit = "sky130"\n\n[canary.header]\nw = 0.5\n\n[search]\ncommand = "garvis size"\n# a note\n'
            'drv = { mv = 1 }\n\n[configuration]\ncells = 256\n')
    assert design.table_text(text, "search") == '[search]\ncommand = "garvis size"\n# a note\ndrv = { mv = 1 }\n'
    assert design.table_text(text, "configuration") == "[configuration]\ncells = 256\n"
    assert design.table_text(text, "canary") == ""


def test_worst_case_supply():
    assert configure.worst_case_supply_mv({"tt_27": 280.0, "fs_125": 520.0}) == 570.0
    assert configure.worst_case_supply_mv({"fs_125": 520.0, "tt_27": 280.0}) == 570.0


# THE WHOLE STEP, WITH THE RUNS STUBBED

CORNERS = [spec.Corner("tt_27", "tt", 27), spec.Corner("fs_125", "fs", 125)]
SPREAD_MV = (0.0, 4.0, -4.0, 8.0, -8.0)


def stub_runs(monkeypatch, penalty):
    """Tables as TABLE for every header, and gap runs whose sets lie penalty(level) under the table's."""
    monkeypatch.setattr(configure, "tables_kept", lambda sizing, headers, *rest: [
        Table(header, TABLE.vctrl_mv, TABLE.drv_mv) for header in headers])

    def gaps(sizing, header, levels, samples, *rest):
        pairs = {}
        for corner, level in levels.items():
            nominal = TABLE.set_drv(corner.name, level)
            pairs[corner.name, None] = (nominal, 0.0)
            for seed in range(1, samples + 1):
                spread = SPREAD_MV[seed % len(SPREAD_MV)]
                pairs[corner.name, seed] = (nominal - penalty(level) + spread, BITCELL[corner.name] - abs(spread))
        return pairs
    monkeypatch.setattr(configure, "gaps_kept", gaps)


def test_a_confirmation_that_misses_raises_the_level(monkeypatch, tmp_path):
    # the present level's run sets the first offsets, the leading header's run at 140 mV reads 8 mV
    # worse and moves the choice to 160 mV, where the sets read 20 mV worse: the confirmation misses by
    # 5.44 mV on its 3 sigma row (the spread's mean less 3 sigma is -15.44 mV), and the level rises by
    # that and the guard to 175 mV, which meets the rows
    stub_runs(monkeypatch, lambda level: 0.0 if level == SIZING.vctrl_mv[0] else 8.0 if level < 150 else 20.0)
    study = configure.configure(SIZING, CORNERS, [HEADER], tmp_path, 1, samples=10, guard_mv=5, leading=1)

    first, second = study.attempts
    assert first[2] > 0 and second[2] <= 0
    assert (first[0], second[0]) == (160, 175)
    assert first[2] == pytest.approx(5.44, abs=0.01)
    assert second[0] == 5 * math.ceil((first[0] + first[2] + 5) / 5)
    assert study.chosen.level_mv == second[0]
    assert study.chosen.levels_mv[1] - study.chosen.levels_mv[0] == study.chosen.step_mv


def test_three_missed_confirmations_fail(monkeypatch, tmp_path):
    # above 140 mV the sets lose as much as the table gains, so no raise of the level can meet the rows
    stub_runs(monkeypatch, lambda level: 0.0 if level == SIZING.vctrl_mv[0] else 8.0 + max(0.0, level - 140) * 0.5)
    with pytest.raises(ConfigureError, match="3 confirmation runs missed"):
        configure.configure(SIZING, CORNERS, [HEADER], tmp_path, 1, samples=10, guard_mv=5, leading=1)


def test_sizing_file_round_trip(monkeypatch, tmp_path):
    stub_runs(monkeypatch, lambda level: 0.0)
    study = configure.configure(SIZING, CORNERS, [HEADER], tmp_path, 1, samples=10, guard_mv=5, leading=1)
    chosen = dataclasses.replace(configure.header_sizing(SIZING, study.chosen.table.header),
                                 vctrl_mv=study.chosen.levels_mv)
    path = tmp_path / "sizing.toml"
    loaded = design.dump(chosen, path, "test", configure.sizing_table(study, "garvis configure", "abc1234"))

    assert loaded.header == HEADER
    assert loaded.vctrl_mv == study.chosen.levels_mv
    assert 'least_excess = { mv = ' in path.read_text()
