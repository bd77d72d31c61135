# Predicted against simulated figures
import argparse
import csv
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from datetime import date
from pathlib import Path

import numpy as np

from . import poles
from . import sizing as sizer
from .caps import CapsError, logical_lines
from .design import ROOT, SizingError, load_sizing
from .ifpush import PushError, check_cell, read_cells
from .kits import KitError, kit as find_kit
from .measure import MeasureError, crossings, loop_frequency, window
from .models import ModelError
from .reference import vertex
from .saturation import SimulationError, parse
from .startcheck import CheckError, Run, load_corners, read_table, simulate

TYPICAL = "tt"
STAGE, IFACE, BIAS = "ring3_stage", "ring3_iface", "ring3_bias"
LOOP_NODE = "n1"
RESTORE_NODE = "r"
OUTPUT_LOAD_FF = 10
BUILD = ROOT / "build" / "prediction"
JOBS = 2
RUN_TIMEOUT = 600
SIGNOFF_TIMEOUT = 1800

# Kick deck, its times in periods of the predicted start-up frequency
KICK_CHARGE = 0.02e-18
KICK_WIDTH = 5e-12
KICK_AT = 1.0
KICK_STOP = 20.0
KICK_STEPS = 500
KICK_RELTOL = 1e-6
KICK_VNTOL = 1e-12

# The stage nfets sit near weak inversion at the equilibrium, so lobes of 20 to 50 mV
# are already 3 to 4 % longer than the small-signal ones. Only lobes below 2 % of the
# clamp level are timed, and the kick is small enough to give several of them.
SMALL_SWING = 0.02
SKIP = 0.5
MIN_PERIODS = 2
PERIOD_SPREAD = 0.05
RATE_SPREAD = 0.10
RATE_FLOOR = 0.01
SYMMETRY = 1e-3
HELD = 1e-6
REBUILT = 0.01

# Small-signal deck
LOW_FREQUENCY = 1e6
THIRD_TURN = complex(-0.5, math.sqrt(3) / 2)
JUNCTION = re.compile(r"\b(ad|as|pd|ps)=('[^']*'|\S+)", re.IGNORECASE)

# Settled deck, the tran bench's step, length and window
SETTLED_STEP = 20e-12
SETTLED_STOP = 300e-9
SETTLED_FROM = 100e-9
SETTLED_DRIFT = 2e-3

# Runs of signoff sim
SIGNOFF_VALUES = "build/signoff/{name}.sim.{bench}/spec/values.csv"
FREQUENCY_ROW = "freq_typ"
CURRENT_ROW = "supply_current"
PUSHING_ROW = "pushing"
BUDGET_CORNER = "ff_hot"


class PredictionError(RuntimeError):
    pass


# Inputs
@dataclass
class Block:
    config: Path
    name: str
    netlist: Path
    sizing_path: Path
    sizing: dict
    corners: dict
    rules: object
    stage: object
    loop_ff: float
    r_ff: float

    @property
    def predicted(self):
        return self.sizing["predicted"]

    @property
    def typical(self):
        return self.corners[TYPICAL]


