# Start-up checks of ring3_sky130
import argparse
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from .design import ROOT
from .kits import KitError, kit
from .netlist import NetlistError, read_subcircuits

LIMITS_FILE = ROOT / "signoff" / "ring3_sky130.limits.toml"
BENCHES = ROOT / "benches" / "own"
BUILD = ROOT / "build" / "own"
SUPPLY_SCALES = (0.9, 1.0, 1.1)
JOBS = 2
RUN_TIMEOUT = 1800

# Limits
CURRENT_TOLERANCE = 0.20
REFERENCE_FLOOR = 1e-6
SETTLE_LIMIT = 1e-6
SWING_LIMIT = 300e-9
LOW_LEVEL = 0.10
HIGH_LEVEL = 0.90
SWING_PERIODS = 3
STEADY_DRIFT = 0.01

# Stimulus
FAST_RAMP = 20e-9
SLOW_RAMP = 1e-3
FAST_STOP = 3e-6
SLOW_HOLD = 50e-6
OFF_TIME = 1e-6
STEP_EDGE = 1e-9
STEP_STOP = 2e-6
STEADY_WINDOW = 400e-9
DC_INCREMENT = 0.01

# Whole-block step runs
# Every corner runs at its lowest supply, where headroom is least, and tt also
# at nominal. The block runs long enough for the bias to settle at its limit
# and for the ring to reach full swing at its own limit after that.
BLOCK_POINTS = (("tt", 1.0), ("tt", 0.9), ("ss_cold", 0.9), ("ss_hot", 0.9), ("ff_cold", 0.9), ("ff_hot", 0.9))
BLOCK_STOP = SETTLE_LIMIT + SWING_LIMIT + 100e-9

# Netlist names
BIAS_PORTS = ("VDD", "VSS", "VCTRL", "vbp")
STAGE_PORTS = ("VDD", "in", "out")
BLOCK_PORTS = ("VDD", "VSS", "VCTRL", "OUT1", "OUT2", "OUT3")
ERROR_PATTERN = re.compile(r"^\s*error\b|timestep too small|singular matrix|no such vector|failed!",
                           re.IGNORECASE | re.MULTILINE)


class CheckError(RuntimeError):
    pass


# Corners
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    vctrl: float

    def supplies(self, scales=SUPPLY_SCALES):
        return tuple(round(self.vdd * scale, 2) for scale in scales)


def load_corners(path=LIMITS_FILE):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: not valid TOML ({error})") from error
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["temp"]),
                                  float(entry["vdd"]), float(entry["params"]["vctrl"])))
        except (KeyError, TypeError, ValueError) as error:
            raise CheckError(f"{path}: corner entry {entry.get('name', '?')} is incomplete") from error
    if not corners:
        raise CheckError(f"{path}: no [[corner]] entries")
    return corners


def pick_corners(corners, names):
    if not names:
        return corners
    known = {corner.name: corner for corner in corners}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise CheckError(f"unknown corner {', '.join(unknown)}")
    return [known[name] for name in names]


def pick_supplies(corners, wanted, scales=SUPPLY_SCALES):
    supplies = {round(vdd, 2) for vdd in wanted or ()}
    return [(corner, vdd) for corner in corners for vdd in corner.supplies(scales) if not supplies or vdd in supplies]


def job_count(text):
    try:
        jobs = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of runs") from None
    if jobs < 1:
        raise argparse.ArgumentTypeError(f"{jobs} runs at a time: give 1 or more")
    return jobs


def check_parser(prog, build):
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("netlist")
    parser.add_argument("--corner", action="append", help="corner name from the limits file (repeatable)")
    parser.add_argument("--vdd", action="append", type=float, help="supply in V (repeatable)")
    parser.add_argument("--jobs", type=job_count, default=JOBS,
                        help=f"ngspice runs at a time, one thread each (default {JOBS})")
    parser.add_argument("--build", default=str(build), help=f"run folder (default {build})")
    return parser


# Netlist
@dataclass
class Cell:
    ports: list
    elements: dict = field(default_factory=dict)

    def pin(self, element, port, cells):
        model, nets = self.elements[element]
        return nets[cells[model].ports.index(port)]


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such netlist")
    try:
        subcircuits = read_subcircuits(path)
    except NetlistError as error:
        raise CheckError(str(error)) from None
    return {name: Cell(cell.ports, {key: (element.model, element.nets) for key, element in cell.elements.items()})
            for name, cell in subcircuits.items()}


