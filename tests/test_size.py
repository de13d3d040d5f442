import dataclasses

import pytest

from garvis import characterise, design, size, spec

ROOT = __import__("pathlib").Path(__file__).resolve().parents[1]
LIMITS = spec.load(ROOT / "signoff" / "bitcell.limits.toml")
BASE = design.load(ROOT / "design" / "sizing.toml")
CORNERS = [corner.name for corner in LIMITS.corners]


def spread(mean, deviation, count=50):
    return [mean + deviation * (-1) ** index for index in range(count)]


def candidate(hold=600.0, read=230.0, write=520.0, drv_nominal=198.0, drv_worst=317.0,
              read_tail=(230.0, 20.0), write_tail=(520.0, 40.0), worst_corner="tt_27", area=7.4):
    """A scored candidate whose rows read the given figures at worst_corner and better elsewhere."""
    found = size.Candidate(BASE, area)
    for bench, value in (("hold", hold), ("read", read), ("write", write)):
        for corner in CORNERS:
            found.nominal[(bench, corner)] = value if corner == worst_corner else value + 50
    found.nominal[("drv", "tt_27")] = drv_nominal
    found.drv_samples["tt_27"] = [drv_nominal] * 46 + [drv_worst, drv_nominal, drv_nominal, drv_nominal]
    found.tail_samples = {"read_snm": spread(*read_tail), "write_trip": spread(*write_tail)}
    return found


# ranking

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_larger_tail_margin_ranks_first(order):
    narrow = candidate(read_tail=(230.0, 28.0))
    wide = candidate(read_tail=(230.0, 24.0))
    pair = [(narrow, wide)[index] for index in order]

    assert size.tail_margin(wide, LIMITS) > size.tail_margin(narrow, LIMITS)
    assert size.rank(pair, LIMITS)[0] is wide
    assert size.choose(pair, LIMITS) is wide


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_candidates_that_miss_rank_by_their_smallest_margin(order):
    worse = candidate(read=90.0)
    better = candidate(read=95.0)
    pair = [(worse, better)[index] for index in order]

    assert size.rank(pair, LIMITS)[0] is better
    with pytest.raises(size.SizeError, match="no candidate meets every row"):
        size.choose(pair, LIMITS)


def test_a_candidate_that_meets_every_row_beats_one_with_better_tails_that_misses():
    meets = candidate(read_tail=(230.0, 30.0))
    misses = candidate(write=299.9, read_tail=(230.0, 10.0))

    assert size.rank([misses, meets], LIMITS)[0] is meets


@pytest.mark.parametrize("row, figures", [
    ("hold_snm", {"hold": 249.9}),
    ("read_snm", {"read": 99.9}),
    ("write_trip", {"write": 299.9}),
])
def test_a_row_just_past_its_limit_is_rejected(row, figures):
    past = candidate(worst_corner="sf_125", **figures)
    inside = candidate(worst_corner="sf_125", **{key: value + 0.2 for key, value in figures.items()})

    assert size.smallest_margin(past, LIMITS).row == row
    assert not size.meets_every_row(past, LIMITS)
    assert size.meets_every_row(inside, LIMITS)
    with pytest.raises(size.SizeError):
        size.choose([past], LIMITS)


def test_a_wide_nominal_drv_margin_with_a_worst_sample_just_past_350_mv_is_rejected():
    wide = candidate(drv_nominal=198.0, drv_worst=350.1, read_tail=(230.0, 10.0))
    narrow = candidate(drv_nominal=300.0, drv_worst=349.9)
    samples = wide.drv_samples
    wide.drv_samples = {}
    assert wide in size.leaders([wide, narrow], LIMITS)

    wide.drv_samples = samples
    assert size.row_margin(wide, LIMITS, "drv_mc").where == "tt_27 seed 47 of 50"
    assert not size.meets_every_row(wide, LIMITS)
    assert size.choose([wide, narrow], LIMITS) is narrow
    with pytest.raises(size.SizeError):
        size.choose([wide], LIMITS)


def test_drv_before_its_samples_is_scored_by_the_nominal_figure_and_meets_nothing():
    unsampled = candidate()
    unsampled.drv_samples = {}

    assert size.row_margin(unsampled, LIMITS, "drv_mc").where == "tt_27 nominal"
    assert not size.meets_every_row(unsampled, LIMITS)


@pytest.mark.parametrize("values", [[300.0, 320.0], [320.0, 300.0]])
def test_the_worst_drv_sample_is_the_highest_in_either_order(values):
    found = candidate()
    found.drv_samples["tt_27"] = values

    margin = size.row_margin(found, LIMITS, "drv_mc")
    assert margin.value == 320.0
    assert margin.where == f"tt_27 seed {values.index(320.0) + 1} of 2"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_corner_is_the_smaller_figure_in_either_order(order):
    found = candidate()
    first, second = (CORNERS[index] for index in order)
    found.nominal[("read", first)] = 150.0
    found.nominal[("read", second)] = 140.0

    assert size.row_margin(found, LIMITS, "read_snm").where == second


