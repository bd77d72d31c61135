# Interface trip window
import argparse
import re
import subprocess
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .design import ROOT, SizingError, load_sizing
from .kits import KitError, kit
from .netlist import NetlistError, read_subcircuits

SIZING = ROOT / "designs" / "ring3_sky130" / "sizing.json"
NETLIST = ROOT / "build" / "ring3_sky130" / "ring3_sky130.spice"
LIMITS = ROOT / "signoff" / "ring3_sky130.limits.toml"

# Limits
MARGIN_MV = 80.0
SUPPLY_SCALES = (0.9, 1.1)
MIN_PERIODS = 3
MIN_SWING = 0.1

# Benches
SWEEP_STEP = 0.001
OUTPUT_LOAD = 10e-15
# Largest loop-node wiring of the caps bench in the sign-off run of 2026-12-25 after the
# interface change (n1, 6.2238 fF), placed on every loop node as one capacitor to VSS.
LOOP_WIRING = 6.22e-15
RAMP = 2e-9
TRAN_STEP = 20e-12
TRAN_STOP = 300e-9
SETTLED = 150e-9

# Runs
JOBS = 3
# A run that hangs is stopped and counts as failed, never as a pass.
RUN_TIMEOUT = 1800

# Cells and nets
BIAS = "ring3_bias"
STAGE = "ring3_stage"
IFACE = "ring3_iface"
SUPPLY, GROUND, CONTROL = "VDD", "VSS", "VCTRL"
ERROR_PATTERN = re.compile(r"^\s*error\b|timestep too small|singular matrix|no such vector|failed!|aborted",
                           re.IGNORECASE | re.MULTILINE)


class TripError(RuntimeError):
    pass


# Corners
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    vctrl: float


@dataclass(frozen=True)
class Point:
    corner: Corner
    vdd: float

    @property
    def label(self):
        return f"{self.corner.name} {self.vdd:.2f} V"


def load_corners(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise TripError(f"limits file not found: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TripError(f"{path}: not valid TOML ({error})") from error
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]),
                                  float(entry["params"]["vctrl"])))
        except (KeyError, TypeError, ValueError) as error:
            raise TripError(f"{path}: corner {entry.get('name', '?')} lacks a process, temp, vdd or vctrl") from error
    if not corners:
        raise TripError(f"{path}: no [[corner]] entries")
    return corners


def points(corners, scales=SUPPLY_SCALES):
    return [Point(corner, round(corner.vdd * scale, 3)) for corner in corners for scale in scales]


# Netlist
def read_netlist(path):
    try:
        subcircuits = read_subcircuits(path)
    except NetlistError as error:
        raise TripError(str(error)) from None
    for cell in subcircuits.values():
        cell.elements = {key: (element.nets, element.model, element.params) for key, element in cell.elements.items()}
    return subcircuits


def number(text, where):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise TripError(f"netlist {where}: cannot read '{text}'") from None


# Check that the netlist was built from this sizing
def check_netlist(sizing, cells):
    process_kit = kit(sizing["kit"])
    absent = [name for name in (BIAS, STAGE, IFACE, sizing["block"]) if name not in sizing["cells"]]
    if absent:
        raise TripError(f"sizing has no cell {', '.join(absent)}")
    for name, body in sizing["cells"].items():
        if name not in cells:
            raise TripError(f"netlist has no subcircuit {name} (run make netlist)")
        cell = cells[name]
        if cell.ports != body["ports"]:
            raise TripError(f"{name} has ports {' '.join(cell.ports)} in the netlist and "
                            f"{' '.join(body['ports'])} in the sizing (run make netlist)")
        for device in body.get("devices", []):
            where = f"{name}.{device['name']}"
            element = cell.elements.get("x" + device["name"].lower())
            if element is None:
                raise TripError(f"netlist has no device {where} (run make netlist)")
            _, model, params = element
            fingers = params.get("mult", params.get("m", "1"))
            found = (model, number(params.get("w"), where), number(params.get("l"), where), number(fingers, where))
            wanted = (process_kit.device(device["type"]), device["w"], device["l"], device["fingers"])
            if found[0] != wanted[0] or not np.allclose(found[1:], wanted[1:], rtol=1e-6, atol=0):
                raise TripError(f"{where} is {found[0]} {found[1]:g}/{found[2]:g} um x{found[3]:g} in the netlist and "
                                f"{wanted[0]} {wanted[1]:g}/{wanted[2]:g} um x{wanted[3]:g} in the sizing "
                                f"(run make netlist)")
        for instance in body.get("instances", []):
            element = cell.elements.get(instance["name"].lower())
            if element is None or element[1] != instance["cell"] or element[0] != instance["pins"]:
                raise TripError(f"netlist instance {name}.{instance['name']} differs from the sizing "
                                "(run make netlist)")


