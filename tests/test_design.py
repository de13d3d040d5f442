from pathlib import Path

import pytest

from garvis import design

CASE = Path(__file__).parent / "cases" / "sizing.toml"


def sizing_file(tmp_path, old="", new=""):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "sizing.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_valid_file_loads():
    sizing = design.load(CASE)

    assert sizing.pd == design.Device(0.6, 0.16)
    assert sizing.ax == design.Device(0.45, 0.18)
    assert sizing.pu == design.Device(0.42, 0.2)
    assert sizing.header == design.Device(0.5, 0.9)
    assert sizing.vctrl_mv == (200, 240, 280, 320, 360, 400, 440, 480)
    assert sizing.tap_width == 0.48
    assert sizing.path == CASE


def test_missing_file(tmp_path):
    path = tmp_path / "sizing.toml"

    with pytest.raises(design.SizingError, match="not found") as error:
        design.load(path)
    assert str(path) in str(error.value)


def test_garbled_toml(tmp_path):
    path = sizing_file(tmp_path, "[bitcell.ax]", "[bitcell.ax")

    with pytest.raises(design.SizingError, match="not valid TOML") as error:
        design.load(path)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("old, new, key", [
    ("l = 0.2\n", "", "bitcell.pu.l"),
    ("w = 0.6", 'w = "0.6"', "bitcell.pd.w"),
    ("w = 0.6", "w = -0.6", "bitcell.pd.w"),
    ("w = 0.45", "w = 0", "bitcell.ax.w"),
    ("w = 0.45", "w = 0.4", "bitcell.ax.w"),
    ("l = 0.16", "l = 0.14", "bitcell.pd.l"),
    ("w = 0.6", "w = 0.602", "bitcell.pd.w"),
    ("l = 0.18", "l = 0.181", "bitcell.ax.l"),
    ('kit = "sky130"', 'kit = "nokit"', "kit"),
    ("l = 0.9\n", "", "canary.header.l"),
    ("vctrl_mv = [200, ", "vctrl_mv = [", "canary.vctrl_mv"),
    ("240, 280", "280, 240", "canary.vctrl_mv"),
    ("480]", "1801]", "canary.vctrl_mv"),
], ids=["missing-key", "not-a-number", "negative-width", "zero-width", "narrow-width",
        "short-length", "off-grid-width", "off-grid-length", "other-kit", "missing-header-key",
        "seven-settings", "falling-settings", "setting-past-1800"])
def test_bad_value_names_file_and_key(tmp_path, old, new, key):
    path = sizing_file(tmp_path, old, new)

    with pytest.raises(design.SizingError) as error:
        design.load(path)
    assert str(path) in str(error.value)
    assert f"key {key}" in str(error.value)


# PERIPHERY
PERIPHERY = """
[periphery]

[periphery.precharge]
w = 1
l = 0.15

[periphery.equaliser]
w = 0.5
l = 0.15

[periphery.write]
w = 1.5
l = 0.15

[periphery.wordline_p]
w = 2
l = 0.15

[periphery.wordline_n]
w = 1
l = 0.15
"""


def test_the_periphery_loads_and_a_dump_keeps_it(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text(CASE.read_text() + PERIPHERY)
    assert design.periphery(path)["write"] == design.Device(1.5, 0.15)

    design.dump(design.load(path), path, "rewritten")
    assert design.periphery(path)["wordline_p"] == design.Device(2.0, 0.15)


@pytest.mark.parametrize("old, new, key", [
    ("[periphery.equaliser]\nw = 0.5\nl = 0.15\n", "", "periphery.equaliser"),
    ("w = 1.5", "w = 0.4", "periphery.write.w"),
    ("w = 2\nl = 0.15", "w = 2\nl = 0.14", "periphery.wordline_p.l"),
], ids=["missing-device", "narrow-width", "short-length"])
def test_a_bad_periphery_names_file_and_key(tmp_path, old, new, key):
    path = tmp_path / "sizing.toml"
    assert old in PERIPHERY
    path.write_text(CASE.read_text() + PERIPHERY.replace(old, new, 1))
    with pytest.raises(design.SizingError) as error:
        design.periphery(path)
    assert f"key {key}" in str(error.value)


def test_a_file_without_a_periphery_fails(tmp_path):
    with pytest.raises(design.SizingError, match="missing key periphery"):
        design.periphery(CASE)
