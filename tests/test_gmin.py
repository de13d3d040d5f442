def test_drv_at_ss_m40_holds_with_a_lower_gmin(tmp_path, simulate):
    default = simulate("drv", tmp_path / "gmin18", "ss", -40, seed=7, options="gmin=1e-18 abstol=1e-20")
    lower = simulate("drv", tmp_path / "gmin19", "ss", -40, seed=7, options="gmin=1e-19 abstol=1e-20")
    values = (default, lower)

    assert 100 < default["drv_mv"] < 500, values
    assert abs(default["drv_mv"] - lower["drv_mv"]) < 2.0, values


def test_drv_at_ss_m40_moves_with_the_simulator_default(tmp_path, simulate):
    default = simulate("drv", tmp_path / "gmin18", "ss", -40, seed=7, options="gmin=1e-18 abstol=1e-20")
    loose = simulate("drv", tmp_path / "gmin12", "ss", -40, seed=7, options="gmin=1e-12 abstol=1e-20")

    assert loose["drv_mv"] - default["drv_mv"] > 2.0, (default, loose)
