import os

import pytest

from garvis import benches, design, post, spice

NETLISTS = [os.path.abspath(f"cells/{cell}.spice") for cell in ("garvis_bitcell", "garvis_canary")]


@pytest.fixture
def simulate(monkeypatch, capsys):
    """Renders a bench with the kit's models, runs it and returns the figures its post script prints."""
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set, so the kit's models can't be loaded")

    def run(bench, folder, process, temp, seed=None, options=spice.OPTIONS, sizing=None):
        sizing = sizing or design.load("design/sizing.toml")
        header = spice.header(process, temp, seed=seed, options=options)
        header += "".join(f"\n.include {path}" for path in NETLISTS)
        spice.run(benches.render(bench, sizing, header=header), folder)
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        capsys.readouterr()
        assert post.main([bench]) == 0
        lines = capsys.readouterr().out.splitlines()
        return {name: float(value) for name, value in (line.split(" = ") for line in lines)}

    return run
