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
    "write_release": "11n",     # end of the ramp that opens the write switches
    "retention_floor": 0.01,    # smallest split of a held state, as a share of the supply
    "gap_bitcell_top_mv": 700,
    "gap_bitcell_bottom_mv": 50,
    "gap_canary_top_mv": 1000,
    "gap_canary_bottom_mv": 200,
    "gap_steps": 8,         # 800 mV / 2**8 = 3.1 mV at worst; the gap rows ask for 30 mV
    "replicas": 3,
    "canary_top_mv": 1800,
    "canary_bottom_mv": 100,
    "canary_steps": 9,      # 1700 mV / 2**9 = 3.3 mV, against the 10 mV step the stretch row asks
}

# the lowest canary set: a '0' cell and a '1' cell in each replica
CANARIES = [{"name": f"c{state}r{replica}", "state": state, "replica": replica}
            for replica in range(1, SETTINGS["replicas"] + 1) for state in (0, 1)]

BENCHES = ("hold", "read", "write", "drv", "retention", "gap", "canary")


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), trim_blocks=True,
                              lstrip_blocks=True, undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def render(name, sizing, header=""):
    """A deck; the canaries' VCTRL is the lowest setting of the sizing file, fixed against VSS."""
    template = environment().get_template(f"{name}.sp.j2")
    settings = [f"{value / 1000:g}" for value in sizing.vctrl_mv]
    return template.render(header=header, canaries=CANARIES, vctrl=settings[0], vctrl_settings=settings,
                           SETTINGS=SETTINGS, **SETTINGS)


def write_all(sizing, folder="build/benches", header=""):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in BENCHES:
        path = folder / f"{name}.sp"
        path.write_text(render(name, sizing, header))
        written.append(path)
    return written
