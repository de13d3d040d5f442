import json
import shutil
from pathlib import Path

import pytest

from garvis import design, montecarlo, runner, spec

ROOT = Path(__file__).resolve().parents[1]
CORNER = spec.Corner("tt_27", "tt", 27)
LIMITS = spec.load(ROOT / "signoff" / "bitcell.limits.toml")


def row(seed, drv_mv=250.0):
    return {"corner": "tt_27", "seed": seed, "state0_mv": drv_mv, "state1_mv": 50.0, "drv_mv": drv_mv,
            "reference_low_mv": 190, "snm_low_mv": -5.0, "reference_high_mv": 290, "snm_high_mv": 30.0,
            "top_mv": 800, "held_at_bottom": [1]}


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A root with the sizing file and stand-in extracted netlists, and a models folder for the deck's header."""
    root = tmp_path / "project"
    (root / "design").mkdir(parents=True)
    shutil.copy(ROOT / "design" / "sizing.toml", root / "design" / "sizing.toml")
    for path in runner.NETLISTS[montecarlo.NETLIST]:
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        (root / path).write_text(f"* {Path(path).stem}\n.subckt {Path(path).stem} bl blb wl vdd vss\n.ends\n")
    (tmp_path / "kit" / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    return root


@pytest.fixture
def samples(monkeypatch):
    def install(failing=()):
        def fake(corner, seed, folder, references, root="."):
            if seed in failing:
                raise runner.RunError(f"drv: void search, see {folder}/states")
            found = row(seed, 200.0 + seed)
            found["reference_low_mv"], found["reference_high_mv"] = references
            return found
        monkeypatch.setattr(montecarlo, "sample", fake)
    return install


def run(folder, project, seeds=(1, 2, 3), references=(190, 290), commit="unknown"):
    rows, _ = montecarlo.run_corner(CORNER, list(seeds), folder, references, workers=1, root=project,
                                    progress=lambda text: None, commit=commit)
    return rows


def mark(folder, seeds=(1, 2, 3)):
    # a run folder is emptied before its sample runs, so the marks show which ran again
    for seed in seeds:
        (folder / f"seed_{seed}" / "mark").write_text("")


def marked(folder, seeds=(1, 2, 3)):
    return [seed for seed in seeds if (folder / f"seed_{seed}" / "mark").is_file()]


def test_references_are_the_grid_point_at_or_above_the_nominal_drv():
    assert montecarlo.references_mv(185.77) == (190, 290)
    assert montecarlo.references_mv(190.0) == (190, 290)


def test_a_finished_sample_is_read_back_and_not_run_again(tmp_path, project, samples):
    samples()
    first = run(tmp_path / "mc", project)
    mark(tmp_path / "mc")
    again = run(tmp_path / "mc", project, seeds=(1, 2, 3, 4))

    assert [found["drv_mv"] for found in again] == [201.0, 202.0, 203.0, 204.0]
    assert again[:3] == first
    assert marked(tmp_path / "mc") == [1, 2, 3]


@pytest.mark.parametrize("netlist", runner.NETLISTS[montecarlo.NETLIST])
def test_a_changed_netlist_runs_the_finished_samples_again(tmp_path, project, samples, netlist):
    samples()
    first = run(tmp_path / "mc", project)
    mark(tmp_path / "mc")
    with open(project / netlist, "a") as handle:
        handle.write("* resized\n")
    again = run(tmp_path / "mc", project)

    assert marked(tmp_path / "mc") == []
    assert [found["digest"] for found in again] != [found["digest"] for found in first]

    # the replaced records are read back on a restart
    mark(tmp_path / "mc")
    assert run(tmp_path / "mc", project) == again
    assert marked(tmp_path / "mc") == [1, 2, 3]


def test_changed_references_run_the_finished_samples_again(tmp_path, project, samples):
    samples()
    run(tmp_path / "mc", project, references=(190, 290), commit="1111111")
    mark(tmp_path / "mc")
    again = run(tmp_path / "mc", project, references=(200, 300), commit="2222222")

    assert marked(tmp_path / "mc") == []
    assert [(found["reference_low_mv"], found["reference_high_mv"]) for found in again] == [(200, 300)] * 3
    assert json.loads((tmp_path / "mc" / "timing.json").read_text())["commits"] == ["2222222"]

    # a restart at the same references adds its commit to the record
    run(tmp_path / "mc", project, seeds=(1, 2, 3, 4), references=(200, 300), commit="3333333")
    assert json.loads((tmp_path / "mc" / "timing.json").read_text())["commits"] == ["2222222", "3333333"]


def test_a_record_without_a_digest_is_stale(tmp_path, project, samples):
    samples()
    first = run(tmp_path / "mc", project)
    for found in first:
        del found["digest"]
        (tmp_path / "mc" / f"seed_{found['seed']}" / "figures.json").write_text(json.dumps(found))
    mark(tmp_path / "mc")
    progress = []
    montecarlo.run_corner(CORNER, [1, 2, 3], tmp_path / "mc", (190, 290), workers=1, root=project,
                          progress=progress.append)

    assert marked(tmp_path / "mc") == []
    assert progress[0] == "tt_27: 0 of 3 samples already finished, 3 stale ones to run again"


def test_each_corner_and_seed_has_a_digest_of_its_own(project):
    sizing = design.load(project / "design" / "sizing.toml")
    netlists = "".join(path.read_text() for path in runner.netlist_paths(montecarlo.NETLIST, project))
    digests = {(corner.name, seed): montecarlo.digest(corner, seed, (190, 290), sizing, netlists, project)
               for corner in LIMITS.corners for seed in (1, 2)}

    assert len(set(digests.values())) == len(digests)
    assert montecarlo.digest(LIMITS.corner("tt_27"), 1, (190, 290), sizing, netlists, project) == digests[("tt_27", 1)]


def test_a_failed_sample_stops_the_run_with_its_seed_and_log(tmp_path, project, samples):
    samples(failing=(2,))
    with pytest.raises(montecarlo.MonteCarloError, match=r"tt_27 seed 2: drv: void search, see .*seed_2/states"):
        run(tmp_path / "mc", project)
    assert montecarlo.finished(tmp_path / "mc" / "seed_2", "any") is None


def test_a_garbled_or_short_record_fails(tmp_path):
    (tmp_path / "figures.json").write_text('{"corner": "tt_27", "seed": 1')
    with pytest.raises(montecarlo.MonteCarloError, match="not a sample's record"):
        montecarlo.finished(tmp_path, "any")
    short = row(1)
    del short["snm_high_mv"]
    (tmp_path / "figures.json").write_text(json.dumps(short))
    with pytest.raises(montecarlo.MonteCarloError, match="a field is missing"):
        montecarlo.finished(tmp_path, "any")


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


@pytest.mark.parametrize("highest", [LIMITS.corners[0].name, LIMITS.corners[-1].name])
def test_the_highest_nominal_corner_is_found_first_or_last(tmp_path, monkeypatch, highest):
    figures = {corner.name: 150.0 + 3 * index for index, corner in enumerate(LIMITS.corners)}
    figures[highest] = 260.0
    by_conditions = {(corner.process, corner.temp): figures[corner.name] for corner in LIMITS.corners}

    def fake(folder, process, temp, *rest):
        return {"drv_mv": by_conditions[(process, temp)]}

    monkeypatch.setattr(runner, "bracketed_drv", fake)
    found, nominal = montecarlo.highest_nominal_corner(LIMITS, tmp_path, workers=2)

    assert found == highest
    assert nominal == figures
