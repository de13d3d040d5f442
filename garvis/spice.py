"""Model header and batch ngspice runs for decks rendered outside sign-off."""

import os
import re
import subprocess
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
OPTIONS = "gmin=1e-18 abstol=1e-20"

# the kit's combined models, included file by file: a .lib of sky130.lib.spice loads far slower
MODEL_FILES = (
    "continuous/parameters_fet_{process}.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/{process}.spice",
    "corners/{process}/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
)


class SpiceError(RuntimeError):
    pass


def models_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    folder = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not folder.is_dir():
        raise SpiceError(f"{folder}: the kit's combined models are missing")
    return folder


def header(process, temp, seed=None, options=OPTIONS):
    """Corner models, temperature and options; a seed switches mismatch on."""
    if process not in PROCESSES:
        raise SpiceError(f"unknown process corner {process!r}")
    folder = models_folder()
    lines = [f".param MC_MM_SWITCH={1 if seed is not None else 0}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {folder / name.format(process=process)}" for name in MODEL_FILES]
    seed_option = f"seed={seed} " if seed is not None else ""
    lines += [f".option {seed_option}{options}", f".temp {temp}", ".param vdd=1.8"]
    return "\n".join(lines)


def run(deck, folder, timeout=600):
    """Runs a deck in batch in its own folder; any error line or a non-zero exit fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text(deck)
    # the kit's models are written for ngspice's HSPICE-compatible mode
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
    log = folder / "run.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=timeout,
                                env={**os.environ, "OMP_NUM_THREADS": "1"})
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.M | re.I):
        raise SpiceError(f"ngspice failed, see {log}")
    return text
