# Device tables from ngspice
import argparse
import sys
import tempfile
import time
from datetime import date
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.interpolate import RegularGridInterpolator

from .kits import KitError, kit as find_kit
from .saturation import SimulationError
from .startcheck import CheckError, Run, read_table, simulate

TABLES = Path(__file__).resolve().parent / "tables"
DEVICES = ("nfet", "pfet")
RUN_TIMEOUT = 60
STEP = 0.1
VGS_START = 0.3
VDS_START = 0.1
LENGTHS = {"sky130A": (0.15, 0.35, 1.0), "ihp-sg13g2": (0.13, 0.35, 1.0)}
BLOCK_TABLES = (
    ("sky130A", "nfet", 0.84), ("sky130A", "nfet", 1.68),
    ("sky130A", "pfet", 2.0), ("sky130A", "pfet", 1.0),
    ("ihp-sg13g2", "nfet", 1.0), ("ihp-sg13g2", "pfet", 1.0),
)
# Tables of the sizing at the five corners of the specification, each at the
# finger width and the lengths that the sizing draws
SIZING = Path(__file__).resolve().parent / "tables" / "sizing"
SIZING_CORNERS = (("tt", 27), ("ss", -40), ("ss", 125), ("ff", -40), ("ff", 125))
SIZING_TABLES = {
    "sky130A": (("nfet", 0.84, (0.15, 0.2, 0.25, 0.3)),
                ("nfet", 2.0, (1.0, 2.0, 3.0, 3.5)),
                ("pfet", 2.0, (0.35, 1.0, 2.0)),
                ("nfet", 0.63, (2.0, 3.0, 4.0)),
                ("pfet", 0.84, (2.0, 4.5)),
                ("pfet", 1.5, (0.25, 0.35, 1.0))),
}
CHECK_TOLERANCE = 1e-3
CHECK_FLOOR = 1e-6

# Operating-point values of each kit's model
# The models' own cgg and cdd hold the intrinsic charge only and leave out most
# of what loads a loop node. The totals add the overlap and junction values of
# the same device, which is what an AC run of the finger measures.
ELEMENTS = {"sky130A": "m", "ihp-sg13g2": "n"}
QUANTITIES = {
    "sky130A": {
        "id": ("id",), "gm": ("gm",), "gds": ("gds",), "cgg": ("cgg",), "cdd": ("cdd",),
        "cgg_total": ("cgg", "cgso", "cgdo", "cgbo"), "cdd_total": ("cdd", "cgdo", "capbd"), "cgd_overlap": ("cgdo",),
    },
    "ihp-sg13g2": {
        "id": ("ids",), "gm": ("gm",), "gds": ("gds",), "cgg": ("cgg",), "cdd": ("cdd",),
        "cgg_total": ("cgg", "cgsol", "cgdol"), "cdd_total": ("cdd", "cgdol", "cjd"), "cgd_overlap": ("cgdol",),
    },
}

# Table columns and their scale from SI units
GRID = ("l_um", "vgs_v", "vds_v")
COLUMNS = {
    "id": ("id_ua", 1e6), "gm": ("gm_us", 1e6), "gds": ("gds_us", 1e6),
    "cgg": ("cgg_ff", 1e15), "cdd": ("cdd_ff", 1e15),
    "cgg_total": ("cgg_total_ff", 1e15), "cdd_total": ("cdd_total_ff", 1e15), "cgd_overlap": ("cgdo_ff", 1e15),
}
VALUES = tuple(column for column, _ in COLUMNS.values())


class TableError(ValueError):
    pass


# Names
def table_name(kit_name, device, w, corner="tt", temperature=27):
    suffix = "" if temperature == 27 else f"_{temperature:g}c"
    return f"{kit_name}_{device}_w{w:g}_{corner}{suffix}.csv"


def sizing_table_name(kit_name, device, w, corner, temperature):
    return f"{kit_name}_{device}_w{w:g}_{corner}_{temperature:g}c.csv"


def command(kit_name, device, w, lengths, corner, temperature, junctions=False):
    return (f"python3 -m rimos.devices --kit {kit_name} --type {device} --w {w:g}"
            f" --lengths {' '.join(f'{l:g}' for l in lengths)} --corner {corner} --temp {temperature:g}"
            + (" --junctions" if junctions else ""))