def pin(cells, cell, nets, port):
    return nets[cells[cell].ports.index(port)]


def instance_line(name, cell, cells, renames):
    return f"{name} " + " ".join(renames.get(port, port) for port in cells[cell].ports) + f" {cell}"


# Decks
@dataclass
class Design:
    sizing: dict
    netlist: Path
    cells: dict

    @property
    def kit(self):
        return kit(self.sizing["kit"])

    @property
    def block(self):
        return self.sizing["block"]

    def top_instances(self):
        return [(name, nets, cell) for name, (nets, cell, _) in self.cells[self.block].elements.items()]

    def loop_nodes(self):
        nodes = [pin(self.cells, cell, nets, "out") for _, nets, cell in self.top_instances() if cell == STAGE]
        if not nodes:
            raise TripError(f"{self.block} holds no {STAGE}")
        return nodes

    def outputs(self):
        return [pin(self.cells, cell, nets, "out") for _, nets, cell in self.top_instances() if cell == IFACE]

    def header(self, title, point):
        return [f"* {title}", *self.kit.include_lines(point.corner.process), f".include {self.netlist}",
                f".temp {point.corner.temp:g}"]

    def bias_line(self):
        return instance_line("xbias", BIAS, self.cells, {})

    def supplies(self, point, ramp=False):
        supply = f"pwl(0 0 {RAMP:g} {point.vdd:g})" if ramp else f"{point.vdd:g}"
        return [f"Vsupply {SUPPLY} 0 {supply}", f"Vground {GROUND} 0 0", f"Vcontrol {CONTROL} 0 {point.corner.vctrl:g}"]


CONTROL_HEAD = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
CONTROL_TAIL = [".endc", ".end", ""]


def clamp_deck(design, point):
    # Hold the stage input on VSS, so that the clamp carries the whole source current
    lines = design.header("trip window: clamp level", point) + [design.bias_line()]
    lines += [instance_line("xstage", STAGE, design.cells, {"in": GROUND, "out": "loop"})]
    lines += design.supplies(point)
    lines += CONTROL_HEAD + ["op", "print v(loop)"] + CONTROL_TAIL
    return "\n".join(lines)


def trip_deck(design, point):
    lines = design.header("trip window: interface trip point", point) + [design.bias_line()]
    lines += [instance_line("xiface", IFACE, design.cells, {"in": "input", "out": "output"}), "Vinput input 0 0"]
    lines += design.supplies(point)
    lines += CONTROL_HEAD + [f"dc Vinput 0 {point.vdd:g} {SWEEP_STEP:g}", "wrdata trip.txt v(input) v(output)"]
    lines += CONTROL_TAIL
    return "\n".join(lines)


def ring_deck(design, point, wiring):
    lines = design.header(f"trip window: {design.block} in oscillation", point)

    # Copy the top cell, so that the loop nodes are nets of the deck
    lines += [f"{name} {' '.join(nets)} {cell}" for name, nets, cell in design.top_instances()]

    # Load the outputs and the loop nodes
    lines += [f"Cload{index} {net} {GROUND} {OUTPUT_LOAD:g}" for index, net in enumerate(design.outputs(), 1)]
    lines += [f"Cwire{index} {net} {GROUND} {wiring:g}" for index, net in enumerate(design.loop_nodes(), 1)]
    lines += design.supplies(point, ramp=True)
    probes = " ".join(f"v({net})" for net in design.loop_nodes())
    lines += CONTROL_HEAD + [f"tran {TRAN_STEP:g} {TRAN_STOP:g}", f"wrdata ring.txt {probes}"] + CONTROL_TAIL
    return "\n".join(lines)


# Reading ngspice output
def parse_print(text, names):
    values = {}
    for name, value in re.findall(r"^(\S+) = (\S+)\s*$", text, re.M):
        if name not in names:
            continue
        try:
            values[name] = float(value)
        except ValueError:
            raise TripError(f"cannot read '{name} = {value}'") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise TripError(f"ngspice printed no value for {', '.join(missing)}")
    bad = [name for name in names if not np.isfinite(values[name])]
    if bad:
        raise TripError(f"ngspice printed a non-finite value for {', '.join(bad)}")
    return values


