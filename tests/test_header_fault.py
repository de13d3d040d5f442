import json
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "header_dropped.patch"


def test_header_dropped_gives_a_measured_gap_under_the_row(tmp_path):
    # The fault must be caught by a figure, not by a void run: without its header the canary is a
    # bitcell with biased bitlines, and its searches reach down to 20 mV, where every cell is lost, so
    # the gap is measured.
    if shutil.which("patch") is None:
        raise AssertionError("patch is not on PATH")
    for folder in ("garvis", "design"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    script = ("import json; from garvis import netlist, design, runner; netlist.write_all(design.load()); "
              "print(json.dumps(runner.simulate('gap', 'run', 'tt', 27)))")
    result = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    figures = json.loads(result.stdout.splitlines()[-1])

    assert "XMH" not in (tmp_path / "cells" / "garvis_canary.spice").read_text()
    assert figures["drv_gap_mv"] < 30.0, figures
