from pathlib import Path

import pytest

from garvis import design, layout

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def sizing():
    return design.load(ROOT / "design" / "sizing.toml")


def clipped(rects, width):
    return {(rect.layer, rect.x1, rect.y1, round(min(rect.x2, width), 3), rect.y2)
            for rect in rects if rect.x1 < width}


def test_canary_core_is_the_bitcell_core(sizing):
    bitcell = layout.bitcell(sizing)
    canary = layout.canary(sizing)
    x, y, _, height, _ = layout.bitcell_geometry(sizing)
    pull_up_supply = {("li", x["supply"], y["pcontact"], round(x["supply"] + 0.17, 3), height),
                      ("mcon", x["supply"], round(height - y["rail_cut"] - 0.17, 3),
                       round(x["supply"] + 0.17, 3), round(height - y["rail_cut"], 3))}

    missing = clipped(bitcell.rects, bitcell.width) - clipped(canary.rects, bitcell.width)

    assert missing == pull_up_supply


def test_canary_pull_ups_leave_the_vdd_rail(sizing):
    canary = layout.canary(sizing)
    x, y, _, height, _ = layout.bitcell_geometry(sizing)
    rail_bottom = height - y["rail"]
    column = [rect for rect in canary.rects if rect.x1 == x["supply"]]

    assert not [rect for rect in column if rect.layer == "mcon" and rect.y2 > rail_bottom]
    assert not [rect for rect in column if rect.layer == "li" and rect.y2 >= height]


def test_bitcell_fits_the_area_row(sizing):
    assert layout.bitcell(sizing).area <= 8.0


def test_header_too_wide_for_its_band(sizing):
    wide = design.Sizing(**{**sizing.__dict__, "header": design.Device(0.8, 1.0)})

    with pytest.raises(layout.LayoutError, match="header"):
        layout.canary(wide)


def test_header_too_short_for_its_gate_contact(sizing):
    short = design.Sizing(**{**sizing.__dict__, "header": design.Device(0.42, 0.2)})

    with pytest.raises(layout.LayoutError, match="gate contact"):
        layout.canary(short)
