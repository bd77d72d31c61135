# Interface pushing with an ideal stage current
import argparse
import csv
import re
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .design import ROOT, SizingError, load_sizing
from .kits import KitError, kit as find_kit
from .netlist import NetlistError, read_subcircuits
from .measure import MeasureError, crossings, loop_frequency, mean_between, pushing, supply_level, window
from .saturation import SimulationError, parse
from .startcheck import CheckError, Run, job_count, load_corners, read_table, simulate

SIZING = ROOT / "designs" / "ring3_sky130" / "sizing.json"
NETLIST = ROOT / "build" / "ring3_sky130" / "ring3_sky130.spice"
LIMITS_FILE = ROOT / "signoff" / "ring3_sky130.limits.toml"

# Limits, %/V
LIMIT = 0.5
RESOLUTION = 0.005

# The second method must land within a quarter of the simulated slope, plus
# twice the resolution for slopes near zero.
AGREEMENT = 0.25
AGREEMENT_FLOOR = 2 * RESOLUTION

# Cells, ports and devices
STAGE, IFACE, BIAS = "ring3_stage", "ring3_iface", "ring3_bias"
SOURCE, CASCODE = "MPS", "MPC"
LOOP_NODE = "n1"
LOOP_PROBE = "v(x1.n1)"
SUPPLY_SCALES = (0.9, 1.0, 1.1)
TYPICAL = "tt"

# Ring transient. The loop-node wiring is the largest of the caps bench in the sign-off
# run of 2026-12-25 after the interface change (n1, 6.2238 fF).
LOOP_CAP_FF = 6.22
OUTPUT_LOAD_FF = 10
STEP = 4e-12

# ngspice's default reltol of 1e-3 shifts the slopes by up to 0.015 %/V, and a
# smaller step does not show it, so every run tightens it.
RELTOL = 1e-4
START = 100e-9
STOP = 400e-9
PERIOD_DRIFT = 1e-6
JOBS = 3
RUN_TIMEOUT = 1800

# A bias left in its zero-current state still gives an operating point, so a
# stage current below this is taken as a dead bias.
MIN_CURRENT = 0.1e-6

# Second method, charge kicks on n1 and interfaces driven by the ring's waveforms
KICK_CHARGE = 0.1e-15
KICK_WIDTH = 5e-12
KICK_PHASES = 24
KICK_AFTER = 150e-9
KICK_SETTLE = 8
KICK_MEASURE = 8
DRIVE_PERIODS = 8
DRIVE_SKIP = 1

# A kick's delay must hold within this fraction of the largest delay over the timed crossings
KICK_SPREAD = 1e-3


class PushError(RuntimeError):
    pass


# Netlist
@dataclass
class Element:
    name: str
    model: str
    nets: list
    line: str

    def parameter(self, key):
        text = re.sub(r"'[^']*'|\{[^}]*\}", "x", self.line)
        found = re.search(rf"(?:^|\s){key}\s*=\s*(\S+)", text, re.IGNORECASE)
        if not found:
            raise PushError(f"netlist element {self.name} has no {key}=")
        try:
            return float(found.group(1))
        except ValueError:
            raise PushError(f"netlist element {self.name} has {key}={found.group(1)}, not a number") from None


@dataclass
class Cell:
    name: str
    ports: list
    elements: dict

    def element(self, name):
        key = name.lower()
        if key not in self.elements:
            raise PushError(f"netlist cell {self.name} has no element {name}")
        return self.elements[key]


def read_cells(path):
    try:
        subcircuits = read_subcircuits(path)
    except NetlistError as error:
        raise PushError(str(error)) from None
    return {name: Cell(name, cell.ports, {key: Element(element.name, element.model, element.nets, element.line)
                                          for key, element in cell.elements.items()})
            for name, cell in subcircuits.items()}


def sizing_device(sizing, cell, name):
    for device in sizing["cells"][cell].get("devices", []):
        if device["name"] == name:
            return device
    raise SizingError(f"sizing cell {cell} has no device {name}")


