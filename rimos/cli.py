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


def cmd_size(args):
    from . import sizing
    from .models import ModelError
    try:
        result = sizing.size(args.kit, args.target_mhz, args.clamp_ratio)
    except sizing.Refused as error:
        print(f"rimos size: refused, {error}", file=sys.stderr)
        return 2
    except ModelError as error:
        print(f"rimos size: {error}", file=sys.stderr)
        return 2
    print("\n".join(result.lines))
    path = sizing.write(result, args.out or sizing.ROOT / "designs" / result.sizing["block"] / "sizing.json")
    print(f"rimos: wrote {path}")
    if args.saturation:
        from .saturation import SimulationError
        try:
            table, lines, failures = sizing.saturation_table(path, args.saturation)
        except SimulationError as error:
            print(f"rimos size: {error}", file=sys.stderr)
            return 2
        print("\n".join(lines))
        print(f"rimos: wrote {table}")
        return 1 if failures else 0


def cmd_reference(args):
    from . import reference
    from .poles import PoleError
    from .startcheck import CheckError
    values = {name: getattr(args, name) for name in ("gm", "go", "co", "stages") if getattr(args, name) is not None}
    try:
        rows = reference.compare(args.build or reference.BUILD, **values)
    except (CheckError, PoleError) as error:
        print(f"rimos reference: {error}", file=sys.stderr)
        return 2
    reference.print_table(rows, **values)

    # Judge both simulations against the pole formula
    missed = reference.failures(rows)
    for row, problem in missed:
        print(f"reference: FAIL, {row.label}: {problem}")
    if missed:
        return 1
    print(f"reference: both simulated rings grow or decay as the poles predict, periods within "
          f"{reference.TOLERANCE * 100:g}% and rates within {reference.RATE_TOLERANCE * 100:g}% of the larger of "
          f"the predicted rate and {reference.RATE_FLOOR * 100:g}% of the angular frequency")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rimos")
    commands = parser.add_subparsers(dest="command", required=True)

    layout_params = commands.add_parser("layout-params", help="write the Tcl sizing file for Magic")
    layout_params.add_argument("sizing")
    layout_params.add_argument("out")
    layout_params.set_defaults(run=cmd_layout_params)

    size = commands.add_parser("size", help="size the block and write its sizing file")
    size.add_argument("--kit", required=True)
    size.add_argument("--target-mhz", type=float, help="frequency at tt after extraction (default: the kit's)")
    size.add_argument("--clamp-ratio", type=int, default=6, help="discharge fingers a clamp finger, 4 to 8 (default 6)")
    size.add_argument("--out", help="sizing file (default: the block's in designs/)")
    size.add_argument("--saturation", help="also write the saturation table of the sizing to this file")
    size.set_defaults(run=cmd_size)

    schematic = commands.add_parser("schematic", help="write the xschem schematics and symbols")
    schematic.add_argument("sizing")
    schematic.add_argument("--out", help="output folder (default: xschem/ beside the sizing file)")
    schematic.set_defaults(run=cmd_schematic)

    reference = commands.add_parser("reference", help="simulate the Ring Oscillator note's ring and compare periods and growth rates")
    reference.add_argument("--gm", type=float, help="stage transconductance, S (default: the note's 1)")
    reference.add_argument("--go", type=float, help="stage output conductance, S (default: the note's 0.1)")
    reference.add_argument("--co", type=float, help="node capacitance, F (default: the note's 1e-9)")
    reference.add_argument("--stages", type=int, help="odd number of stages (default: the note's 3)")
    reference.add_argument("--build", help="folder for the two runs (default: build/reference)")
    reference.set_defaults(run=cmd_reference)

    args = parser.parse_args(argv)
    try:
        code = args.run(args)
    except SizingError as error:
        print(f"rimos: {error}", file=sys.stderr)
        return 2
    return code or 0


if __name__ == "__main__":
    sys.exit(main())
