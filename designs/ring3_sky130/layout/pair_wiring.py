# Pair cell wiring table
import argparse
import csv
import datetime
import os
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

# Import rimos from this checkout, also where the package is not installed
ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from rimos.caps import CapsError, read_subckts, spice_value  # noqa: E402
from rimos.wire import COLUMNS, NETS  # noqa: E402

SCRIPT = Path("designs/ring3_sky130/layout/pair_wiring.tcl")
SIZING = Path("build/ring3_sky130/sizing.tcl")
WORK = Path("build/ring3_sky130/pair_wiring")
TABLE = Path("designs/ring3_sky130/layout/pair_wiring.csv")
CELL = "ring3_pair_flat"
CAPS = ["signoff", "sim", "signoff/ring3_sky130.toml", "caps", "--corner", "tt"]
CAPS_VALUES = Path("build/signoff/ring3_sky130.sim.caps/spec/values.csv")

EXTRACTED = "ring3_pair extracted alone as signoff does (flat, through GDS, cthresh 0)"
SOURCES = {
    "out": f"{EXTRACTED}, capacitors with out on one terminal",
    "in": f"{EXTRACTED}, capacitors with in on one terminal",
    "r": f"{EXTRACTED}, capacitors with r (gate of MON and MOP) on one terminal",
    "wire_length": "cluster_place target in floorplan.tcl, the longest loop wire",
    "wire_width": "twice wire_half in floorplan.tcl",
    "wire_bends": "loop_paths in floorplan.tcl",
    "wire_vias": "loop_wire in floorplan.tcl, via3 at each end",
    "block_loop_max": "caps bench loop_cap_ff_max of " + " ".join(CAPS),
}
UNITS = {"wire_length": "um", "wire_width": "um", "wire_bends": "", "wire_vias": ""}


class PairWiringError(RuntimeError):
    pass


# Draw and extract the pair cell in Magic. Magic exits 0 when its script fails, so
# the old outputs are removed first and checked for afterwards.
def extract(sizing, work):
    work.mkdir(parents=True, exist_ok=True)
    outputs = [work / "ring3_pair.spice", work / "geometry.txt"]
    for path in outputs:
        path.unlink(missing_ok=True)
    magicrc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    environment = dict(os.environ, RING3_SIZING=str(sizing), PAIR_WIRING_DIR=str(work))
    log = work / "magic.log"
    with open(log, "w") as handle:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(SCRIPT)], cwd=ROOT,
                       env=environment, stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT)
    missing = [str(path) for path in outputs if not path.is_file() or path.stat().st_size == 0]
    if missing:
        tail = log.read_text(errors="replace").strip().splitlines()[-5:]
        raise PairWiringError(f"Magic wrote no {', '.join(missing)}; last lines of {log}:\n" + "\n".join(tail))
    return outputs


# Find r, the only net on the gates of both an nfet and a pfet
def restoring_net(words_list):
    gates = defaultdict(set)
    for words in words_list:
        if words[0][0].upper() == "X" and len(words) >= 6:
            model = words[5]
            kind = "n" if "nfet" in model else "p" if "pfet" in model else None
            if kind:
                gates[words[2]].add(kind)
    nets = [net for net, kinds in gates.items() if kinds == {"n", "p"}]
    if len(nets) != 1:
        raise PairWiringError(f"expected one net on the gates of an nfet and a pfet (r), found {nets or 'none'}")
    return nets[0]


def net_sums(netlist):
    try:
        subckts = read_subckts(netlist)
    except CapsError as error:
        raise PairWiringError(str(error)) from None
    if CELL not in subckts:
        raise PairWiringError(f"{netlist}: no subcircuit {CELL}")
    lines = subckts[CELL]
    names = {"out": "out", "in": "in", "r": restoring_net(lines)}
    sums = dict.fromkeys(NETS, 0.0)
    seen = set()
    for words in lines:
        if words[0][0].upper() != "C":
            seen.update(words[1:5])
            continue
        ends = words[1:3]
        for net, name in names.items():
            if ends.count(name) == 1:
                sums[net] += spice_value(words[3]) * 1e15
    for net, name in names.items():
        if name not in seen:
            raise PairWiringError(f"{netlist}: net {name} is on no device")
    return sums


def read_geometry(path):
    geometry = {}
    for line in path.read_text().splitlines():
        name, value = line.split()
        geometry[name] = float(value)
    if set(geometry) != set(UNITS):
        raise PairWiringError(f"{path}: expected {', '.join(UNITS)}, found {', '.join(geometry)}")
    return geometry


# Read the block's largest loop node from the caps bench
def block_figure():
    run = subprocess.run(CAPS, cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        raise PairWiringError(f"{' '.join(CAPS)} exited {run.returncode}: {run.stderr.strip() or run.stdout.strip()}")
    with open(ROOT / CAPS_VALUES, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] == "loop_wiring" and row["where"] == "tt":
                return float(row["value"])
    raise PairWiringError(f"{CAPS_VALUES}: no loop_wiring row at tt")


def main(argv=None):
    parser = argparse.ArgumentParser(description="extract the pair cell's own wiring and write the table of rimos.wire")
    parser.add_argument("--out", default=str(TABLE), help="table to write")
    args = parser.parse_args(argv)
    if not (ROOT / SIZING).is_file():
        print(f"pair_wiring: {SIZING} not found, run make views first", file=sys.stderr)
        return 2

    try:
        print("pair_wiring: drawing and extracting ring3_pair in Magic", flush=True)
        netlist, geometry_file = extract(ROOT / SIZING, ROOT / WORK)
        sums = net_sums(netlist)
        geometry = read_geometry(geometry_file)
        print("pair_wiring: " + ", ".join(f"{net} {value:.4f} fF" for net, value in sums.items())
              + f", loop wire {geometry['wire_length']:.3f} um", flush=True)
        print(f"pair_wiring: running {' '.join(CAPS)}", flush=True)
        figure = block_figure()
    except PairWiringError as error:
        print(f"pair_wiring: {error}", file=sys.stderr)
        return 1
    print(f"pair_wiring: block's largest loop node {figure:.4f} fF", flush=True)

    # Write the table with the command that made it
    words = sys.argv[1:] if argv is None else argv
    command = "python3 " + " ".join([str(Path(__file__).resolve().relative_to(ROOT))] + words)
    today = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    with open(args.out, "w", newline="") as handle:
        handle.write(f"# made by {command} on {today}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for net in NETS:
            writer.writerow([net, f"{sums[net]:.4f}", "fF", SOURCES[net]])
        for name, unit in UNITS.items():
            writer.writerow([name, f"{geometry[name]:g}", unit, SOURCES[name]])
        writer.writerow(["block_loop_max", f"{figure:.4f}", "fF", SOURCES["block_loop_max"]])
    print(f"pair_wiring: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