def check_cell(sizing, cells, name):
    if name not in sizing["cells"]:
        raise SizingError(f"sizing has no cell {name}")
    if name not in cells:
        raise PushError(f"netlist has no subcircuit {name}")
    cell, ports = cells[name], sizing["cells"][name]["ports"]
    if cell.ports != ports:
        raise PushError(f"{name} has ports {' '.join(cell.ports)} in the netlist and {' '.join(ports)} in the sizing")

    # Compare every device, to avoid simulating a netlist older than the sizing
    for device in sizing["cells"][name].get("devices", []):
        element = cell.element("X" + device["name"])
        nets = [device[pin] for pin in ("d", "g", "s", "b")]
        if element.nets != nets:
            raise PushError(f"{name}.{device['name']} joins {' '.join(element.nets)} in the netlist and "
                            f"{' '.join(nets)} in the sizing")
        for key, netlist_value, sizing_value in (("W", element.parameter("W"), device["w"]),
                                                 ("L", element.parameter("L"), device["l"]),
                                                 ("fingers", element.parameter("mult"), device["fingers"])):
            if abs(netlist_value - sizing_value) > 1e-9:
                raise PushError(f"{name}.{device['name']} {key} is {netlist_value:g} in the netlist and "
                                f"{sizing_value:g} in the sizing (run make netlist)")

    # Compare the instances of the top cell
    for entry in sizing["cells"][name].get("instances", []):
        element = cell.element(entry["name"])
        if element.model != entry["cell"] or element.nets != entry["pins"]:
            raise PushError(f"{name}.{entry['name']} is {' '.join(element.nets)} {element.model} in the netlist "
                            f"and {' '.join(entry['pins'])} {entry['cell']} in the sizing")
    return cell


@dataclass
class Design:
    netlist: Path
    kit: object
    stage: Cell
    iface: Cell
    bias: Cell
    top: Cell
    source_pair: tuple
    kept: list

    @classmethod
    def read(cls, sizing_path, netlist):
        sizing = load_sizing(sizing_path)
        kit = find_kit(sizing["kit"])
        netlist = Path(netlist).resolve()
        cells = read_cells(netlist)
        stage, iface, bias = (check_cell(sizing, cells, name) for name in (STAGE, IFACE, BIAS))
        top = check_cell(sizing, cells, sizing["block"])
        for port in ("VDD", "VSS", "VCTRL"):
            if port not in top.ports:
                raise PushError(f"{top.name} has no port {port}")

        # Replace the source pair from the source device's source to the cascode's drain
        source, cascode = (sizing_device(sizing, STAGE, name) for name in (SOURCE, CASCODE))
        kept = [stage.element("X" + device["name"]) for device in sizing["cells"][STAGE]["devices"]
                if device["name"] not in (SOURCE, CASCODE)]
        if not kept:
            raise SizingError(f"sizing cell {STAGE} has no device besides {SOURCE} and {CASCODE}")
        design = cls(netlist, kit, stage, iface, bias, top, (source["s"], cascode["d"]), kept)
        if LOOP_NODE not in design.loop_nodes():
            raise PushError(f"no stage of {top.name} drives {LOOP_NODE}")
        return design

    def instances(self, model):
        found = [element for element in self.top.elements.values() if element.model == model]
        if not found:
            raise PushError(f"{self.top.name} holds no {model}")
        return found

    def pins(self, model, port):
        cell = {STAGE: self.stage, IFACE: self.iface, BIAS: self.bias}[model]
        index = cell.ports.index(port)
        return [element.nets[index] for element in self.instances(model)]

    def loop_nodes(self):
        return self.pins(STAGE, "out")

    def ground(self):
        return self.pins(STAGE, "VSS")[0]

    def source_probe(self, path):
        element = self.stage.element("X" + SOURCE)
        return f"@m.{path}.{element.name.lower()}.m{element.model.lower()}[id]"


# Decks
def control(lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *lines, ".endc", ".end", ""]


