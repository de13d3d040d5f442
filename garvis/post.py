"""Bench post scripts: read what a run wrote in SIGNOFF_DIR and print figures as 'name = number'."""

import os
import sys
from pathlib import Path

from . import benches, measure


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


POSTS = {"hold": lambda: butterfly("hold"), "read": lambda: butterfly("read"), "write": write}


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