def require_cell(cells, name, ports):
    if name not in cells:
        raise CheckError(f"netlist has no subcircuit {name}")
    missing = [port for port in ports if port not in cells[name].ports]
    if missing:
        raise CheckError(f"{name} has no port {', '.join(missing)}")
    return cells[name]


def device_probe(cell, path, element, quantity):
    key = element.lower()
    if key not in cell.elements:
        raise CheckError(f"netlist cell has no device {element}")
    model = cell.elements[key][0].lower()
    return f"@m.{path}.{key}.m{model}[{quantity}]"


@dataclass
class Design:
    netlist: Path
    cells: dict
    bias: Cell
    stage: Cell
    block: Cell

    @classmethod
    def read(cls, netlist):
        netlist = Path(netlist).resolve()
        cells = read_netlist(netlist)
        design = cls(netlist, cells, require_cell(cells, "ring3_bias", BIAS_PORTS),
                     require_cell(cells, "ring3_stage", STAGE_PORTS),
                     require_cell(cells, "ring3_sky130", BLOCK_PORTS))
        if sorted(design.block.ports) != sorted(BLOCK_PORTS):
            raise CheckError(f"ring3_sky130 has ports {' '.join(design.block.ports)}, expected {' '.join(BLOCK_PORTS)}")
        for name, (model, nets) in design.block.elements.items():
            if model not in cells:
                raise CheckError(f"top cell instance {name} uses {model}, which the netlist does not define")
            if len(nets) != len(cells[model].ports):
                raise CheckError(f"top cell instance {name} has {len(nets)} pins for the {len(cells[model].ports)} ports of {model}")
        design.instances("ring3_bias", 1)
        design.instances("ring3_stage")
        if "n1" not in {net for _, nets in design.block.elements.values() for net in nets}:
            raise CheckError("top cell has no loop node n1")
        return design

    def instances(self, model, count=None):
        names = [name for name, (kind, _) in self.block.elements.items() if kind == model]
        if not names or (count is not None and len(names) != count):
            raise CheckError(f"top cell holds {len(names)} instances of {model}")
        return names

    @property
    def bias_name(self):
        return self.instances("ring3_bias", 1)[0]

    def harness(self):
        # Copy the top cell, bias on its own supply, stage inputs at VSS
        bias, loads = None, []
        for name, (model, nets) in self.block.elements.items():
            ports = self.cells[model].ports
            if model == "ring3_bias":
                nets = ["VDDB" if port == "VDD" else net for port, net in zip(ports, nets)]
                bias = f"{name} {' '.join(nets)} {model}"
                continue
            if model == "ring3_stage":
                nets = ["VSS" if port == "in" else net for port, net in zip(ports, nets)]
            loads.append(f"{name} {' '.join(nets)} {model}")
        return bias, loads

    def block_line(self):
        return f"X1 {' '.join(self.block.ports)} ring3_sky130"

    def vbp_net(self):
        return self.block.pin(self.bias_name, "vbp", self.cells)

    def reference_probe(self, path):
        return device_probe(self.bias, path, "XMPD", "id")

    def block_bias_path(self):
        return f"x1.{self.bias_name}"


# Decks
def render(template, **values):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(BENCHES),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    try:
        models = kit("sky130A").library_path()
    except KitError as error:
        raise CheckError(str(error)) from error
    return environment.get_template(template).render(models=models, **values)


def pwl(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


# Runs
@dataclass
class Run:
    name: str
    folder: Path
    deck: str
    output: str
    seconds: float = 0.0
    error: str = ""
    timeout: float = RUN_TIMEOUT

    @property
    def table(self):
        return self.folder / self.output


def simulate(run):
    run.folder.mkdir(parents=True, exist_ok=True)
    (run.folder / "deck.sp").write_text(run.deck)
    if run.table.exists():
        run.table.unlink()
    start = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run.folder, capture_output=True,
                                text=True, timeout=run.timeout)
    except FileNotFoundError:
        run.error = "ngspice not found"
        return run
    except subprocess.TimeoutExpired:
        run.error = f"ngspice ran past {run.timeout:g} s"
        return run
    finally:
        run.seconds = time.monotonic() - start
    log = result.stdout + result.stderr
    (run.folder / "ngspice.log").write_text(log)
    found = ERROR_PATTERN.search(log)
    if result.returncode != 0:
        run.error = f"ngspice exit {result.returncode}"
    elif found:
        run.error = f"ngspice: {found.group(0).strip()}"
    return run