def header(design, title, corner, reltol=None):
    lines = [f"* {title}", *design.kit.include_lines(corner.process), f".include {design.netlist}",
             f".temp {corner.temp:g}"]
    if reltol is not None:
        lines.append(f".option reltol={reltol:g}")
    return lines


def supplies(vdd, vctrl):
    return [f"Vsupply VDD 0 {vdd:g}", "Vground VSS 0 0", f"Vcontrol VCTRL 0 {vctrl:g}"]


def instance(name, cell, nets):
    return f"{name} {' '.join(nets.get(port, port) for port in cell.ports)} {cell.name}"


def copied(elements):
    return [f"{element.name} {' '.join(element.nets)} {element.model}" for element in elements]


def pwl(name, plus, minus, times, values):
    points = [f"{t:.6e} {v:.6e}" for t, v in zip(times, values)]
    return [f"{name} {plus} {minus} pwl("] + [f"+ {' '.join(points[index:index + 8])}"
                                              for index in range(0, len(points), 8)] + ["+ )"]


def current_deck(design, corner):
    # Hold the stage input low, so the clamp carries the whole source current
    lines = header(design, "ring3 stage current at the clamp level", corner)
    lines += supplies(corner.vdd, corner.vctrl)
    lines += [instance("xb", design.bias, {}), instance("xs", design.stage, {"in": "VSS", "out": "node"})]
    lines += [".control", "set num_threads=1", "op", "print v(node)", f"print {design.source_probe('xs')}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def kick_lines(design, kick):
    if kick is None:
        return []
    # Draw the charge from n1 as a short current pulse
    start, charge = kick
    level = charge / KICK_WIDTH
    edges = [(0, 0), (start, 0), (start + 1e-12, level), (start + KICK_WIDTH, level), (start + KICK_WIDTH + 1e-12, 0)]
    return [f"Ikick {LOOP_NODE} {design.ground()} pwl({' '.join(f'{t:.9e} {v:.6e}' for t, v in edges)})"]


def ring_lines(design, current, loop_cap_ff, interfaces, kick=None):
    top, bottom = design.source_pair
    stage = [f".subckt ifpush_stage {' '.join(design.stage.ports)}", f"Icharge {top} {bottom} {current:.6e}"]
    stage += [element.line for element in design.kept] + [".ends"]

    # Copy the top cell with the ideal stages
    ports = ("VDD", "VSS", "VCTRL")
    ring = ["", f".subckt ifpush_ring {' '.join(ports)}"]
    ring += [f"{element.name} {' '.join(element.nets)} ifpush_stage" for element in design.instances(STAGE)]
    ring += copied(design.instances(BIAS))
    ground = design.ground()
    ring += [f"Cwire_{node} {node} {ground} {loop_cap_ff:g}f" for node in design.loop_nodes()]
    if interfaces:
        ring += copied(design.instances(IFACE))
        ring += [f"Cload_{net} {net} {ground} {OUTPUT_LOAD_FF:g}f" for net in design.pins(IFACE, "out")]
    ring += kick_lines(design, kick)
    ring += [".ends", "", f"X1 {' '.join(ports)} ifpush_ring"]
    return stage + ring


def ring_probes(design):
    return ["v(vdd)"] + [f"v(x1.{node})" for node in design.loop_nodes()]


def ring_deck(design, corner, vdd, current, loop_cap_ff, interfaces=True, step=STEP, reltol=RELTOL,
              start=START, stop=STOP, kick=None):
    title = "ring3 ring with ideal stage currents" + ("" if interfaces else ", no interfaces")
    lines = header(design, title, corner, reltol) + [""]
    lines += ring_lines(design, current, loop_cap_ff, interfaces, kick)
    lines += supplies(vdd, corner.vctrl)

    # Hold one loop node low at the start, so the ring leaves its equilibrium at once
    lines += [f".ic v(x1.{LOOP_NODE})=0"]
    lines += control([f"tran {step:g} {stop:.9e} {start:.9e} {step:g}",
                      f"wrdata ring.txt {' '.join(ring_probes(design))}"])
    return "\n".join(lines)


def charge_deck(design, corner, vdd, drive_time, drives, reltol=RELTOL):
    lines = header(design, "ring3 interfaces with their loop nodes driven", corner, reltol)
    lines += supplies(vdd, corner.vctrl)
    lines += copied(design.instances(BIAS)) + copied(design.instances(IFACE))
    ground = design.ground()
    lines += [f"Cload_{net} {net} {ground} {OUTPUT_LOAD_FF:g}f" for net in design.pins(IFACE, "out")]
    for node, values in drives.items():
        lines += [f"Vsense_{node} drive_{node} {node} 0"] + pwl(f"Vdrive_{node}", f"drive_{node}", ground,
                                                                drive_time, values)
    step = float(np.median(np.diff(drive_time)))
    lines += control([f"tran {step:g} {drive_time[-1]:.9e} 0 {step:g}",
                      f"wrdata charge.txt v(drive_{LOOP_NODE}) i(vsense_{LOOP_NODE})"])
    return "\n".join(lines)


# Runs
def new_run(design, folder, name, deck, output):
    run = Run(name, Path(folder) / name, deck, output, timeout=RUN_TIMEOUT)
    run.folder.mkdir(parents=True, exist_ok=True)
    (run.folder / ".spiceinit").write_text("".join(f"{line}\n" for line in design.kit.spiceinit_lines()))
    return run


def run_all(runs, jobs):
    print(f"running {len(runs)} ngspice runs, {jobs} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(simulate, run) for run in runs]
        for future in as_completed(futures):
            run = future.result()
            note = f"  {run.error}" if run.error else ""
            print(f"  ran {run.name} in {run.seconds:.1f} s{note}", flush=True)
    failed = [run for run in runs if run.error]
    if failed:
        raise PushError("; ".join(f"{run.name}: {run.error}" for run in failed))


def read_current(path, probe):
    path = Path(path)
    if not path.is_file():
        raise PushError(f"{path}: no ngspice output")
    values = parse(path.read_text(errors="replace"), ["v(node)", probe])
    current = abs(values[probe])
    if current < MIN_CURRENT:
        raise PushError(f"{path}: stage current {current * 1e6:.3g} uA, so the bias has not started")
    return current


# Frequency
def read_ring(path, design=None):
    names = ring_probes(design) if design else ["v(vdd)", LOOP_PROBE]
    table = read_table(path, names)
    return {"time": table["scale"]} | {name: table[name] for name in names}


def ring_frequency(waves, start=START):
    waves = window(waves, start)
    supply = supply_level(waves)
    frequency, _, _ = loop_frequency(waves, supply)

    # Compare the two halves of the window, to avoid timing a ring still settling
    loop = waves[LOOP_PROBE]
    rises = crossings(waves["time"], loop, (loop.max() + loop.min()) / 2)
    half = (len(rises) - 1) // 2
    early = half / (rises[half] - rises[0])
    late = (len(rises) - 1 - half) / (rises[-1] - rises[half])
    if abs(late / early - 1) > PERIOD_DRIFT:
        raise MeasureError(f"frequency moves by {(late / early - 1) * 1e6:.2f} ppm across the window")
    return frequency, supply


def slopes(frequencies, supplies_v):
    for value in list(frequencies) + list(supplies_v):
        if value is None or not np.isfinite(value) or value <= 0:
            raise MeasureError(f"frequency or supply {value} is not a positive number")
    values, _ = pushing(frequencies, supplies_v)
    return values


def largest(rows):
    """Row name, half-range and slope of the largest magnitude, the first on a tie."""
    best = None
    for name, (low, high) in rows:
        for half, value in (("low", low), ("high", high)):
            if best is None or abs(value) > abs(best[2]):
                best = (name, half, value)
    if best is None:
        raise MeasureError("no slopes to judge")
    return best


def within_limit(value, limit=LIMIT):
    return abs(value) <= limit


def flat_ring(values):
    return max(abs(value) for value in values) <= RESOLUTION


def resolved(coarse, fine):
    return max(abs(a - b) for a, b in zip(coarse, fine)) <= RESOLUTION


# Second method
def drive_waves(waves, nodes, periods=DRIVE_PERIODS, step=STEP):
    """Loop-node waveforms from a rising mid-level crossing of n1, whole periods, on a uniform grid."""
    loop = waves[LOOP_PROBE]
    rises = crossings(waves["time"], loop, (loop.max() + loop.min()) / 2)
    if len(rises) < periods + 1:
        raise MeasureError(f"{len(rises) - 1} whole periods of {LOOP_NODE}, fewer than {periods} for the drive")
    grid = np.arange(rises[0], rises[periods], step)
    drives = {node: np.interp(grid, waves["time"], waves[f"v(x1.{node})"]) for node in nodes}
    return grid - grid[0], drives, rises[:periods + 1] - rises[0]


def kick_start(waves, after=KICK_AFTER):
    loop = waves[LOOP_PROBE]
    rises = crossings(waves["time"], loop, (loop.max() + loop.min()) / 2)
    rises = rises[rises > after]
    if len(rises) < 2:
        raise MeasureError(f"no whole period of {LOOP_NODE} after {after * 1e9:g} ns")
    return rises[0], rises[1] - rises[0]


def kick_shift(base, kicked, level, after, count=KICK_MEASURE):
    """Mean delay of the kicked run's rising crossings after a time, and their spread."""
    base_rises = crossings(base["time"], base[LOOP_PROBE], level)
    kicked_rises = crossings(kicked["time"], kicked[LOOP_PROBE], level)
    base_rises, kicked_rises = base_rises[base_rises > after][:count], kicked_rises[kicked_rises > after][:count]
    if len(base_rises) < count or len(kicked_rises) < count:
        raise MeasureError(f"fewer than {count} rising crossings after {after * 1e9:.4g} ns to time a kick")
    delays = kicked_rises - base_rises
    return float(np.mean(delays)), float(np.ptp(delays))


def bin_charges(time, current, starts, phases, period, skip=DRIVE_SKIP):
    """Charge in a bin of one phase step around each phase, averaged over the drive's periods."""
    width = period / len(phases)
    charges = np.zeros(len(phases))
    used = starts[skip:-1]
    if len(used) < 1:
        raise MeasureError("no whole drive period to take the charge from")
    for origin in used:
        for index, phase in enumerate(phases):
            centre = origin + phase * period + KICK_WIDTH / 2
            low, high = max(centre - width / 2, time[0]), min(centre + width / 2, time[-1])
            charges[index] += mean_between(time, current, low, high) * (high - low)
    return charges / len(used)


def predicted_slopes(sensitivity, charges, supplies_v, period, nodes=3):
    """Half-range slopes in %/V from delay per charge and each phase's charge at the three supplies."""
    low, nominal, high = (np.asarray(values) for values in charges)
    supply_low, supply_nominal, supply_high = supplies_v
    growth_low = nodes * float(np.dot(sensitivity, nominal - low))
    growth_high = nodes * float(np.dot(sensitivity, high - nominal))
    return (-growth_low / period / (supply_nominal - supply_low) * 100,
            -growth_high / period / (supply_high - supply_nominal) * 100)


def agrees(predicted, simulated):
    return abs(predicted - simulated) <= AGREEMENT * abs(simulated) + AGREEMENT_FLOOR


# Bench
@dataclass
class CornerResult:
    name: str
    current: float
    frequencies: tuple
    supplies: tuple
    slopes: tuple


def plan_rings(design, corner, current, loop_cap_ff, folder, kind="ring", **options):
    runs = []
    for vdd in corner.supplies(SUPPLY_SCALES):
        deck = ring_deck(design, corner, vdd, current, loop_cap_ff, **options)
        runs.append(new_run(design, folder, f"{kind}_{corner.name}_{vdd:.2f}", deck, "ring.txt"))
    return runs


def measure_rings(design, runs):
    waves = [read_ring(run.table, design) for run in runs]
    measured = [ring_frequency(wave) for wave in waves]
    frequencies = tuple(frequency for frequency, _ in measured)
    supplies_v = tuple(supply for _, supply in measured)
    return frequencies, supplies_v, slopes(frequencies, supplies_v), waves


def second_method(design, corner, current, loop_cap_ff, waves, folder, jobs):
    # Drive every interface with its loop node's waveform at tt and the nominal supply
    drive_time, drives, starts = drive_waves(waves, design.loop_nodes())
    charges = [new_run(design, folder, f"charge_{corner.name}_{vdd:.2f}",
                       charge_deck(design, corner, vdd, drive_time, drives), "charge.txt")
               for vdd in corner.supplies(SUPPLY_SCALES)]

    # Kick n1 at each phase of one period, with a run without the kick beside them
    origin, period = kick_start(waves)
    phases = np.arange(KICK_PHASES) / KICK_PHASES
    stop = origin + (KICK_SETTLE + KICK_MEASURE + 1) * period
    options = {"start": origin - period, "stop": stop}
    base = new_run(design, folder, "kick_none", ring_deck(design, corner, corner.vdd, current, loop_cap_ff, **options),
                   "ring.txt")
    kicks = [new_run(design, folder, f"kick_{index:02d}",
                     ring_deck(design, corner, corner.vdd, current, loop_cap_ff,
                               kick=(origin + phase * period, KICK_CHARGE), **options), "ring.txt")
             for index, phase in enumerate(phases)]
    run_all(charges + [base] + kicks, jobs)

    # Delay per charge at each phase
    base_waves = read_ring(base.table, design)
    loop = base_waves[LOOP_PROBE]
    level = (loop.max() + loop.min()) / 2
    # Time the crossings from half a period on, so a crossing that a kick moves never changes sides
    after = origin + (KICK_SETTLE + 0.5) * period
    sensitivity, spreads = [], []
    for run in kicks:
        delay, spread = kick_shift(base_waves, read_ring(run.table, design), level, after)
        sensitivity.append(delay / KICK_CHARGE)
        spreads.append(spread)
    worst = max(spreads)
    if worst > KICK_SPREAD * max(abs(value) for value in sensitivity) * KICK_CHARGE:
        raise MeasureError(f"a kick's delay still moves by {worst * 1e15:.1f} fs after {KICK_SETTLE} periods")

    # Interface charge by phase at the three supplies
    binned = []
    for run in charges:
        table = read_table(run.table, [f"v(drive_{LOOP_NODE})", f"i(vsense_{LOOP_NODE})"])
        binned.append(bin_charges(table["scale"], table[f"i(vsense_{LOOP_NODE})"], starts, phases, period))
    levels = np.interp(phases * period + KICK_WIDTH / 2, drive_time, drives[LOOP_NODE])
    return {"phases": phases, "levels": levels, "sensitivity": np.array(sensitivity), "charges": binned,
            "period": period, "nodes": len(design.loop_nodes())}


def bench(design, corners, loop_cap_ff, folder, jobs):
    typical = next((corner for corner in corners if corner.name == TYPICAL), None)
    if typical is None:
        raise PushError(f"the limits file has no {TYPICAL} corner")

    # Stage current of each corner at the nominal supply
    runs = {corner.name: new_run(design, folder, f"current_{corner.name}", current_deck(design, corner), "ngspice.log")
            for corner in corners}
    run_all(list(runs.values()), jobs)
    currents = {name: read_current(run.table, design.source_probe("xs")) for name, run in runs.items()}
    for corner in corners:
        print(f"  ideal stage current at {corner.name}, {corner.vdd:g} V: {currents[corner.name] * 1e6:.3f} uA")

    # Rings at every corner, the ring alone at tt and tt again finer
    rings = {corner.name: plan_rings(design, corner, currents[corner.name], loop_cap_ff, folder) for corner in corners}
    bare = plan_rings(design, typical, currents[TYPICAL], loop_cap_ff, folder, kind="bare", interfaces=False)
    fine = plan_rings(design, typical, currents[TYPICAL], loop_cap_ff, folder, kind="fine", step=STEP / 2,
                      reltol=RELTOL / 10)
    run_all(fine + [run for group in rings.values() for run in group] + bare, jobs)

    results, nominal_waves = [], None
    for corner in corners:
        frequencies, supplies_v, values, waves = measure_rings(design, rings[corner.name])
        results.append(CornerResult(corner.name, currents[corner.name], frequencies, supplies_v, values))
        if corner is typical:
            nominal_waves = waves[1]
    checks = {"bare": measure_rings(design, bare)[2], "fine": measure_rings(design, fine)[2]}

    # Keep a second method that cannot finish as a failed check, so the table is still printed
    try:
        checks["second"] = second_method(design, typical, currents[TYPICAL], loop_cap_ff, nominal_waves, folder, jobs)
    except (PushError, MeasureError, CheckError) as error:
        checks["second"] = error
    return results, checks


# Report
def print_table(results, loop_cap_ff):
    print(f"\ninterface pushing with an ideal stage current, {loop_cap_ff:g} fF of wiring on each loop node")
    heads = " ".join(f"{'f ' + format(vdd, '.2f') + ' MHz':>13s}" for vdd in results[0].supplies)
    print(f"  {'corner':8s} {'I uA':>7s} {heads} {'low %/V':>8s} {'high %/V':>8s}")
    for row in results:
        frequencies = " ".join(f"{value / 1e6:13.4f}" for value in row.frequencies)
        print(f"  {row.name:8s} {row.current * 1e6:7.3f} {frequencies} {row.slopes[0]:8.4f} {row.slopes[1]:8.4f}")


def print_second(second, typical):
    low, nominal, high = second["charges"]
    print(f"\nsecond method at {TYPICAL}: delay per charge drawn from {LOOP_NODE} ({KICK_CHARGE * 1e15:g} fC kicks) "
          f"against the interface's charge in each phase step")
    print(f"  {'phase':>5s} {'n1 V':>6s} {'ps/fC':>8s} {'dQ low aC':>10s} {'dQ high aC':>10s}")
    for phase, level, weight, first, second_half in zip(second["phases"], second["levels"], second["sensitivity"],
                                                        nominal - low, high - nominal):
        print(f"  {phase:5.3f} {level:6.3f} {weight * 1e-3:8.2f} {first * 1e18:10.3f} {second_half * 1e18:10.3f}")
    predicted = predicted_slopes(second["sensitivity"], second["charges"], typical.supplies, second["period"],
                                 second["nodes"])
    print(f"  {second['nodes']} x sum of delay x charge over {second['period'] * 1e9:.4f} ns: "
          f"{predicted[0]:.4f} and {predicted[1]:.4f} %/V, simulated {typical.slopes[0]:.4f} and "
          f"{typical.slopes[1]:.4f} %/V")
    return predicted


CSV_FIELDS = ("corner", "current_ua", "vdd_low", "vdd_nominal", "vdd_high", "f_low_mhz", "f_nominal_mhz",
              "f_high_mhz", "slope_low_pct_per_v", "slope_high_pct_per_v")


def write_csv(path, results):
    # Write beside the target and rename, so a reader never sees half a table
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with partial.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(CSV_FIELDS)
        for row in results:
            writer.writerow([row.name, f"{row.current * 1e6:.6g}", *(f"{value:.6g}" for value in row.supplies),
                             *(f"{value / 1e6:.9g}" for value in row.frequencies),
                             *(f"{value:.6g}" for value in row.slopes)])
    partial.replace(path)


def report(results, checks, loop_cap_ff):
    print_table(results, loop_cap_ff)
    failures = []

    # Ring alone, where nothing may follow VDD
    bare = checks["bare"]
    print(f"\nring without interfaces at {TYPICAL}: {bare[0]:.4f} and {bare[1]:.4f} %/V")
    if not flat_ring(bare):
        failures.append(f"the ring without interfaces moves by {bare[0]:.4f} and {bare[1]:.4f} %/V, so something "
                        f"in the ring besides the interfaces follows VDD")

    # Resolution at half the step and a tenth of the tolerance
    typical = next(row for row in results if row.name == TYPICAL)
    fine = checks["fine"]
    change = max(abs(a - b) for a, b in zip(fine, typical.slopes))
    print(f"{TYPICAL} at half the step and a tenth of reltol: {fine[0]:.4f} and {fine[1]:.4f} %/V, "
          f"{change:.4f} %/V from the table")
    if not resolved(typical.slopes, fine):
        failures.append(f"the {TYPICAL} slopes move by {change:.4f} %/V in a finer run, more than {RESOLUTION} %/V")

    # Second method
    if isinstance(checks["second"], Exception):
        print(f"\nsecond method at {TYPICAL}: not finished, {checks['second']}")
        failures.append(f"the second method at {TYPICAL} did not finish: {checks['second']}")
        return failures
    predicted = print_second(checks["second"], typical)
    for half, guess, value in zip(("low", "high"), predicted, typical.slopes):
        if not agrees(guess, value):
            failures.append(f"the second method gives {guess:.4f} %/V for the {half} half at {TYPICAL}, "
                            f"against {value:.4f} %/V simulated")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rimos.ifpush",
                                     description="Interface pushing of ring3_sky130 with an ideal stage current.")
    parser.add_argument("sizing", nargs="?", default=str(SIZING))
    parser.add_argument("netlist", nargs="?", default=str(NETLIST))
    parser.add_argument("--loop-cap", type=float, default=LOOP_CAP_FF, metavar="FF",
                        help=f"lumped wiring on each loop node, fF (default {LOOP_CAP_FF:g})")
    parser.add_argument("--jobs", type=job_count, default=JOBS,
                        help=f"ngspice runs at a time, one thread each (default {JOBS})")
    parser.add_argument("--keep", metavar="DIR", help="keep the run folders here")
    parser.add_argument("--csv", metavar="FILE", help="write the per-corner table here when the bench can be trusted")
    args = parser.parse_args(argv)
    started = time.monotonic()

    # Remove an old table first, so a failed run leaves none behind for the pushing budget
    if args.csv:
        Path(args.csv).unlink(missing_ok=True)

    try:
        design = Design.read(args.sizing, args.netlist)
        corners = load_corners(LIMITS_FILE)
        with tempfile.TemporaryDirectory(prefix="ifpush-") as scratch:
            folder = Path(args.keep) if args.keep else Path(scratch)
            results, checks = bench(design, corners, args.loop_cap, folder, args.jobs)
    except (PushError, SizingError, KitError, CheckError, MeasureError, SimulationError) as error:
        print(f"ifpush: {error}", file=sys.stderr)
        return 2

    failures = report(results, checks, args.loop_cap)
    name, half, value = largest([(row.name, row.slopes) for row in results])
    row = next(row for row in results if row.name == name)
    span = row.supplies[:2] if half == "low" else row.supplies[1:]
    print(f"\nlargest: {value:.4f} %/V at {name}, {span[0]:.2f} to {span[1]:.2f} V (limit {LIMIT:g} %/V)")
    print(f"ifpush: {time.monotonic() - started:.0f} s")
    if failures:
        for failure in failures:
            print(f"ifpush: cannot judge, {failure}", file=sys.stderr)
        return 2
    if args.csv:
        write_csv(args.csv, results)
        print(f"ifpush: table written to {args.csv}")
    if not within_limit(value):
        print(f"ifpush: FAIL, {abs(value):.4f} %/V is above {LIMIT:g} %/V")
        return 1
    print(f"ifpush: pass, every slope within {LIMIT:g} %/V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
