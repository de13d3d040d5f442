"""Model header and batch ngspice runs, through spicelib, for decks rendered outside sign-off."""

import os
import re
import subprocess
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

KIT = "sky130"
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

# ngspice ends a transient whose step fell too small with a message that is not an error line, and goes on
# with the control block and exits cleanly, so that message fails a run too
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.M | re.I)


class SpiceError(RuntimeError):
    pass


class Ngspice(NGspiceSimulator):
    # the kit's models are written for ngspice's HSPICE-compatible mode
    _compatibility_mode = "hsa"


def models_folder(kit=KIT):
    if kit != KIT:
        raise SpiceError(f"kit {kit!r} is not installed here; the sizer's models are {KIT!r}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    folder = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not folder.is_dir():
        raise SpiceError(f"{folder}: the kit's combined models are missing")
    return folder


def header(process, temp, seed=None, options=OPTIONS, kit=KIT, vdd=1.8):
    """Corner models, temperature, options and the supply in volts; a seed switches mismatch on."""
    if process not in PROCESSES:
        raise SpiceError(f"unknown process corner {process!r}")
    folder = models_folder(kit)
    lines = [f".param MC_MM_SWITCH={1 if seed is not None else 0}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {folder / name.format(process=process)}" for name in MODEL_FILES]
    seed_option = f"seed={seed} " if seed is not None else ""
    lines += [f".option {seed_option}{options}", f".temp {temp}", f".param vdd={vdd:g}"]
    return "\n".join(lines)


def run(deck, folder, timeout=600):
    """Runs a deck in batch in its own folder; an error line, a non-zero exit or no log fails.

    The log holds what the deck prints; anything ngspice writes outside it goes to run.out.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    log = folder / "run.log"
    log.unlink(missing_ok=True)
    out = folder / "run.out"
    if not Ngspice.is_available():
        raise SpiceError("ngspice is not on PATH")
    # spicelib passes this process's environment on, so the OpenMP limit is set here for every run: one
    # thread a run, with the workers sharing the cores
    os.environ["OMP_NUM_THREADS"] = "1"
    try:
        with open(out, "w") as output:
            code = Ngspice.run(path.resolve(), timeout=timeout, stdout=output, stderr=subprocess.STDOUT, cwd=folder)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout} s, see {log}") from None
    if not log.is_file():
        raise SpiceError(f"ngspice wrote no log, see {out}")
    text = log.read_text(errors="replace")
    stray = out.read_text(errors="replace")
    if code != 0 or ERROR_LINE.search(text) or ERROR_LINE.search(stray):
        raise SpiceError(f"ngspice failed (exit {code}), see {log}")
    return text


def batch(deck, folder, stem, timeout=3600):
    """Runs a deck as stem.sp in folder by ngspice directly, with one thread in the kit's compatibility mode, for
    the decks that sign-off's commands write; an error line, a non-zero exit or no log fails."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{stem}.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
    log = folder / f"{stem}.log"
    log.unlink(missing_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "-o", str(log), str(path)], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout} s, see {log}") from None
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    if not log.is_file():
        raise SpiceError(f"ngspice wrote no log in {folder}")
    text = log.read_text(errors="replace")
    if result.returncode != 0 or ERROR_LINE.search(text + result.stdout + result.stderr):
        raise SpiceError(f"ngspice failed (exit {result.returncode}), see {log}")
    return text
