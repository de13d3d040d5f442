"""Renders the bench templates into sign-off decks and sizer decks."""

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"

# forcing resistor of the butterfly: tied and open, in ohms
TIE_OHMS = "1"
OPEN_OHMS = "1e24"

SETTINGS = {
    "open": OPEN_OHMS,
    "tie": TIE_OHMS,
    "step": "1m",           # forced-node sweep step, in volts
    "tran_step": "10p",
    "tran_stop": "10n",     # settles a written cell at 1.8 V at every corner
    "steps": 12,            # write bisection: 1.8 V / 2**12 = 0.44 mV
    "records": "write_search.txt",
    "drv_top_mv": 500,      # DRV grid: top, bottom and step of VDD
    "drv_bottom_mv": 50,
    "drv_step_mv": 10,
    "drv_points": 100,      # forced-node sweep points at each supply
    "retention_top_mv": 500,
    "retention_bottom_mv": 50,
    "retention_steps": 10,  # 450 mV / 2**10 = 0.44 mV
    # the held-state test settles for 1000 s: with its junction capacitance, a cell at ss_m40 near
    # its DRV takes tens of seconds to leave a state it can't hold
    "retention_step": "1",
    "retention_stop": "1e3",
    "retention_max_step": "50",
    "retention_check": "100",   # the split at this time and at the end must not fall by more than half
    "retention_keep": 0.5,
    "retention_floor": 0.01,    # smallest split of a held state, as a share of the supply
    "write_release": "11n",  # end of the ramp that opens the write switches
    "gap_top_mv": 1000,
    "gap_bottom_mv": 50,
    "gap_steps": 11,        # 950 mV / 2**11 = 0.46 mV
    "replicas": 3,
}

# the lowest canary set: a '0' cell and a '1' cell in each replica
CANARIES = [{"name": f"c{state}r{replica}", "state": state, "replica": replica}
            for replica in range(1, SETTINGS["replicas"] + 1) for state in (0, 1)]

BENCHES = ("hold", "read", "write", "drv", "retention", "gap")


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), trim_blocks=True,
                              lstrip_blocks=True, undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def render(name, header="", sizing=None):
    template = environment().get_template(f"{name}.sp.j2")
    vctrl = f"{sizing.vctrl_mv[0] / 1000:g}" if sizing is not None else "0"
    return template.render(header=header, canaries=CANARIES, vctrl=vctrl, **SETTINGS)


def write_all(sizing, folder="build/benches", header=""):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in BENCHES:
        path = folder / f"{name}.sp"
        path.write_text(render(name, header, sizing))
        written.append(path)
    return written
