import os
import shutil

import pytest

from garvis import runner, spice


@pytest.fixture
def simulate():
    """Runs a bench with the kit's models through garvis.runner and returns its post script's figures."""
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set, so the kit's models can't be loaded")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    def run(bench, folder, process, temp, seed=None, options=spice.OPTIONS, sizing=None, netlist="schematic"):
        return runner.simulate(bench, folder, process, temp, seed, netlist, sizing, options)

    return run
