import os
import shutil

import pytest

from garvis import runner, spice


@pytest.fixture(scope="session")
def kit():
    """Fails, never skips, where the kit's models or ngspice are missing."""
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set, so the kit's models can't be loaded")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


@pytest.fixture
def simulate(kit):
    """Runs a bench with the kit's models through garvis.runner and returns its post script's figures."""
    def run(bench, folder, process, temp, seed=None, options=spice.OPTIONS, sizing=None, netlist="schematic"):
        return runner.simulate(bench, folder, process, temp, seed, netlist, sizing, options)

    return run