def read_config(path):
    path = Path(path)
    if not path.is_file():
        raise PredictionError(f"{path}: no such configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PredictionError(f"{path}: not valid TOML ({error})") from error
    cells = data.get("cell", [])
    if len(cells) != 1 or "schematic" not in cells[0] or "name" not in cells[0]:
        raise PredictionError(f"{path}: needs exactly one [[cell]] with a name and a schematic")
    include = data.get("include")
    if not isinstance(include, str):
        raise PredictionError(f"{path}: needs one included limits file")
    return cells[0]["name"], ROOT / cells[0]["schematic"], ROOT / include


def sizing_figure(sizing, group, key, positive=True):
    try:
        value = float(sizing[group][key])
    except KeyError:
        raise PredictionError(f"the sizing file has no {group}.{key}; write it with rimos size") from None
    except (TypeError, ValueError):
        raise PredictionError(f"the sizing file's {group}.{key} is not a number") from None
    if not math.isfinite(value) or value < 0 or (positive and value == 0):
        raise PredictionError(f"the sizing file's {group}.{key} is {value}")
    return value


def stage_devices(sizing):
    devices = {device["name"]: device for device in sizing["cells"][STAGE]["devices"]}
    if "MD" not in devices or "MCL" not in devices:
        raise PredictionError(f"the sizing's {STAGE} has no MD or MCL")
    discharge, clamp = devices["MD"], devices["MCL"]
    if discharge["l"] != clamp["l"] or discharge["fingers"] % clamp["fingers"]:
        raise PredictionError(f"{STAGE}: MD and MCL differ in length or in their finger ratio")
    return discharge["fingers"] // clamp["fingers"], discharge["l"]


def read_block(config, sizing_path=None):
    name, netlist, limits = read_config(config)
    sizing_path = Path(sizing_path).resolve() if sizing_path else ROOT / "designs" / name / "sizing.json"
    try:
        sizing = load_sizing(sizing_path)
        rules = sizer.rules_of(sizing["kit"])
        corners = {corner.name: corner for corner in load_corners(limits)}
    except (SizingError, ModelError, CheckError) as error:
        raise PredictionError(str(error)) from error
    if TYPICAL not in corners or BUDGET_CORNER not in corners:
        raise PredictionError(f"{limits}: the corners {TYPICAL} and {BUDGET_CORNER} are needed")
    for key in ("startup_mhz", "settled_mhz", "settled_trimmed_mhz", "clamp_level_v", "budget_ua", "stage_current_ua"):
        sizing_figure(sizing, "predicted", key)
    loop_ff, r_ff = (sizing_figure(sizing, "wiring_ff", key, positive=False) for key in ("loop", "r"))
    if sizing["block"] != name:
        raise PredictionError(f"{sizing_path}: the sizing is of {sizing['block']}, the configuration of {name}")

    # Check the netlist against the sizing, to avoid simulating an older one
    try:
        cells = read_cells(netlist)
        for cell in (STAGE, IFACE, BIAS, sizing["block"]):
            check_cell(sizing, cells, cell)
    except (PushError, SizingError) as error:
        raise PredictionError(f"{netlist}: {error}") from error

    # Rebuild the sizing's stage at tt for the pole's real part
    ratio, length = stage_devices(sizing)
    typical = corners[TYPICAL]
    current = sizing["predicted"]["stage_current_ua"] * 1e-6
    try:
        stage = sizer.Stage(rules, (typical.process, typical.temp), current, ratio, length, loop_ff * 1e-15,
                            typical.vdd)
        rebuilt = stage.startup_mhz()
    except ModelError as error:
        raise PredictionError(str(error)) from error
    stored = sizing["predicted"]["startup_mhz"]
    if abs(rebuilt / stored - 1) > REBUILT:
        raise PredictionError(f"the sizing's stage gives {rebuilt:.1f} MHz at start-up, its file says {stored:g} MHz; "
                              f"write it again with rimos size")
    config = Path(config).resolve()
    config = config.relative_to(ROOT) if config.is_relative_to(ROOT) else config
    return Block(config, name, netlist, sizing_path, sizing, corners, rules, stage, loop_ff, r_ff)


def pole(block):
    return complex(poles.dominant_pole(sizer.STAGES, *block.stage.small_signal()))


# Readers
@dataclass
class Startup:
    period: float
    rate: float
    periods: float
    lobes: int
    spread: float


def small_window(time, wave, level, limit, start):
    keep = time >= start
    time, deviation = time[keep], wave[keep] - level
    if time.size < 2:
        raise MeasureError(f"no samples after {start * 1e9:.4g} ns")
    outside = np.flatnonzero(np.abs(deviation) > limit)
    end = outside[0] if outside.size else time.size
    return time[:end], deviation[:end]


def lobe_peaks(time, deviation, edges):
    times, heights = [], []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = np.flatnonzero((time > first) & (time < last))
        if inside.size == 0:
            raise MeasureError(f"no sample in the lobe from {first * 1e9:.4g} ns")
        top = inside[np.argmax(np.abs(deviation[inside]))]
        if 0 < top < time.size - 1:
            when, height = vertex(time[top - 1:top + 2], np.abs(deviation[top - 1:top + 2]))
        else:
            when, height = time[top], abs(deviation[top])
        times.append(when)
        heights.append(height)
    return np.array(times), np.array(heights)


def read_startup(time, wave, level, limit, start, minimum=MIN_PERIODS):
    """Period and growth rate about level from start, while the swing stays within limit."""
    time, deviation = small_window(np.asarray(time, float), np.asarray(wave, float), level, limit, start)

    # Time the crossings of the equilibrium in both directions
    edges = np.sort(np.concatenate([crossings(time, deviation, 0.0), crossings(time, deviation, 0.0, rising=False)]))
    if edges.size < 2 * minimum + 1:
        raise MeasureError(f"{edges.size} crossings of the equilibrium before the swing passes {limit * 1e3:.4g} mV, "
                           f"need {2 * minimum + 1} for {minimum} whole periods")

    # Take whole periods from every second crossing, so an offset of the level cancels
    periods = edges[2:] - edges[:-2]
    period = float(np.mean(periods))
    spread = float(np.max(np.abs(periods / period - 1)))
    if spread > PERIOD_SPREAD:
        raise MeasureError(f"the first cycles differ by {spread * 100:.1f} % from their mean of {period * 1e9:.4g} ns, "
                           f"more than {PERIOD_SPREAD * 100:g} %")

    # Fit the logarithm of the lobe heights
    times, heights = lobe_peaks(time, deviation, edges)
    if np.any(heights <= 0):
        raise MeasureError("a lobe has no height above the equilibrium")
    rate = float(np.polyfit(times, np.log(heights), 1)[0])
    steps = np.diff(np.log(heights)) / np.diff(times)
    allowed = RATE_SPREAD * max(abs(rate), RATE_FLOOR * 2 * math.pi / period)
    worst = float(np.max(np.abs(steps - rate)))
    if worst > allowed:
        raise MeasureError(f"the lobes grow at rates {worst * 1e-6:.4g} 1/us apart from their fit of "
                           f"{rate * 1e-6:.4g} 1/us, more than {allowed * 1e-6:.4g} 1/us")
    return Startup(period, rate, (edges[-1] - edges[0]) / period, heights.size, spread)


def read_settled(time, wave, supply, start=SETTLED_FROM):
    waves = window({"time": np.asarray(time, float), "v(x1.n1)": np.asarray(wave, float)}, start)
    frequency, first, last = loop_frequency(waves, supply)

    # Compare the two halves, to avoid timing a ring still settling
    loop = waves["v(x1.n1)"]
    rises = crossings(waves["time"], loop, (loop.max() + loop.min()) / 2)
    half = (rises.size - 1) // 2
    early = half / (rises[half] - rises[0])
    late = (rises.size - 1 - half) / (rises[-1] - rises[half])
    if abs(late / early - 1) > SETTLED_DRIFT:
        raise MeasureError(f"the frequency moves by {(late / early - 1) * 100:.3f} % across the window")
    inside = (waves["time"] >= first) & (waves["time"] <= last)
    return frequency, float(loop[inside].max())


def read_values(path, row, where, netlist):
    """One value of signoff's values.csv, for a row, a place and a netlist."""
    path = Path(path)
    if not path.is_file():
        raise PredictionError(f"{path}: signoff wrote no values")
    try:
        with path.open(newline="") as handle:
            entries = list(csv.DictReader(handle))
    except (OSError, csv.Error, UnicodeDecodeError) as error:
        raise PredictionError(f"{path}: cannot be read ({error})") from error
    if not entries or any(key not in entries[0] for key in ("row", "where", "value", "netlist")):
        raise PredictionError(f"{path}: no row, where, value and netlist columns")
    found = [entry for entry in entries if entry["row"] == row and entry["where"] == where]
    if len(found) != 1:
        raise PredictionError(f"{path}: {len(found)} values of {row} at {where}, expected one")
    entry = found[0]
    if entry["netlist"] != netlist:
        raise PredictionError(f"{path}: {row} at {where} is from the {entry['netlist']} netlist, not the {netlist}")
    try:
        value = float(entry["value"])
    except (TypeError, ValueError):
        raise PredictionError(f"{path}: {row} at {where} is {entry['value']!r}, not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise PredictionError(f"{path}: {row} at {where} is {value}")
    return value


# Decks
def cell_lines(netlist, name):
    try:
        lines = logical_lines(Path(netlist).read_text(errors="replace"))
    except (OSError, CapsError) as error:
        raise PredictionError(f"{netlist}: {error}") from error
    body, inside = [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif inside and words[0].lower() == ".ends":
            return body
        elif inside:
            body.append(line)
    raise PredictionError(f"{netlist}: no subcircuit {name}")


# Set every drain and source area and perimeter to zero, to show what the junctions add
def without_junctions(netlist, out):
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as error:
        raise PredictionError(f"{netlist}: {error}") from error
    stripped, count = JUNCTION.subn(lambda found: f"{found.group(1)}=0", text)
    if count == 0:
        raise PredictionError(f"{netlist}: no drain or source areas to remove")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(stripped)
    return Path(out)


@dataclass
class Loop:
    nodes: list
    forward: str
    back: str


def loop_of(cells, block):
    stage, top = cells[STAGE], cells[block.name]
    pairs = [(element.nets[stage.ports.index("in")], element.nets[stage.ports.index("out")])
             for element in top.elements.values() if element.model == STAGE]
    forward = [out for gate, out in pairs if gate == LOOP_NODE]
    back = [gate for gate, out in pairs if out == LOOP_NODE]
    if len(forward) != 1 or len(back) != 1:
        raise PredictionError(f"{LOOP_NODE} of {block.name} is not in one ring of stages")
    return Loop([out for _, out in pairs], forward[0], back[0])


def lumped_ring(block, kick=None, held=None):
    try:
        cells = read_cells(block.netlist)
    except PushError as error:
        raise PredictionError(str(error)) from error
    if IFACE not in cells or STAGE not in cells or block.name not in cells:
        raise PredictionError(f"{block.netlist}: no {IFACE}, {STAGE} or {block.name}")
    iface, top = cells[IFACE], cells[block.name]
    if RESTORE_NODE not in {net for element in iface.elements.values() for net in element.nets}:
        raise PredictionError(f"{IFACE} has no node {RESTORE_NODE}")
    loop = loop_of(cells, block)

    # Copy the interface with its wiring on r
    lines = [f".subckt lumped_iface {' '.join(iface.ports)}", *cell_lines(block.netlist, IFACE),
             f"Cwire_{RESTORE_NODE} {RESTORE_NODE} VSS {block.r_ff:g}f", ".ends", ""]

    # Copy the top cell with the wiring on every loop node
    ports = list(top.ports) + (loop.nodes if held is not None else [])
    lines.append(f".subckt lumped_ring {' '.join(ports)}")
    for element in top.elements.values():
        model = "lumped_iface" if element.model == IFACE else element.model
        lines.append(f"{element.name} {' '.join(element.nets)} {model}")
    lines += [f"Cwire_{node} {node} VSS {block.loop_ff:g}f" for node in loop.nodes]

    # Draw a small charge from n1
    if kick is not None:
        start, charge = kick
        current = charge / KICK_WIDTH
        points = [(0, 0), (start, 0), (start + 1e-13, current), (start + KICK_WIDTH, current),
                  (start + KICK_WIDTH + 1e-13, 0)]
        lines.append(f"Ikick {LOOP_NODE} VSS pwl({' '.join(f'{t:.9e} {v:.6e}' for t, v in points)})")
    lines += [".ends", "", f"X1 {' '.join(ports)} lumped_ring"]
    lines += [f"Cload_{port} {port} VSS {OUTPUT_LOAD_FF:g}f" for port in top.ports if port.upper().startswith("OUT")]

    # Hold every loop node at the equilibrium, n1 with a unit AC drive
    if held is not None:
        lines += [f"Vhold_{node} {node} 0 dc {held:.9g}" + (" ac 1" if node == LOOP_NODE else "")
                  for node in loop.nodes]
    return lines, loop


def header(block, title, options=None):
    corner = block.typical
    kit = find_kit(block.sizing["kit"])
    lines = [f"* {title}", *kit.include_lines(corner.process), f".include {block.netlist}", f".temp {corner.temp:g}"]
    if options:
        lines.append(".option " + " ".join(f"{key}={value:g}" for key, value in options.items()))
    return lines + [f"Vsupply VDD 0 {corner.vdd:g}", "Vground VSS 0 0", f"Vcontrol VCTRL 0 {corner.vctrl:g}", ""]


def kick_timing(block):
    period = 1e-6 / block.predicted["startup_mhz"]
    return KICK_AT * period, (KICK_AT + KICK_STOP) * period, period / KICK_STEPS


def kick_deck(block, charge=KICK_CHARGE):
    start, stop, step = kick_timing(block)
    lines = header(block, f"{block.name} start-up from the symmetric equilibrium, lumped wiring",
                   {"reltol": KICK_RELTOL, "vntol": KICK_VNTOL})
    ring, loop = lumped_ring(block, (start, charge))
    probes = " ".join(f"v(x1.{node})" for node in loop.nodes)
    lines += ring + [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                     "op", f"print {probes}",
                     f"tran {step:.6e} {stop:.6e} 0 {step:.6e}", f"wrdata kick.txt v(x1.{LOOP_NODE})",
                     ".endc", ".end", ""]
    return "\n".join(lines)


def settled_deck(block):
    lines = header(block, f"{block.name} settled oscillation, lumped wiring")
    ring, _ = lumped_ring(block)

    # Hold n1 low at the start, so the ring leaves its equilibrium at once
    lines += ring + [f".ic v(x1.{LOOP_NODE})=0", ".control", "set num_threads=1", "set wr_singlescale",
                     "set wr_vecnames", f"tran {SETTLED_STEP:g} {SETTLED_STOP:g}",
                     f"wrdata settled.txt v(vdd) v(x1.{LOOP_NODE})", ".endc", ".end", ""]
    return "\n".join(lines)


def small_signal_deck(block, level, frequency):
    lines = header(block, f"{block.name} loop-node admittances at the symmetric equilibrium, lumped wiring")
    ring, loop = lumped_ring(block, held=level)
    lines += ring + [".control", "set num_threads=1"]

    # Draw current from each held node per volt on n1, near DC and at the start-up frequency
    for point, at in (("low", LOW_FREQUENCY), ("high", frequency)):
        lines.append(f"ac lin 1 {at:.6e} {at:.6e}")
        for name, node in (("self", LOOP_NODE), ("forward", loop.forward), ("back", loop.back)):
            vector = f"y_{name}_{point}"
            lines += [f"let {vector} = -i(vhold_{node})", f"print real({vector}) imag({vector})"]
    return "\n".join(lines + [".endc", ".end", ""])


# Runs
def new_run(block, folder, name, deck, output):
    run = Run(name, Path(folder) / name, deck, output, timeout=RUN_TIMEOUT)
    run.folder.mkdir(parents=True, exist_ok=True)
    kit = find_kit(block.sizing["kit"])
    (run.folder / ".spiceinit").write_text("".join(f"{line}\n" for line in kit.spiceinit_lines()))
    return run


def run_decks(runs, jobs=JOBS):
    print(f"prediction: {len(runs)} ngspice runs, {jobs} at a time", flush=True)
    try:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            for run in pool.map(simulate, runs):
                note = f", {run.error}" if run.error else ""
                print(f"  ran {run.name} in {run.seconds:.1f} s{note}", flush=True)
    except OSError as error:
        raise PredictionError(f"ngspice could not be run ({error})") from error
    failed = [run for run in runs if run.error]
    if failed:
        raise PredictionError("; ".join(f"{run.name}: {run.error} (log in {run.folder / 'ngspice.log'})"
                                        for run in failed))


def equilibrium(run, loop):
    names = [f"v(x1.{node})" for node in loop.nodes]
    try:
        values = parse((run.folder / "ngspice.log").read_text(errors="replace"), names)
    except (OSError, SimulationError) as error:
        raise PredictionError(f"{run.name}: no operating point ({error})") from error
    levels = [values[name] for name in names]
    if max(levels) - min(levels) > SYMMETRY:
        raise PredictionError(f"{run.name}: the loop nodes sit at {', '.join(f'{v:.4f}' for v in levels)} V, "
                              f"not at one symmetric equilibrium")
    return values[f"v(x1.{LOOP_NODE})"]


def read_kick(block, run, loop):
    level = equilibrium(run, loop)
    try:
        table = read_table(run.table, [f"v(x1.{LOOP_NODE})"])
    except CheckError as error:
        raise PredictionError(f"{run.name}: {error}") from error
    time, wave = table["scale"], table[f"v(x1.{LOOP_NODE})"]
    start, _, _ = kick_timing(block)

    # Check that the ring held its equilibrium until the kick
    before = np.abs(wave[time < start] - level)
    if before.size == 0 or before.max() > HELD:
        raise PredictionError(f"{run.name}: {LOOP_NODE} moved from its equilibrium before the kick")
    limit = SMALL_SWING * block.predicted["clamp_level_v"]
    period = 1e-6 / block.predicted["startup_mhz"]
    try:
        return level, read_startup(time, wave, level, limit, start + SKIP * period)
    except MeasureError as error:
        raise PredictionError(f"{run.name}: {error}") from error


def read_settled_run(run):
    try:
        table = read_table(run.table, ["v(vdd)", f"v(x1.{LOOP_NODE})"])
        return read_settled(table["scale"], table[f"v(x1.{LOOP_NODE})"], float(np.median(table["v(vdd)"])))
    except (CheckError, MeasureError) as error:
        raise PredictionError(f"{run.name}: {error}") from error


@dataclass
class SmallSignal:
    frequency: float
    admittances: dict

    def conductance(self, name, point="high"):
        return self.admittances[name, point].real

    def capacitance(self, name):
        return self.admittances[name, "high"].imag / (2 * math.pi * self.frequency)

    # Three-phase mode of identical stages, each admittance taken as G + sC at the start-up frequency
    def mode_capacitance(self, phase=THIRD_TURN):
        return self.capacitance("self") + self.capacitance("forward") / phase + self.capacitance("back") * phase

    def pole(self, phase=THIRD_TURN):
        conductance = (self.conductance("self") + self.conductance("forward") / phase
                       + self.conductance("back") * phase)
        return -conductance / self.mode_capacitance(phase)


def read_small_signal(run, frequency):
    keys = [(name, point) for name in ("self", "forward", "back") for point in ("low", "high")]
    names = [f"{part}(y_{name}_{point})" for name, point in keys for part in ("real", "imag")]
    try:
        values = parse((run.folder / "ngspice.log").read_text(errors="replace"), names)
    except (OSError, SimulationError) as error:
        raise PredictionError(f"{run.name}: no admittances ({error})") from error
    return SmallSignal(frequency, {(name, point): complex(values[f"real(y_{name}_{point})"],
                                                          values[f"imag(y_{name}_{point})"])
                                   for name, point in keys})


def signoff_sim(block, bench, corner, schematic=False, supply=None, command="signoff", root=ROOT,
                timeout=SIGNOFF_TIMEOUT):
    words = [command, "sim", str(block.config), bench, "--corner", corner]
    words += ["--schematic"] if schematic else []
    words += ["--at", f"vdd={supply:g}"] if supply is not None else []
    label = " ".join(words)
    values = Path(root) / SIGNOFF_VALUES.format(name=block.name, bench=bench)
    values.unlink(missing_ok=True)
    print(f"prediction: {label}", flush=True)
    started = time.monotonic()
    try:
        done = subprocess.run(words, cwd=root, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise PredictionError(f"{command} not found") from None
    except subprocess.TimeoutExpired:
        raise PredictionError(f"{label} ran past {timeout} s") from None
    print(f"  ran in {time.monotonic() - started:.1f} s, exit {done.returncode}", flush=True)

    # Exit 1 only says that a row was missed
    if done.returncode not in (0, 1):
        last = next((line for line in reversed((done.stdout + done.stderr).splitlines()) if line.strip()), "no output")
        raise PredictionError(f"{label} exited {done.returncode}: {last.strip()}")
    return label, values


# Rows
@dataclass
class Row:
    figure: str
    unit: str
    predicted: float
    simulated: float
    run: str

    @property
    def difference(self):
        return (self.simulated / self.predicted - 1) * 100


@dataclass
class Own:
    level: float
    startup: Startup
    small: SmallSignal
    bare: SmallSignal
    settled: float
    peak: float


@dataclass
class Context:
    block: object
    folder: Path
    jobs: int = JOBS
    command: str = "signoff"
    root: Path = ROOT
    own_result: Own = None
    signoff_runs: dict = field(default_factory=dict)

    def own(self):
        if self.own_result is None:
            block = self.block
            kick = new_run(block, self.folder, "kick", kick_deck(block), "kick.txt")
            settled = new_run(block, self.folder, "settled", settled_deck(block), "settled.txt")
            run_decks([kick, settled], self.jobs)
            _, loop = lumped_ring(block)
            level, startup = read_kick(block, kick, loop)
            frequency, peak = read_settled_run(settled)

            # Measure the admittances at the simulated start-up frequency
            small = new_run(block, self.folder, "small_signal", small_signal_deck(block, level, 1 / startup.period),
                            "ngspice.log")
            bare_block = replace(block, netlist=without_junctions(block.netlist, self.folder / "no_junctions.spice"))
            bare = new_run(block, self.folder, "no_junctions", small_signal_deck(bare_block, level, 1 / startup.period),
                           "ngspice.log")
            run_decks([small, bare], self.jobs)
            self.own_result = Own(level, startup, read_small_signal(small, 1 / startup.period),
                                  read_small_signal(bare, 1 / startup.period), frequency, peak)
        return self.own_result

    def signoff(self, row, corner, schematic=False, supply=None, bench="tran"):
        key = (bench, corner, schematic, supply)
        if key not in self.signoff_runs:
            label, path = signoff_sim(self.block, bench, corner, schematic, supply, self.command, self.root)

            # Keep a copy, since the next run of the bench overwrites the file
            self.folder.mkdir(parents=True, exist_ok=True)
            kept = self.folder / f"values_{len(self.signoff_runs)}.csv"
            kept.unlink(missing_ok=True)
            if path.is_file():
                kept.write_bytes(path.read_bytes())
            where = corner if supply is None else f"{corner} vdd={supply:g}"
            self.signoff_runs[key] = (label, kept, where)
        label, path, where = self.signoff_runs[key]
        try:
            return label, read_values(path, row, where, "schematic" if schematic else "layout")
        except PredictionError as error:
            raise PredictionError(f"{label}: {error}") from error


def wiring_label(block):
    return f"{block.loop_ff:g} fF on each loop node, {block.r_ff:g} fF on each r"


def startup_rows(context):
    block, own = context.block, context.own()
    run = f"kick deck at {TYPICAL}, schematic with {wiring_label(block)}"
    return [Row(f"start-up frequency at {TYPICAL}", "MHz", block.predicted["startup_mhz"],
                1e-6 / own.startup.period, run),
            Row(f"growth rate at {TYPICAL}", "1/us", pole(block).real * 1e-6, own.startup.rate * 1e-6, run)]


def settled_rows(context):
    block = context.block
    simulated = [(f"settled deck at {TYPICAL}, schematic with {wiring_label(block)}", context.own().settled / 1e6),
                 context.signoff(FREQUENCY_ROW, TYPICAL, schematic=True),
                 context.signoff(FREQUENCY_ROW, TYPICAL)]
    rows = []
    for label, key in (("untrimmed", "settled_mhz"), ("trimmed", "settled_trimmed_mhz")):
        rows += [Row(f"settled frequency at {TYPICAL}, {label}", "MHz", block.predicted[key], value, run)
                 for run, value in simulated]
    return rows


def supply_rows(context):
    block, own = context.block, context.own()
    supply = block.rules.budget_vdd
    run, current = context.signoff(CURRENT_ROW, BUDGET_CORNER, supply=supply)
    return [Row(f"supply current at {BUDGET_CORNER}, {supply:g} V", "uA", block.predicted["budget_ua"], current, run),
            Row(f"clamp level at {TYPICAL} ({LOOP_NODE} peak)", "V", block.predicted["clamp_level_v"], own.peak,
                f"settled deck at {TYPICAL}, schematic with {wiring_label(block)}")]


# Pushing of the reference and stage copy lines against DC operating points, and of the block
# against the push bench, at tt
def pushing_rows(context):
    from . import source
    from .pushbudget import Budget, measure_currents
    from .startcheck import CheckError, load_corners
    block = context.block
    try:
        result = source.model(block.sizing_path, corners=[entry for entry in source.CORNERS if entry[0] == TYPICAL])[0]
        corners = [corner for corner in load_corners() if corner.name == TYPICAL]
    except (source.SourceError, CheckError) as error:
        raise PredictionError(f"pushing model: {error}") from error
    predicted = source.predictions(result)

    problems = []
    currents = measure_currents(block.sizing_path, str(Path(block.netlist).resolve()), corners, context.folder, problems)
    if problems or TYPICAL not in currents:
        raise PredictionError("pushing lines: " + ("; ".join(problems) or f"no currents at {TYPICAL}"))
    entry = currents[TYPICAL]
    measured = {"reference": entry["reference"],
                "stage copy": Budget(TYPICAL, reference=entry["reference"], stage=entry["stage"]).copy()}
    run = f"operating points of the schematic netlist at {TYPICAL}, 0.9, 1.0 and 1.1 times VDD"
    rows = [Row(f"pushing at {TYPICAL}, {name} line", "%/V", source.larger(predicted[name]),
                source.larger(measured[name]), run) for name in ("reference", "stage copy")]
    label, value = context.signoff(PUSHING_ROW, TYPICAL, bench="push")
    rows.append(Row(f"pushing at {TYPICAL}, block (sum of the lines)", "%/V", abs(source.larger(predicted["block"])),
                    value, label))
    return rows


ROWS = [startup_rows, settled_rows, supply_rows, pushing_rows]


def collect(context, rows=ROWS):
    found = []
    for make in rows:
        found += make(context)
    for row in found:
        for value in (row.predicted, row.simulated):
            if not math.isfinite(value) or value == 0:
                raise PredictionError(f"{row.figure}: {value} is not a figure to compare")
    return found


# Report
CSV_FIELDS = ("figure", "unit", "predicted", "simulated", "difference_pct", "run")


def print_table(block, rows, stamp):
    where = block.sizing_path
    where = where.relative_to(ROOT) if where.is_relative_to(ROOT) else where
    print(f"\npredicted against simulated, {where}, {stamp}")
    print(f"  {'figure':42s} {'unit':>5s} {'predicted':>10s} {'simulated':>10s} {'diff %':>8s}  run")
    for row in rows:
        print(f"  {row.figure:42s} {row.unit:>5s} {row.predicted:10.4g} {row.simulated:10.4g} "
              f"{row.difference:+8.1f}  {row.run}")


def megahertz(omega):
    return abs(omega) / 2 / math.pi / 1e6


def print_startup(block, own):
    gm, go, co, cm = block.stage.small_signal()
    small, startup = own.small, own.startup
    predicted, found = pole(block), small.pole()
    mode = small.mode_capacitance().real
    print(f"\nstart-up at {TYPICAL}: {startup.lobes} lobes over {startup.periods:.1f} periods below "
          f"{SMALL_SWING * block.predicted['clamp_level_v'] * 1e3:.3g} mV, periods within {startup.spread * 100:.2f} %")
    print("  loop node at the equilibrium, sizing against AC runs with every loop node held there")
    print(f"  {'':38s} {'sizing':>9s} {'simulated':>10s}")
    for label, model, simulated in (
            ("equilibrium, V", block.stage.equilibrium, own.level),
            ("gm at 1 MHz, uS", gm * 1e6, small.conductance("forward", "low") * 1e6),
            ("go at 1 MHz, uS", go * 1e6, small.conductance("self", "low") * 1e6),
            (f"go at {small.frequency / 1e6:.0f} MHz, uS", go * 1e6, small.conductance("self") * 1e6),
            ("Co of the node alone, fF", co * 1e15, small.capacitance("self") * 1e15),
            ("Co of the node without junctions, fF", co * 1e15, own.bare.capacitance("self") * 1e15),
            ("Co of the three-phase mode, fF", (co + 3 * cm) * 1e15, mode * 1e15),
            ("sqrt(3) gm / (2 Co), MHz", megahertz(math.sqrt(3) * gm / (2 * (co + 3 * cm))),
             megahertz(math.sqrt(3) * small.conductance("forward", "low") / (2 * mode))),
            ("pole, imaginary part, MHz", megahertz(predicted.imag), megahertz(found.imag)),
            ("pole, real part, 1/us", predicted.real * 1e-6, found.real * 1e-6)):
        print(f"  {label:38s} {model:9.4g} {simulated:10.4g}")
    print(f"  coupling of n1 to the next loop node {-small.capacitance('forward') * 1e15:.3g} fF, to the previous "
          f"{-small.capacitance('back') * 1e15:.3g} fF")


def write_csv(path, rows):
    # Write beside the target and rename, so a reader never sees half a table
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with partial.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(CSV_FIELDS)
        for row in rows:
            writer.writerow([row.figure, row.unit, f"{row.predicted:.6g}", f"{row.simulated:.6g}",
                             f"{row.difference:.2f}", row.run])
    partial.replace(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rimos.prediction",
                                     description="Predicted against simulated figures of a block's sizing.")
    parser.add_argument("config", help="sign-off configuration, for example signoff/ring3_sky130.toml")
    parser.add_argument("--sizing", help="sizing file (default: the block's in designs/)")
    parser.add_argument("--csv", metavar="FILE", help="write the table here as well")
    parser.add_argument("--build", default=str(BUILD), help=f"folder of the own runs (default {BUILD})")
    args = parser.parse_args(argv)
    started = time.monotonic()

    # Remove an old table first, so a failed run leaves none behind
    if args.csv:
        Path(args.csv).unlink(missing_ok=True)
    try:
        block = read_block(args.config, args.sizing)
        context = Context(block, Path(args.build))
        rows = collect(context)
    except (PredictionError, KitError) as error:
        print(f"prediction: {error}", file=sys.stderr)
        return 2

    print_startup(block, context.own())
    print_table(block, rows, date.today().isoformat())
    if args.csv:
        write_csv(args.csv, rows)
        print(f"prediction: table written to {args.csv}")
    print(f"prediction: {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