def test_a_missing_figure_or_tail_fails():
    found = candidate()
    del found.nominal[("write", "fs_125")]
    with pytest.raises(size.SizeError, match="no write figure at fs_125"):
        size.row_margin(found, LIMITS, "write_trip")

    found = candidate()
    found.tail_samples["write_trip"] = [500.0]
    with pytest.raises(size.SizeError, match="write_trip tail"):
        size.tails(found)


def test_tails_are_the_mean_less_four_and_a_half_sigma():
    found = candidate(read_tail=(200.0, 10.0), write_tail=(500.0, 20.0))
    tails = size.tails(found)

    sigma = (50 / 49) ** 0.5
    assert tails["read_snm"] == pytest.approx(200.0 - 4.5 * 10.0 * sigma)
    assert tails["write_trip"] == pytest.approx(500.0 - 4.5 * 20.0 * sigma)


# area

def test_a_candidate_just_past_the_area_row_is_left_out():
    grid = {"pd_w": (0.6, 0.605), "ax_w": (0.42,), "pu_w": (0.5,), "ax_l": (0.15,), "pd_l": (0.2,)}
    kept, outside, undrawable = size.grid_candidates(BASE, LIMITS, grid)

    assert [found.area_um2 for found in kept] == [pytest.approx(8.0, abs=1e-3)]
    assert (outside, undrawable) == (1, 0)


def test_the_area_model_is_the_layout_generators():
    from garvis import layout
    _, _, width, height, _ = layout.bitcell_geometry(BASE)

    assert size.area_um2(BASE) == pytest.approx(width * height)
    assert size.area_um2(BASE) == pytest.approx(layout.bitcell(BASE).area)


def test_sizes_the_layout_cannot_draw_fail():
    split = dataclasses.replace(BASE, pu=design.Device(0.42, 0.18))
    with pytest.raises(size.SizeError, match="can't draw"):
        size.area_um2(split)


# sizing file

def test_the_sizing_file_round_trips_with_a_search_table(tmp_path):
    extra = '[search]\ncommand = "garvis size"\n'
    written = design.dump(dataclasses.replace(BASE, pd=design.Device(0.6, 0.18), pu=design.Device(0.42, 0.18)),
                          tmp_path / "sizing.toml", "chosen by a test", extra)

    assert written.pd == design.Device(0.6, 0.18)
    assert written.vctrl_mv == BASE.vctrl_mv and written.header == BASE.header
    assert (tmp_path / "sizing.toml").read_text().startswith("# chosen by a test\n")
    assert "[search]" in (tmp_path / "sizing.toml").read_text()
    labelled = size.Candidate(size.with_sizes(BASE, 0.55, 0.42, 0.5, 0.18, 0.15), 7.5)
    assert labelled.label == "PD 0.55/0.15, AX 0.42/0.18, PU 0.5/0.15"


# characterisation

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_characterisation_worst_corner_in_either_order(order):
    result = characterise.Characterisation({}, {}, 0.0)
    for corner in CORNERS:
        result.nominal[("write", corner)] = 600.0
    first, second = (CORNERS[index] for index in order)
    result.nominal[("write", first)] = 520.0
    result.nominal[("write", second)] = 510.0

    assert result.worst(LIMITS.row("write_trip")) == (510.0, second)


def test_characterisation_with_a_corner_missing_fails():
    result = characterise.Characterisation({("hold", "tt_27"): 700.0}, {}, 0.0)
    with pytest.raises(characterise.CharacteriseError, match="1 of 15 corners"):
        result.worst(LIMITS.row("hold_snm"))


def test_limits_that_cannot_be_read_fail(tmp_path):
    with pytest.raises(spec.SpecError, match="not found"):
        spec.load(tmp_path / "missing.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('[[corner]]\nname = "tt_27"\nprocess = "tt"\ntemp = "warm"\n')
    with pytest.raises(spec.SpecError, match="not a number"):
        spec.load(garbled)
    with pytest.raises(spec.SpecError, match="no limit"):
        spec.Row("drv_corners", "drv.drv_mv", None, None, 0, ()).margin(100.0)


def test_a_failed_run_stops_the_characterisation_with_its_job(tmp_path):
    broken = spec.Corner("nokit_27", "nokit", 27)
    jobs = [characterise.Job("hold", broken)]
    with pytest.raises(characterise.CharacteriseError, match="hold at nokit_27 seed 0: unknown process corner"):
        characterise.run_jobs(jobs, tmp_path, BASE, workers=1)



def test_the_characterisation_table_names_the_worst_corner_and_sample():
    result = characterise.Characterisation({}, {("drv", "tt_27"): [250.0, 300.0, 280.0]}, 12.0)
    for bench, value in (("hold", 700.0), ("read", 300.0), ("write", 600.0), ("drv", 200.0)):
        for corner in CORNERS:
            result.nominal[(bench, corner)] = value
    result.nominal[("read", "sf_125")] = 250.0
    text = characterise.table(result, LIMITS, BASE, "a test")

    assert "| read_snm | at least 100 | 250.00 | sf_125 | 150.0% |" in text
    assert "| drv_mc | at most 350 | 300.00 (worst of 3, seed 2) | tt_27 | 14.3% |" in text
    assert characterise.values(result).splitlines()[0] == "bench,corner,seed,value_mv"