def read_columns(text, names, source):
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 3:
        raise TripError(f"{source}: fewer than two data rows")
    header = [word.lower() for word in rows[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise TripError(f"{source}: no column {', '.join(missing)}")

    # Refuse short rows, unreadable numbers and values ngspice would not write
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise TripError(f"{source}:{line}: {len(row)} columns, expected {len(header)}")
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError as error:
        raise TripError(f"{source}: unreadable number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise TripError(f"{source}: non-finite value")
    if np.any(np.diff(data[:, 0]) < 0):
        raise TripError(f"{source}: first column runs backwards")
    columns = {"scale": data[:, 0]}
    columns.update({name: data[:, header.index(name.lower())] for name in names})
    return columns


# Measurements
def trip_point(sweep, output, level):
    above = output >= level
    index = np.flatnonzero(above[:-1] != above[1:])
    if index.size == 0:
        raise TripError(f"interface output never crosses {level:.3f} V "
                        f"({output.min():.3f} to {output.max():.3f} V over the sweep)")
    if index.size > 1:
        raise TripError(f"interface output crosses {level:.3f} V {index.size} times")
    at = index[0]
    x0, x1, y0, y1 = sweep[at], sweep[at + 1], output[at], output[at + 1]
    return x0 + (level - y0) / (y1 - y0) * (x1 - x0)


def rising_crossings(time, wave, level):
    below = wave < level
    index = np.flatnonzero(below[:-1] & ~below[1:])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


@dataclass
class Swing:
    low: float
    periods: int
    period: float


def loop_swing(time, wave, node, settled=SETTLED):
    late = time >= settled
    if np.count_nonzero(late) < 3:
        raise TripError(f"run ends before {settled * 1e9:g} ns")
    time, wave = time[late], wave[late]
    swing = wave.max() - wave.min()
    if swing < MIN_SWING:
        raise TripError(f"no oscillation: {node} swings {swing * 1000:.0f} mV after {settled * 1e9:g} ns")

    # Take whole periods between rising crossings of the node's mid-level
    edges = rising_crossings(time, wave, (wave.max() + wave.min()) / 2)
    if edges.size < MIN_PERIODS + 1:
        raise TripError(f"no oscillation: {node} has {max(edges.size - 1, 0)} whole periods after "
                        f"{settled * 1e9:g} ns, {MIN_PERIODS} needed")
    period = float(np.median(np.diff(edges)))
    if time[-1] - edges[-1] > 2 * period:
        raise TripError(f"no oscillation: {node} stops {(time[-1] - edges[-1]) * 1e9:.0f} ns before the end")
    window = (time >= edges[0]) & (time <= edges[-1])
    return Swing(float(wave[window].min()), edges.size - 1, period)


def highest_low(swings):
    node = max(swings, key=lambda name: swings[name].low)
    return node, swings[node].low


# Rows
@dataclass
class Row:
    point: Point
    clamp: float
    trip: float
    low: float
    low_node: str = ""
    frequency: float = 0.0

    @property
    def clamp_margin(self):
        return (self.clamp - self.trip) * 1000

    @property
    def low_margin(self):
        return (self.trip - self.low) * 1000

    def misses(self, limit=MARGIN_MV):
        found = []
        if self.clamp_margin < limit:
            found.append(f"clamp - trip {self.clamp_margin:.1f} mV")
        if self.low_margin < limit:
            found.append(f"trip - low {self.low_margin:.1f} mV")
        return found


def least(rows, margin):
    return min(rows, key=lambda row: getattr(row, margin))


# Runs
def run_ngspice(deck, label, spiceinit=()):
    with tempfile.TemporaryDirectory(prefix="tripwindow-") as folder:
        folder = Path(folder)
        (folder / "deck.sp").write_text(deck)
        if spiceinit:
            (folder / ".spiceinit").write_text("\n".join(spiceinit) + "\n")
        started = time.monotonic()
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                    timeout=RUN_TIMEOUT)
        except FileNotFoundError:
            raise TripError("ngspice not found") from None
        except subprocess.TimeoutExpired:
            raise TripError(f"{label}: ngspice ran past {RUN_TIMEOUT} s") from None
        log = result.stdout + result.stderr
        found = ERROR_PATTERN.search(log)
        if result.returncode != 0 or found:
            reason = found.group(0).strip() if found else f"exit {result.returncode}"
            raise TripError(f"{label}: ngspice failed ({reason})\n{log[-1500:]}")
        outputs = {path.name: path.read_text(errors="replace") for path in folder.glob("*.txt")}
        return result.stdout, outputs, time.monotonic() - started


def output_text(outputs, name):
    if name not in outputs:
        raise TripError(f"ngspice wrote no {name}")
    return outputs[name]


def measure_clamp(design, point):
    stdout, _, seconds = run_ngspice(clamp_deck(design, point), f"clamp {point.label}", design.kit.spiceinit_lines())
    return parse_print(stdout, ["v(loop)"])["v(loop)"], seconds


def measure_trip(design, point):
    _, outputs, seconds = run_ngspice(trip_deck(design, point), f"trip {point.label}", design.kit.spiceinit_lines())
    columns = read_columns(output_text(outputs, "trip.txt"), ["v(input)", "v(output)"], "trip.txt")
    return trip_point(columns["v(input)"], columns["v(output)"], point.vdd / 2), seconds


def measure_ring(design, point, wiring):
    _, outputs, seconds = run_ngspice(ring_deck(design, point, wiring), f"ring {point.label}",
                                      design.kit.spiceinit_lines())
    nodes = design.loop_nodes()
    columns = read_columns(output_text(outputs, "ring.txt"), [f"v({node})" for node in nodes], "ring.txt")
    swings = {node: loop_swing(columns["scale"], columns[f"v({node})"], node) for node in nodes}
    return swings, seconds


def measure_all(design, chosen, wiring, jobs=JOBS):
    tasks = {}
    for point in chosen:
        tasks["clamp", point] = (measure_clamp, (design, point))
        tasks["trip", point] = (measure_trip, (design, point))
        tasks["ring", point] = (measure_ring, (design, point, wiring))

    # Start the long ring runs first
    order = sorted(tasks, key=lambda key: key[0] != "ring")
    results, errors = {}, []
    print(f"running {len(tasks)} ngspice runs, {jobs} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(tasks[key][0], *tasks[key][1]): key for key in order}
        for future in as_completed(futures):
            kind, point = futures[future]
            try:
                results[kind, point], seconds = future.result()
                print(f"  ran {kind} at {point.label} in {seconds:.1f} s", flush=True)
            except TripError as error:
                errors.append(str(error))
                print(f"  {kind} at {point.label}: {str(error).splitlines()[0]}", flush=True)
    if errors:
        raise TripError("\n".join(dict.fromkeys(errors)))

    rows = []
    for point in chosen:
        swings = results["ring", point]
        node, low = highest_low(swings)
        period = float(np.mean([swing.period for swing in swings.values()]))
        rows.append(Row(point, results["clamp", point], results["trip", point], low, node, 1 / period))
    return rows


# Table
def print_table(rows):
    header = ("corner", "process", "temp C", "VDD V", "f MHz", "clamp V", "trip V", "low V", "node",
              "clamp-trip mV", "trip-low mV", "result")
    lines = [header]
    for row in rows:
        corner = row.point.corner
        misses = row.misses()
        lines.append((corner.name, corner.process, f"{corner.temp:g}", f"{row.point.vdd:.2f}",
                      f"{row.frequency / 1e6:.1f}", f"{row.clamp:.4f}", f"{row.trip:.4f}", f"{row.low:.4f}",
                      row.low_node, f"{row.clamp_margin:.1f}", f"{row.low_margin:.1f}",
                      "pass" if not misses else "MISS: " + "; ".join(misses)))
    widths = [max(len(line[index]) for line in lines) for index in range(len(header) - 1)]
    for line in lines:
        print("  " + "  ".join(text.rjust(width) for text, width in zip(line, widths)) + "  " + line[-1])


def summary(rows):
    upper = least(rows, "clamp_margin")
    lower = least(rows, "low_margin")
    return [f"least clamp - trip: {upper.clamp_margin:.1f} mV at {upper.point.label}",
            f"least trip - low: {lower.low_margin:.1f} mV at {lower.point.label}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rimos.tripwindow")
    parser.add_argument("sizing", nargs="?", default=str(SIZING))
    parser.add_argument("netlist", nargs="?", default=str(NETLIST))
    parser.add_argument("--wiring", type=float, default=LOOP_WIRING * 1e15,
                        help=f"capacitance on each loop node for its wiring, fF (default {LOOP_WIRING * 1e15:g})")
    args = parser.parse_args(argv)
    if args.wiring < 0:
        parser.error("--wiring must not be negative")

    # Read the design and the corners
    started = time.monotonic()
    try:
        sizing = load_sizing(args.sizing)
        cells = read_netlist(args.netlist)
        check_netlist(sizing, cells)
        design = Design(sizing, Path(args.netlist).resolve(), cells)
        chosen = points(load_corners())
        print(f"trip window of {design.block} from {args.netlist}, {args.wiring:g} fF on each loop node", flush=True)
        rows = measure_all(design, chosen, args.wiring * 1e-15)
    except (TripError, SizingError, KitError) as error:
        print(f"tripwindow: {error}", file=sys.stderr)
        return 2

    # Print the table and judge the margins
    print()
    print_table(rows)
    print()
    for line in summary(rows):
        print(line)
    print(f"done in {time.monotonic() - started:.0f} s")
    failed = [row for row in rows if row.misses()]
    if failed:
        print(f"tripwindow: FAIL, {len(failed)} of {len(rows)} points have a margin under {MARGIN_MV:g} mV")
        return 1
    print(f"tripwindow: every margin at least {MARGIN_MV:g} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
