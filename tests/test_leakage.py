import re
from pathlib import Path

import pytest

from garvis import design, leakage, measure, netlist, post, spec

ROOT = Path(__file__).resolve().parents[1]
SIZING = design.load(ROOT / "design" / "sizing.toml")
LOG = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
storage nodes above VSS: Q 1.97e-05 V, QB 0.3 V
current_pa = 9.36334E-05
bitline_pa = 8.52858E-06
power_pw = 3.06486E-05
"""


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


# post script

def test_post_prints_the_leakage(signoff, capsys):
    (signoff / "run.log").write_text(LOG)

    assert post.main(["leakage"]) == 0
    assert capsys.readouterr().out == "current_pa = 9.36334e-05\nbitline_pa = 8.52858e-06\npower_pw = 3.06486e-05\n"


def test_post_without_the_bitline_current_fails(signoff, capsys):
    (signoff / "run.log").write_text(LOG.replace("bitline_pa = 8.52858E-06\n", ""))

    assert post.main(["leakage"]) == 1
    assert capsys.readouterr().out == ""
    with pytest.raises(measure.MeasureError, match="no bitline_pa"):
        post.leakage(signoff)


def test_post_with_a_garbled_or_negative_current_fails(signoff, capsys):
    for printed in ("9.36334E-05E", "-9.36334E-05"):
        (signoff / "run.log").write_text(LOG.replace("9.36334E-05", printed))

        assert post.main(["leakage"]) == 1, printed
        assert capsys.readouterr().out == "", printed


# second method's devices

def test_the_device_sum_takes_the_off_devices_at_the_cell_sizes():
    cell = {fields[0]: fields[5:] for fields in map(str.split, netlist.bitcell(SIZING).splitlines())
            if fields and fields[0].startswith("X")}
    found = {}
    for device in leakage.leaking_devices(SIZING):
        name, *fields = device["line"].split()
        assert fields[4:] == cell[name], name
        found[name] = (fields[:4], device["supply"], device["bitline"])

    assert found == {"XPU1": (["vss", "xpu1_g", "xpu1_s", "xpu1_b"], ["xpu1_g", "xpu1_s", "xpu1_b"], []),
                     "XAX1": (["xax1_d", "vss", "vss", "vss"], [], ["xax1_d"]),
                     "XPD2": (["xpd2_d", "vss", "vss", "vss"], ["xpd2_d"], []),
                     "XAX2": (["xax2_d", "vss", "xax2_s", "vss"], ["xax2_s"], ["xax2_d"])}


# runs

# at ss_m40 and 1.8 V nearly all the supply current is the off pull-up's GIDL into the n-well, and at
# fs_125 the junctions of the access device on the QB side carry two fifths of the bitline current. At
# tt_m40 and 1.8 V an operating point from a .nodeset alone landed on the metastable point.
@pytest.mark.parametrize("process, temp, supply_mv, low_pa, high_pa",
                         [("tt", 27, 1800, 1, 100), ("ss", -40, 300, 1e-5, 1e-3), ("ss", -40, 1800, 0.1, 10),
                          ("fs", 125, 1800, 1e3, 1e5), ("tt", -40, 1800, 0.1, 10)],
                         ids=["tt_27_1800", "ss_m40_300", "ss_m40_1800", "fs_125_1800", "tt_m40_1800"])
def test_bench_and_device_sum_agree(tmp_path, kit, process, temp, supply_mv, low_pa, high_pa):
    bench = leakage.cell_leakage(tmp_path / "bench", process, temp, supply_mv, root=ROOT)
    total = leakage.device_sum(tmp_path / "devices", process, temp, supply_mv, root=ROOT)

    assert low_pa < bench["current_pa"] < high_pa, bench
    for name in post.LEAKAGE:
        assert 0.8 < total[name] / bench[name] < 1.2, (name, bench, total)
    for figures in (bench, total):
        power_pw = supply_mv / 1000 * (figures["current_pa"] + figures["bitline_pa"])
        assert figures["power_pw"] == pytest.approx(power_pw, rel=1e-4), figures


def test_leakage_rises_with_supply(tmp_path, kit):
    corner = spec.Corner("tt_27", "tt", 27)
    found = leakage.table(SIZING, [corner], {"tt_27": [400, 1800]}, tmp_path, workers=2)

    assert sorted(found) == [("tt_27", 400), ("tt_27", 1800)]
    for name in post.LEAKAGE:
        assert found[("tt_27", 1800)][name] > found[("tt_27", 400)][name], found


def test_a_cell_that_lost_its_state_gives_no_figure(tmp_path, kit):
    folder = tmp_path / "lost"
    with pytest.raises(leakage.LeakageError, match=f"{re.escape(str(folder))}: .*no current_pa"):
        leakage.cell_leakage(folder, "ss", -40, 80, root=ROOT)
