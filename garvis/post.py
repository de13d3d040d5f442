"""Bench post scripts: read what a run wrote in SIGNOFF_DIR and print figures as 'name = number'."""

import os
import sys
from pathlib import Path

from . import benches, design, measure


def _folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def butterfly(prefix):
    folder = _folder()
    value = measure.snm_from_files(folder / f"{prefix}_q.txt", folder / f"{prefix}_qb.txt")
    print(f"snm_mv = {1000 * value:.2f}")


def write():
    folder = _folder()
    records = measure.read_records(folder / benches.SETTINGS["records"])
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise measure.MeasureError("SIGNOFF_VDD is missing or not a number") from None
    resolution_mv = 1000 * supply / 2 ** benches.SETTINGS["steps"]
    trip_mv = measure.search_result(records, resolution_mv)
    print(f"trip_mv = {trip_mv:.2f}")


FLAT_MV = 0.5


def drv():
    """DRV in mV from the butterflies the drv deck wrote at each supply, drv_<mV>_q.txt and _qb.txt."""
    folder = _folder()
    supplies, margins = [], []
    for forward in sorted(folder.glob("drv_*_q.txt")):
        tag = forward.name[len("drv_"):-len("_q.txt")]
        try:
            supply_mv = float(tag)
        except ValueError:
            raise measure.MeasureError(f"{forward}: no supply in the file name") from None
        margins.append(1000 * measure.snm_from_files(forward, folder / f"drv_{tag}_qb.txt"))
        supplies.append(supply_mv)
    expected = range(benches.SETTINGS["drv_bottom_mv"], benches.SETTINGS["drv_top_mv"] + 1,
                      benches.SETTINGS["drv_step_mv"])
    if sorted(supplies) != [float(value) for value in expected]:
        raise measure.MeasureError(f"{folder}: the DRV grid is incomplete, {len(supplies)} of {len(expected)} supplies")
    # below its DRV a balanced cell's SNM reads zero give or take a few tens of microvolts
    print(f"drv_mv = {measure.drv(supplies, margins, flat=FLAT_MV):.2f}")


def _state_search(path, resolution_mv):
    """Boundary of one written state's search, or None where the state is held at both ends."""
    records = measure.read_records(path)
    if len(records) >= 2 and records[0][1] and records[1][1]:
        return None
    return measure.search_result(records, resolution_mv)


def _resolution_mv(prefix, steps):
    settings = benches.SETTINGS
    return (settings[f"{prefix}_top_mv"] - settings[f"{prefix}_bottom_mv"]) / 2 ** settings[steps]


def retention():
    """DRV in mV as the higher of the two written states' supplies at which the state is lost.

    A state that the cell prefers is still held at the bottom of the bracket; it sets no bound.
    """
    folder = _folder()
    resolution_mv = _resolution_mv("retention", "retention_steps")
    found = {state: _state_search(folder / f"retention_{state}.txt", resolution_mv) for state in (1, 0)}
    for state, value in found.items():
        if value is not None:
            print(f"state{state}_mv = {value:.2f}")
    drv = measure.replica_drv(found.values())
    if drv is None:
        raise measure.MeasureError("both written states are held down to the bottom of the bracket")
    print(f"drv_mv = {drv:.2f}")


def gap():
    """Bitcell DRV from both states, the lowest canary set's DRV by the 2-of-3 vote, and their gap."""
    folder = _folder()
    resolution_mv = _resolution_mv("gap_bitcell", "gap_steps")
    states = [_state_search(folder / f"gap_bit_{state}.txt", resolution_mv) for state in (1, 0)]
    bitcell = measure.replica_drv(states)
    if bitcell is None:
        raise measure.MeasureError("the bitcell holds both states down to the bottom of the bracket")
    resolution_mv = _resolution_mv("gap_canary", "gap_steps")
    replicas = []
    for replica in range(1, benches.SETTINGS["replicas"] + 1):
        cells = [_state_search(folder / f"gap_c{state}r{replica}.txt", resolution_mv) for state in (0, 1)]
        replicas.append(measure.replica_drv(cells))
    canary = measure.set_drv(replicas)
    print(f"bitcell_drv_mv = {bitcell:.2f}")
    print(f"canary_drv_mv = {canary:.2f}")
    print(f"drv_gap_mv = {canary - bitcell:.2f}")


def canary():
    """Each set's DRV, the higher of its '0' and '1' cells', and the smallest step between sets."""
    folder = _folder()
    resolution_mv = _resolution_mv("canary", "canary_steps")
    drvs = []
    for index in range(design.CANARY_SETS):
        cells = [_state_search(folder / f"canary_{index}_{state}.txt", resolution_mv) for state in (0, 1)]
        drv = measure.replica_drv(cells)
        if drv is None:
            raise measure.MeasureError(f"canary set {index} holds both states down to the bottom of the bracket")
        drvs.append(drv)
    for index, drv in enumerate(drvs):
        print(f"drv_{index}_mv = {drv:.2f}")
    print(f"min_step_mv = {min(upper - lower for lower, upper in zip(drvs, drvs[1:])):.2f}")


POSTS = {"hold": lambda: butterfly("hold"), "read": lambda: butterfly("read"), "write": write,
         "drv": drv, "retention": retention, "gap": gap,
         "canary": canary}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in POSTS:
        print(f"usage: python3 -m garvis.post {{{','.join(POSTS)}}}", file=sys.stderr)
        return 2
    try:
        POSTS[argv[0]]()
    except measure.MeasureError as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