def grid_values(start, stop):
    return np.round(np.arange(start, stop + STEP / 2, STEP), 3)


# Probes
def model_values(kit, device):
    if device not in DEVICES:
        raise TableError(f"device type {device!r} is neither nfet nor pfet")
    quantities = QUANTITIES.get(kit.name)
    if quantities is None:
        raise TableError(f"{kit.name}: no operating-point names are known for its models")
    unread = [quantity for quantity in COLUMNS if quantities.get(quantity) is None]
    if unread:
        raise TableError(f"{kit.name}: the {device} model gives no {', '.join(unread)}")
    return quantities


def probe(kit, device, instance, value):
    element = ELEMENTS[kit.name]
    return f"@{element}.x{instance}.{element}{kit.device(device)}[{value}]"


def instance_probes(kit, device, instance):
    names = sorted({value for values in model_values(kit, device).values() for value in values})
    return {value: probe(kit, device, instance, value) for value in names}


# Sum each column from the swept model values
def columns(kit, probes, values):
    row = {}
    for quantity, (column, scale) in COLUMNS.items():
        row[column] = sum(values[probes[name]] for name in QUANTITIES[kit.name][quantity]) * scale
    row["id_ua"] = np.abs(row["id_ua"])
    return row


# Decks
def circuit(kit, device, w, lengths, corner, temperature, vgs, vds, junctions=False):
    # Refer a pfet to a source at VDD, so both sources hold magnitudes
    gate, drain = ("g s", "d s") if device == "nfet" else ("s g", "s d")
    source = 0 if device == "nfet" else kit.vdd
    lines = [
        f"* rimos device table, {kit.name} {device} W={w:g} um",
        *kit.include_lines(corner),
        f".temp {temperature:g}",
        f"Vsupply s 0 {source:g}",
        f"Vgs {gate} {vgs:g}",
        f"Vds {drain} {vds:g}",
        f"Egs gs 0 {gate} 1",
        f"Eds ds 0 {drain} 1",
    ]
    lines += [kit.instance(f"m{index}", device, "d", "g", "s", "s", w, l, junctions) for index, l in enumerate(lengths)]
    return lines


def run_deck(kit, folder, name, lines, output):
    run = Run(name, Path(folder) / name, "\n".join(lines) + "\n", output, timeout=RUN_TIMEOUT)
    run.folder.mkdir(parents=True, exist_ok=True)
    (run.folder / ".spiceinit").write_text("".join(f"{line}\n" for line in kit.spiceinit_lines()))
    simulate(run)
    if run.error:
        raise SimulationError(f"{kit.name} {name}: {run.error}")
    return run


# Sweep
def sweep(kit_name, device, w, folder, lengths=None, corner="tt", temperature=27, junctions=False):
    kit = find_kit(kit_name)
    model_values(kit, device)
    lengths = tuple(lengths or LENGTHS[kit.name])
    probes = [instance_probes(kit, device, f"m{index}") for index in range(len(lengths))]
    names = ["v(gs)", "v(ds)"] + [name for found in probes for name in found.values()]

    # Sweep Vds inside Vgs, every length at once
    lines = circuit(kit, device, w, lengths, corner, temperature, VGS_START, VDS_START, junctions)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += [f"save {name}" for name in names]
    lines += [f"dc Vds {VDS_START:g} {kit.vdd:g} {STEP:g} Vgs {VGS_START:g} {kit.vdd:g} {STEP:g}",
              "wrdata sweep.txt " + " ".join(names), ".endc", ".end"]
    run = run_deck(kit, folder, Path(table_name(kit.name, device, w, corner, temperature)).stem,
                   lines, "sweep.txt")
    data = read_table(run.table, names, ascending=False)

    # Stack the lengths
    frames = []
    for index, l in enumerate(lengths):
        frame = {"l_um": l, "vgs_v": np.round(data["v(gs)"], 3), "vds_v": np.round(data["v(ds)"], 3)}
        frame.update(columns(kit, probes[index], data))
        frames.append(pd.DataFrame(frame))
    table = pd.concat(frames, ignore_index=True)
    check_table(table, f"{kit.name} {device} sweep",
                (lengths, grid_values(VGS_START, kit.vdd), grid_values(VDS_START, kit.vdd)))
    return table


