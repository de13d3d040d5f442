import pytest


@pytest.mark.parametrize("process, temp, seed", [
    ("tt", 27, None), ("ss", -40, None),
    ("tt", 27, 1), ("tt", 27, 2), ("tt", 27, 3),
])
def test_held_state_agrees_with_the_snm_zero(tmp_path, simulate, process, temp, seed):
    held = simulate("retention", tmp_path / "retention", process, temp, seed)
    butterfly = simulate("drv", tmp_path / "drv", process, temp, seed)

    assert abs(held["drv_mv"] - butterfly["drv_mv"]) <= 3.0, (held, butterfly)


@pytest.mark.parametrize("process, temp, seed, lost, kept", [
    ("tt", 27, 2, 1, 0), ("tt", 27, 6, 0, 1),
])
def test_drv_is_the_lost_state_for_seeds_skewed_each_way(tmp_path, simulate, process, temp, seed, lost, kept):
    figures = simulate("retention", tmp_path / "retention", process, temp, seed)

    assert f"state{kept}_mv" not in figures, figures
    assert figures["drv_mv"] == figures[f"state{lost}_mv"], figures