def run_all(runs, jobs=JOBS, action=simulate):
    if not isinstance(jobs, int) or jobs < 1:
        raise CheckError(f"{jobs!r} runs at a time: give a whole number of 1 or more")
    print(f"running {len(runs)} ngspice runs, {jobs} at a time", flush=True)
    done = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(action, run) for run in runs]
        for future in as_completed(futures):
            run = future.result()
            note = f"  {run.error}" if run.error else ""
            print(f"  ran {run.name} in {run.seconds:.1f} s{note}", flush=True)
            done.append(run)
    return done


# Reading
def read_table(path, names, ascending=True):
    # Read the wrdata columns
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no simulator output")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(rows) < 3:
        raise CheckError(f"{path}: fewer than two data rows")
    header = [word.lower() for word in rows[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise CheckError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError as error:
        raise CheckError(f"{path}: unreadable number ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise CheckError(f"{path}: rows do not match the {len(header)} columns of the header")

    # Refuse values ngspice would not write
    if not np.all(np.isfinite(data)):
        raise CheckError(f"{path}: non-finite value")
    if ascending and np.any(np.diff(data[:, 0]) < 0):
        raise CheckError(f"{path}: first column runs backwards")
    table = {"scale": data[:, 0]}
    for name in names:
        table[name] = data[:, header.index(name.lower())]
    return table


# Decisions
def steady_value(time, values, stop, window=STEADY_WINDOW):
    if time[0] > stop - window or time[-1] < stop:
        raise CheckError("run does not cover its steady window")
    grid = np.linspace(stop - window, stop, 201)
    level = np.interp(grid, time, values)
    early, late = level[:100].mean(), level[101:].mean()
    if late == 0 or abs(late - early) > STEADY_DRIFT * abs(late):
        raise CheckError(f"not steady at the end of the run ({early:.4g} then {late:.4g})")
    return late


def current_ratio(value, reference):
    if reference <= 0:
        raise CheckError("reference current is not positive")
    return value / reference


def within(ratio, tolerance=CURRENT_TOLERANCE):
    return abs(ratio - 1) <= tolerance


def settle_time(time, values, target, start, tolerance=CURRENT_TOLERANCE):
    if target <= 0:
        raise CheckError("settling target is not positive")
    if time[-1] <= start:
        raise CheckError("run ends before the step")
    inside = np.abs(values / target - 1) <= tolerance
    if not inside[-1]:
        return None
    outside = np.nonzero((time >= start) & ~inside)[0]
    if len(outside) == 0:
        return 0.0

    # Interpolate the band edge after the last sample outside
    last = outside[-1]
    edge = target * (1 + tolerance if values[last] > target else 1 - tolerance)
    t0, t1, v0, v1 = time[last], time[last + 1], values[last], values[last + 1]
    return t0 + (edge - v0) / (v1 - v0) * (t1 - t0) - start


def rising_crossings(time, wave, level):
    below = wave < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def swing_start(time, wave, vdd, periods=SWING_PERIODS):
    crossings = rising_crossings(time, wave, vdd / 2)
    full = []
    for begin, end in zip(crossings[:-1], crossings[1:]):
        span = wave[(time >= begin) & (time <= end)]
        full.append(span.size > 0 and span.min() < LOW_LEVEL * vdd and span.max() > HIGH_LEVEL * vdd)

    # Find the unbroken run of full-swing periods that reaches the end
    first = len(full)
    while first > 0 and full[first - 1]:
        first -= 1
    if len(full) - first < periods:
        return None

    # Refuse a ring that stopped after its last crossing
    if time[-1] - crossings[-1] > 2 * np.median(np.diff(crossings[first:])):
        return None
    return crossings[first]


def latest(times):
    if any(value is None for value in times):
        return None
    return max(times)


# Benches
def run_name(kind, corner, vdd):
    return f"{kind}_{corner.name}_{vdd:.2f}"


def harness_probes(design):
    return {"vdd": "v(vdd)", "vbp": f"v({design.vbp_net()})", "bias": "i(vbias)",
            "ref": design.reference_probe(design.bias_name)}


def block_probes(design):
    probes = {"vdd": "v(vdd)", "n1": "v(x1.n1)", "ref": design.reference_probe(design.block_bias_path())}
    probes.update({name: f"v({name})" for name in ("out1", "out2", "out3")})
    return probes


def harness_tran(design, corner, vdd, kind, folder):
    # Pick the stimulus of this run
    edge = FAST_RAMP + OFF_TIME
    stimulus = {
        "fast": ([(0, 0), (FAST_RAMP, vdd)], [(0, corner.vctrl)], 1e-9, FAST_STOP),
        "slow": ([(0, 0), (SLOW_RAMP, vdd)], [(0, corner.vctrl)], 1e-6, SLOW_RAMP + SLOW_HOLD),
        "step": ([(0, 0), (FAST_RAMP, vdd)], [(0, 0), (edge, 0), (edge + STEP_EDGE, corner.vctrl)],
                 1e-9, edge + STEP_STOP),
    }
    supply, control, step, stop = stimulus[kind]

    # Fill in the deck
    bias, loads = design.harness()
    deck = render("bias_tran.sp.j2", netlist=design.netlist, process=corner.process, temp=corner.temp,
                  bias=bias, loads=loads, vdd_pwl=pwl(supply), vctrl_pwl=pwl(control),
                  step=f"{step:.3g}", stop=f"{stop:.6g}", probes=list(harness_probes(design).values()),
                  output="bias.txt")
    name = run_name(kind, corner, vdd)
    return Run(name, Path(folder) / name, deck, "bias.txt")


def harness_dc(design, corner, vdd, folder, probes, source="Vsupply", start=0.0, stop=None,
               increment=DC_INCREMENT, kind="dc"):
    bias, loads = design.harness()
    stop = vdd if stop is None else stop
    deck = render("bias_dc.sp.j2", netlist=design.netlist, process=corner.process, temp=corner.temp,
                  bias=bias, loads=loads, vdd=vdd, vctrl=corner.vctrl, source=source,
                  start=f"{start:.4g}", stop=f"{stop:.4g}", increment=f"{increment:.4g}",
                  probes=list(probes), output="sweep.txt")
    name = run_name(kind, corner, vdd)
    return Run(name, Path(folder) / name, deck, "sweep.txt")


def block_tran(design, corner, vdd, folder, control, stop, probes, kind="block", step=20e-12):
    deck = render("block_tran.sp.j2", netlist=design.netlist, process=corner.process, temp=corner.temp,
                  block=design.block_line(), vdd_pwl=pwl([(0, 0), (FAST_RAMP, vdd)]), vctrl_pwl=pwl(control),
                  step=f"{step:.3g}", stop=f"{stop:.6g}", probes=list(probes), output="block.txt")
    name = run_name(kind, corner, vdd)
    return Run(name, Path(folder) / name, deck, "block.txt")


def block_step(design, corner, vdd, folder):
    edge = FAST_RAMP + OFF_TIME
    control = [(0, 0), (edge, 0), (edge + STEP_EDGE, corner.vctrl)]
    return block_tran(design, corner, vdd, folder, control, edge + BLOCK_STOP, block_probes(design).values())


def read_trace(path, columns, scale="time"):
    table = read_table(path, list(columns.values()))
    trace = {key: table[name] for key, name in columns.items()}
    trace[scale] = table["scale"]
    return trace


# Judges
@dataclass
class Row:
    case: str
    corner: str
    vdd: float
    values: dict
    misses: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.misses


def end_value(trace, key, window):
    return steady_value(trace["time"], trace[key], trace["time"][-1], window)


def judge_ramp(corner, vdd, fast, slow, dc):
    # Take the end values of both ramps
    fast_ref = end_value(fast, "ref", STEADY_WINDOW)
    fast_bias = end_value(fast, "bias", STEADY_WINDOW)
    slow_ref = end_value(slow, "ref", SLOW_HOLD / 5)
    slow_bias = end_value(slow, "bias", SLOW_HOLD / 5)

    # Check that the DC sweep reached the supply
    if abs(dc["sweep"][-1] - vdd) > DC_INCREMENT / 2:
        raise CheckError(f"DC sweep ends at {dc['sweep'][-1]:.3f} V, not {vdd} V")

    # Compare the slow ramp with the fast one
    values = {"fast_ua": fast_ref * 1e6, "ref_ratio": current_ratio(slow_ref, fast_ref),
              "bias_ratio": current_ratio(slow_bias, fast_bias), "dc_ratio": current_ratio(dc["ref"][-1], slow_ref)}
    misses = []
    if fast_ref < REFERENCE_FLOOR:
        misses.append(f"fast-ramp reference {fast_ref * 1e6:.3f} uA is below {REFERENCE_FLOOR * 1e6:.1f} uA")
    if not within(values["ref_ratio"]):
        misses.append(f"slow-ramp reference at {values['ref_ratio']:.3f} of the fast ramp")
    if not within(values["bias_ratio"]):
        misses.append(f"slow-ramp bias supply current at {values['bias_ratio']:.3f} of the fast ramp")
    return Row("ramp", corner, vdd, values, misses)


def judge_step(corner, vdd, fast, step):
    edge = FAST_RAMP + OFF_TIME
    if step["time"][-1] < edge + SETTLE_LIMIT:
        raise CheckError("step run ends before the settling limit")

    # Read the off state and the settling after the step
    target = end_value(fast, "ref", STEADY_WINDOW)
    off = step["ref"][(step["time"] >= edge - STEADY_WINDOW) & (step["time"] <= edge)]
    if off.size == 0:
        raise CheckError("step run has no samples before the step")
    settle = settle_time(step["time"], step["ref"], target, edge)
    values = {"off_min_ua": off.min() * 1e6, "off_max_ua": off.max() * 1e6, "target_ua": target * 1e6,
              "settle_ns": None if settle is None else settle * 1e9}
    misses = []
    if settle is None:
        misses.append("reference ends outside 20% of the fast-ramp value")
    elif settle > SETTLE_LIMIT:
        misses.append(f"reference settles {settle * 1e9:.0f} ns after the step")
    return Row("step", corner, vdd, values, misses)


def judge_block(corner, vdd, fast, block):
    edge = FAST_RAMP + OFF_TIME
    if block["time"][-1] < edge + SETTLE_LIMIT + SWING_LIMIT:
        raise CheckError("block run ends before the swing limit")

    # Time the bias, then each output
    target = end_value(fast, "ref", STEADY_WINDOW)
    settle = settle_time(block["time"], block["ref"], target, edge)
    starts = {name: swing_start(block["time"], block[name], vdd) for name in ("out1", "out2", "out3")}
    values = {"settle_ns": None if settle is None else settle * 1e9, "swing_ns": None, "last": ""}
    misses = []
    if settle is None:
        misses.append("reference ends outside 20% of the fast-ramp value")
    elif settle > SETTLE_LIMIT:
        misses.append(f"reference settles {settle * 1e9:.0f} ns after the step")
    worst = latest(list(starts.values()))
    if worst is None:
        flat = [name.upper() for name, start in starts.items() if start is None]
        misses.append(f"{', '.join(flat)} never hold full swing to the end of the run")
    elif settle is not None:
        values["last"] = max(starts, key=starts.get).upper()
        values["swing_ns"] = (worst - edge - settle) * 1e9
        if worst - edge - settle > SWING_LIMIT:
            misses.append(f"full swing {values['swing_ns']:.0f} ns after the bias settles")
    return Row("block", corner, vdd, values, misses)


# Tables
def cell(value, form):
    if value is None:
        return "-"
    return format(value, form) if form else str(value)


def print_table(title, rows, columns):
    header = ["corner", "VDD V"] + [label for label, _, _ in columns] + ["result"]
    lines = [[row.corner, f"{row.vdd:.2f}"] + [cell(row.values.get(key), form) for _, key, form in columns]
             + ["pass" if row.passed else "MISS: " + "; ".join(row.misses)] for row in rows]
    widths = [max(len(line[index]) for line in [header] + lines) for index in range(len(header) - 1)]
    print(f"\n{title}")
    for line in [header] + lines:
        print("  " + "  ".join(text.rjust(width) for text, width in zip(line, widths)) + "  " + line[-1])


def print_runs(runs):
    print("\nruns")
    for run in sorted(runs, key=lambda run: run.name):
        status = run.error or "ok"
        print(f"  {run.name:28s} {run.seconds:7.1f} s  {status}  {run.folder}")


RAMP_COLUMNS = (("fast uA", "fast_ua", ".3f"), ("slow/fast", "ref_ratio", ".3f"),
                ("supply slow/fast", "bias_ratio", ".3f"), ("dc/slow", "dc_ratio", ".3f"))
STEP_COLUMNS = (("off min uA", "off_min_ua", ".3f"), ("off max uA", "off_max_ua", ".3f"),
                ("target uA", "target_ua", ".3f"), ("settle ns", "settle_ns", ".1f"))
BLOCK_COLUMNS = (("bias settle ns", "settle_ns", ".1f"), ("full swing ns", "swing_ns", ".1f"),
                 ("last output", "last", ""))


# Command line
def plan(design, points, cases, folder):
    runs = {}
    for corner, vdd in points:
        runs["fast", corner.name, vdd] = harness_tran(design, corner, vdd, "fast", folder)
        if "ramp" in cases:
            runs["slow", corner.name, vdd] = harness_tran(design, corner, vdd, "slow", folder)
            runs["dc", corner.name, vdd] = harness_dc(design, corner, vdd, folder, harness_probes(design).values())
        if "step" in cases:
            runs["step", corner.name, vdd] = harness_tran(design, corner, vdd, "step", folder)
        if "block" in cases and (corner.name, round(vdd / corner.vdd, 2)) in BLOCK_POINTS:
            runs["block", corner.name, vdd] = block_step(design, corner, vdd, folder)
    return runs


def evaluate(design, points, runs):
    columns = {"fast": harness_probes(design), "slow": harness_probes(design), "step": harness_probes(design),
               "dc": {"ref": harness_probes(design)["ref"], "bias": "i(vbias)"}, "block": block_probes(design)}
    judges = {"ramp": (("slow", "dc"), judge_ramp), "step": (("step",), judge_step),
              "block": (("block",), judge_block)}
    rows = []
    for case, (kinds, judge) in judges.items():
        for corner, vdd in points:
            keys = [("fast", corner.name, vdd)] + [(kind, corner.name, vdd) for kind in kinds]
            if keys[1] not in runs:
                continue
            try:
                failed = [runs[key] for key in keys if runs[key].error]
                if failed:
                    raise CheckError(f"{failed[0].name}: {failed[0].error}")
                traces = [read_trace(runs[key].table, columns[key[0]], "sweep" if key[0] == "dc" else "time")
                          for key in keys]
                rows.append(judge(corner.name, vdd, *traces))
            except CheckError as error:
                rows.append(Row(case, corner.name, vdd, {}, [f"void, {error}"]))
    return rows


def main(argv=None):
    parser = check_parser("python3 -m rimos.startcheck", BUILD / "startcheck")
    parser.add_argument("--case", action="append", choices=("ramp", "step", "block"))
    args = parser.parse_args(argv)

    # Read the design and the corners
    try:
        design = Design.read(args.netlist)
        corners = pick_corners(load_corners(), args.corner)
    except CheckError as error:
        print(f"startcheck: {error}", file=sys.stderr)
        return 2
    points = pick_supplies(corners, args.vdd)
    if not points:
        print("startcheck: no corner and supply left to run", file=sys.stderr)
        return 2
    cases = args.case or ["ramp", "step", "block"]

    # Run the block runs first, since they are the longest
    try:
        runs = plan(design, points, cases, Path(args.build))
    except CheckError as error:
        print(f"startcheck: {error}", file=sys.stderr)
        return 2
    order = sorted(runs.values(), key=lambda run: not run.name.startswith("block"))
    started = time.monotonic()
    run_all(order, args.jobs)
    print(f"all runs done in {time.monotonic() - started:.0f} s")

    # Judge and print
    rows = evaluate(design, points, runs)
    print_runs(runs.values())
    titles = {"ramp": ("slow ramp, reference current against a 20 ns ramp", RAMP_COLUMNS),
              "step": ("VCTRL step, bias alone", STEP_COLUMNS),
              "block": ("VCTRL step, whole block (full swing from the bias settling, negative where the ring "
                        "already ran)", BLOCK_COLUMNS)}
    for case, (title, columns) in titles.items():
        chosen = [row for row in rows if row.case == case]
        if chosen:
            print_table(title, chosen, columns)
    failed = sum(not row.passed for row in rows)
    print(f"\nstartcheck: {len(rows) - failed} passed, {failed} failed")
    return 1 if failed or not rows else 0


if __name__ == "__main__":
    sys.exit(main())
