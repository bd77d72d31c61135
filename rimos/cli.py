# Command line
import argparse
import sys

from .design import SizingError


def cmd_layout_params(args):
    from .layout import write_sizing_tcl
    path = write_sizing_tcl(args.sizing, args.out)
    print(f"rimos: wrote {path}")


def cmd_schematic(args):
    from .schematic import write_schematics
    for path in write_schematics(args.sizing, args.out):
        print(f"rimos: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rimos")
    commands = parser.add_subparsers(dest="command", required=True)

    layout_params = commands.add_parser("layout-params", help="write the Tcl sizing file for Magic")
    layout_params.add_argument("sizing")
    layout_params.add_argument("out")
    layout_params.set_defaults(run=cmd_layout_params)

    schematic = commands.add_parser("schematic", help="write the xschem schematics and symbols")
    schematic.add_argument("sizing")
    schematic.add_argument("--out", help="output folder (default: xschem/ beside the sizing file)")
    schematic.set_defaults(run=cmd_schematic)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except SizingError as error:
        print(f"rimos: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
