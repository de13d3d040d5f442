"""Command line: garvis netlists | benches | layouts | report."""

import argparse
import sys

from . import benches, design, netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="garvis")
    parser.add_argument("--sizing", default="design/sizing.toml")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("netlists", help="write cells/*.spice from the sizing file")
    commands.add_parser("benches", help="render the sign-off decks into build/benches")
    layouts = commands.add_parser("layouts", help="write the Magic scripts into build/layout")
    layouts.add_argument("--out", default="build/layout")
    report = commands.add_parser("report", help="write the strict DRV gap from sign-off's values")
    report.add_argument("--values", nargs="+", default=["build/signoff/bitcell/spec/values.csv"])
    report.add_argument("--limits", default="signoff/bitcell.limits.toml")
    report.add_argument("--out", default="runs/bitcell_gap.md")
    report.add_argument("--run", default="`garvis report`", help="the run whose values these are, for the report")
    arguments = parser.parse_args(argv)

    if arguments.command == "report":
        # the report reads sign-off's values and the limits, not the sizing file
        from . import report as characterisation
        try:
            gaps = characterisation.write(arguments.values, arguments.limits, arguments.out, arguments.run)
        except characterisation.ReportError as error:
            print(f"garvis: {error}", file=sys.stderr)
            return 1
        for gap in gaps:
            print(f"{gap.corner} {gap.netlist} strict_gap_mv = {gap.gap_mv:.2f} "
                  f"({gap.samples} of {gap.expected} samples)")
        return 0

    try:
        sizing = design.load(arguments.sizing)
    except design.SizingError as error:
        print(f"garvis: {error}", file=sys.stderr)
        return 1

    if arguments.command == "netlists":
        for path in netlist.write_all(sizing):
            print(path)
    elif arguments.command == "benches":
        for path in benches.write_all(sizing):
            print(path)
    elif arguments.command == "layouts":
        from . import layout
        for path in layout.write_all(sizing, arguments.out):
            print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