# Checks on a table
def check_table(table, source, axes=None):
    missing = [column for column in GRID + VALUES if column not in table.columns]
    if missing:
        raise TableError(f"{source}: no column {', '.join(missing)}")

    # Refuse text, gaps and zeros
    for column in GRID + VALUES:
        numbers = pd.to_numeric(table[column], errors="coerce")
        bad = ~np.isfinite(numbers.to_numpy(dtype=float))
        if bad.any():
            row = int(np.flatnonzero(bad)[0])
            raise TableError(f"{source}: data row {row + 1}: {column} is not a number ({table[column].iloc[row]!r})")
        if column in VALUES and (numbers == 0).any():
            row = int(np.flatnonzero(numbers.to_numpy() == 0)[0])
            raise TableError(f"{source}: data row {row + 1}: {column} is exactly zero, so it was not read")
        table[column] = numbers.astype(float)

    # Demand every grid point once
    found = tuple(np.unique(table[column]) for column in GRID)
    if axes is not None and any(len(a) != len(b) or not np.allclose(a, b) for a, b in zip(found, axes)):
        raise TableError(f"{source}: grid {grid_text(found)} is not the one swept, {grid_text(axes)}")
    points = int(np.prod([len(axis) for axis in found]))
    if len(table) != points or table.duplicated(list(GRID)).any():
        raise TableError(f"{source}: {len(table)} rows do not fill the {points} points of {grid_text(found)}")
    return table


def grid_text(axes):
    return ", ".join(f"{name} {axis[0]:g} to {axis[-1]:g} ({len(axis)})" for name, axis in zip(GRID, axes))


