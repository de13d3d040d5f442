"""Command line: garvis netlists | benches | layouts."""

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
    arguments = parser.parse_args(argv)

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
