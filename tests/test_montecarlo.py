import json

import pytest

from garvis import montecarlo, runner, spec

CORNER = spec.Corner("tt_27", "tt", 27)


def row(seed, drv_mv=250.0):
    return {"corner": "tt_27", "seed": seed, "state0_mv": drv_mv, "state1_mv": 50.0, "drv_mv": drv_mv,
            "reference_low_mv": 190, "snm_low_mv": -5.0, "reference_high_mv": 290, "snm_high_mv": 30.0,
            "top_mv": 800, "held_at_bottom": [1]}


@pytest.fixture
def samples(monkeypatch):
    def install(failing=()):
        def fake(corner, seed, folder, references, root="."):
            if seed in failing:
                raise runner.RunError(f"drv: void search, see {folder}/states")
            return row(seed, 200.0 + seed)
        monkeypatch.setattr(montecarlo, "sample", fake)
    return install


def test_references_are_the_grid_point_at_or_above_the_nominal_drv():
    assert montecarlo.references_mv(185.77) == (190, 290)
    assert montecarlo.references_mv(190.0) == (190, 290)


def test_a_finished_sample_is_read_back_and_not_run_again(tmp_path, samples):
    samples()
    first, _ = montecarlo.run_corner(CORNER, [1, 2, 3], tmp_path, (190, 290), workers=1, progress=lambda text: None)
    # a run folder is emptied before its sample runs, so the marks show which ran again
    for seed in (1, 2, 3):
        (tmp_path / f"seed_{seed}" / "mark").write_text("")
    again, _ = montecarlo.run_corner(CORNER, [1, 2, 3, 4], tmp_path, (190, 290), workers=1, progress=lambda text: None)

    assert [found["drv_mv"] for found in again] == [201.0, 202.0, 203.0, 204.0]
    assert again[:3] == first
    assert all((tmp_path / f"seed_{seed}" / "mark").is_file() for seed in (1, 2, 3))


def test_a_failed_sample_stops_the_run_with_its_seed_and_log(tmp_path, samples):
    samples(failing=(2,))
    with pytest.raises(montecarlo.MonteCarloError, match=r"tt_27 seed 2: drv: void search, see .*seed_2/states"):
        montecarlo.run_corner(CORNER, [1, 2, 3], tmp_path, (190, 290), workers=1, progress=lambda text: None)
    assert montecarlo.finished(tmp_path / "seed_2") is None


def test_a_garbled_or_short_record_fails(tmp_path):
    (tmp_path / "figures.json").write_text('{"corner": "tt_27", "seed": 1')
    with pytest.raises(montecarlo.MonteCarloError, match="not a sample's record"):
        montecarlo.finished(tmp_path)
    short = row(1)
    del short["snm_high_mv"]
    (tmp_path / "figures.json").write_text(json.dumps(short))
    with pytest.raises(montecarlo.MonteCarloError, match="a field is missing"):
        montecarlo.finished(tmp_path)


@pytest.mark.parametrize("values", [[210.0, 320.0, 250.0], [320.0, 250.0, 210.0]])
def test_the_worst_sample_is_the_highest_in_either_order(values):
    found = montecarlo.summary(values)

    assert found["worst"] == 320.0
    assert values[found["worst_index"]] == 320.0
    assert found["p50"] == 250.0


def test_the_csv_holds_one_row_a_sample_in_the_columns_of_the_model():
    text = montecarlo.csv_text([row(1), row(2, 260.0)])

    assert text.splitlines()[0] == ",".join(montecarlo.FIELDS)
    assert text.splitlines()[2] == "tt_27,2,260.0000,50.0000,260.0000,190.0000,-5.0000,290.0000,30.0000"


def test_the_histogram_has_a_bar_for_each_filled_bin():
    picture = montecarlo.histogram_svg({"tt_27": [row(1, 201.0), row(2, 204.0), row(3, 236.0)]})

    assert picture.startswith("<svg") and picture.rstrip().endswith("</svg>")
    assert picture.count('fill-opacity="0.6"') == 2