# Reading and writing
def read(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no device table {path}")
    first = path.read_text().partition("\n")[0]
    if not first.startswith("#"):
        raise TableError(f"{path}: first line is not a comment with the command that made the table")
    try:
        table = pd.read_csv(path, comment="#", dtype=str)
    except (pd.errors.ParserError, pd.errors.EmptyDataError) as error:
        raise TableError(f"{path}: {error}") from error
    table = check_table(table, str(path))
    table.attrs["command"] = first[2:]
    return table


def table(kit_name, device, w, corner="tt", temperature=27):
    kit = find_kit(kit_name)
    model_values(kit, device)
    path = TABLES / table_name(kit.name, device, w, corner, temperature)
    if not path.is_file():
        raise TableError(f"no device table {path.name}: write it with "
                         f"{command(kit.name, device, w, LENGTHS[kit.name], corner, temperature)}")
    return read(path)


def sizing_table(kit_name, device, w, corner, temperature):
    kit = find_kit(kit_name)
    model_values(kit, device)
    entry = next((lengths for name, width, lengths in SIZING_TABLES.get(kit.name, ())
                  if name == device and abs(width - w) < 1e-9), None)
    if entry is None:
        raise TableError(f"{kit.name}: the sizing has no {device} table at W = {w:g} um")
    path = SIZING / sizing_table_name(kit.name, device, w, corner, temperature)
    if not path.is_file():
        raise TableError(f"no sizing table {path.name}: write it with "
                         f"{command(kit.name, device, w, entry, corner, temperature, True)} --out {path.relative_to(SIZING.parents[2])}")
    return read(path)


def write(table, path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w") as handle:
        handle.write(f"# {text} ({date.today().isoformat()})\n")
        table.to_csv(handle, index=False, float_format="%.5g")


# Interpolation
def lookup(table, vgs, vds, l):
    axes = [np.unique(table[column]) for column in GRID]
    point = []
    for name, value, axis in zip(("L", "Vgs", "Vds"), (l, vgs, vds), axes):
        if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
            raise TableError(f"{name} = {value:g} is outside the table ({axis[0]:g} to {axis[-1]:g})")
        point.append(min(max(value, axis[0]), axis[-1]))
    ordered = table.sort_values(list(GRID))
    values = ordered[list(VALUES)].to_numpy().reshape(*(len(axis) for axis in axes), len(VALUES))
    result = RegularGridInterpolator(axes, values)(point)[0]
    return dict(zip(VALUES, (float(value) for value in result)))


# Comparison with a fresh sweep
def compare(committed, fresh):
    merged = committed.merge(fresh, on=list(GRID), how="outer", suffixes=("", "_fresh"), indicator=True)
    unmatched = int((merged["_merge"] != "both").sum())
    if unmatched:
        return {}, [f"{unmatched} grid points are in only one of the tables"]
    worst, misses = {}, []
    for column in VALUES:
        old, new = merged[column].to_numpy(), merged[f"{column}_fresh"].to_numpy()
        difference = np.abs(old - new) / np.maximum(np.abs(new), CHECK_FLOOR)
        worst[column] = float(difference.max())
        if worst[column] > CHECK_TOLERANCE:
            misses.append(f"{column} differs by {worst[column] * 100:.2f} %")
    return worst, misses


# Command line
def build(kit_name, device, w, lengths, corner, temperature, junctions, folder, check, out):
    kit = find_kit(kit_name)
    lengths = tuple(lengths or LENGTHS[kit.name])
    path = Path(out) if out else TABLES / table_name(kit.name, device, w, corner, temperature)
    print(f"sweeping {kit.name} {device} W={w:g} um, L {' '.join(f'{l:g}' for l in lengths)} um,"
          f" {corner} {temperature:g} C", flush=True)
    started = time.monotonic()
    fresh = sweep(kit.name, device, w, folder, lengths, corner, temperature, junctions)
    print(f"  {len(fresh)} points in {time.monotonic() - started:.1f} s", flush=True)
    if not check:
        text = command(kit.name, device, w, lengths, corner, temperature, junctions)
        if out:
            shown = path.resolve().relative_to(SIZING.parents[2]) if SIZING.parents[2] in path.resolve().parents else path
            text += f" --out {shown}"
        write(fresh, path, text)
        print(f"  wrote {path} ({path.stat().st_size / 1000:.0f} kB)")
        return []

    # Compare with the committed table
    worst, misses = compare(read(path), fresh)
    if worst:
        print("  largest differences: " + ", ".join(f"{column} {value * 100:.3f} %" for column, value in worst.items()))
    print(f"  {path.name}: " + ("; ".join(misses) if misses else "same as a fresh run"))
    return [f"{path.name}: {miss}" for miss in misses]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rimos.devices",
                                     description="write or check a device table from an ngspice sweep")
    parser.add_argument("--kit")
    parser.add_argument("--type", dest="device")
    parser.add_argument("--w", type=float, help="finger width, um")
    parser.add_argument("--lengths", type=float, nargs="+", help="drawn lengths, um (default: the block's)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--out", help="table file (default: rimos/tables/ and the usual name)")
    parser.add_argument("--junctions", action="store_true", help="give each finger the drain and source diffusion of the schematic")
    parser.add_argument("--check", action="store_true", help="compare the table with a fresh run")
    parser.add_argument("--all", action="store_true", help="every table the block uses, at tt and 27 C")
    parser.add_argument("--sizing", action="store_true", help="every table the sizing uses, at each corner")
    args = parser.parse_args(argv)
    if args.all or args.sizing:
        if args.kit or args.device or args.w or args.lengths or args.out or args.junctions or (args.all and args.sizing):
            parser.error("--all and --sizing take no kit, type, width, lengths, junctions or output, and not each other")
        jobs = [(kit_name, device, w, None, "tt", 27.0, False, None) for kit_name, device, w in BLOCK_TABLES]
        if args.sizing:
            jobs = [(kit_name, device, w, lengths, corner, float(temperature), True,
                     str(SIZING / sizing_table_name(kit_name, device, w, corner, temperature)))
                    for kit_name, entries in SIZING_TABLES.items() for device, w, lengths in entries
                    for corner, temperature in SIZING_CORNERS]
    elif args.kit and args.device and args.w:
        jobs = [(args.kit, args.device, args.w, args.lengths, args.corner, args.temp, args.junctions, args.out)]
    else:
        parser.error("give --kit, --type and --w, or --all")

    misses = []
    with tempfile.TemporaryDirectory(prefix="devices-") as folder:
        for job in jobs:
            try:
                *settings, out = job
                misses += build(*settings, folder, args.check, out)
            except (KitError, TableError, SimulationError, CheckError) as error:
                print(f"rimos devices: {error}", file=sys.stderr)
                return 2
    if misses:
        print("devices: FAIL, " + "; ".join(misses))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
