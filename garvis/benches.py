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
}

BENCHES = ("hold", "read", "write")


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(name, header=""):
    template = environment().get_template(f"{name}.sp.j2")
    return template.render(header=header, **SETTINGS)


def write_all(folder="build/benches", header=""):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in BENCHES:
        path = folder / f"{name}.sp"
        path.write_text(render(name, header))
        written.append(path)
    return written
