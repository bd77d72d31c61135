# Supply current split by branch group
import argparse
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rimos import caps, measure
from rimos.design import ROOT

SUPPLY = "vdd"
GROUND = "vss"
OUTPUT = r"out\w*"

# Groups of the device terminals on VDD, first match wins. Capacitors and bulk
# terminals go to "other" before the rules are read. "drain" means the
# diffusion terminal that is not on VDD, because Magic writes drain and source
# in either order; for a device that is not a fet it means any net but VDD.
RULES = (
    # group       device  looks at  net
    ("out_inv",    "any",  "any",    OUTPUT),
    ("stage",      "pfet", "drain",  r"xs\d+_\w+"),
    ("iface_load", "pfet", "drain",  r"xi\d+_\w+"),
    ("bias",       "any",  "drain",  r"vbp|vbc|vcn|xbias_\w+"),
    ("bias",       "any",  "gate",   r"vbp|vbc|vcn|xbias_\w+"),
)
GROUPS = ("stage", "iface_load", "out_inv", "bias", "other")

SUM_TOLERANCE = 1e-3
RUN_TIMEOUT = 600
PARAMETER = re.compile(r"[A-Za-z_]\w*=\S+")
NGSPICE_ERROR = re.compile(r"^\s*error\b|timestep too small|singular matrix|no such vector|simulation\(s\) aborted|"
                           r"unable to open|undefined parameter|too (few|many) parameters|failed!",
                           re.IGNORECASE | re.MULTILINE)
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")


class SplitError(RuntimeError):
    pass


@dataclass
class Element:
    name: str
    kind: str           # pfet, nfet, cap or device
    nets: list
    roles: tuple
    rest: list          # value or model and parameters, copied as they are

    def line(self):
        return " ".join([self.name, *self.nets, *self.rest])


@dataclass
class Meter:
    name: str
    element: str
    role: str
    group: str
    net: str            # the far end that placed it, or the output of a ground meter
    ground: bool = False

    def column(self, instance):
        return f"i(v.{instance}.{self.name})".lower()


# Net without the suffix of a resistor piece (NET__k)
def base_net(net):
    return re.sub(r"__\d+$", "", net.lower())


# Reading the netlist
def parse_element(words, subckts):
    name, letter = words[0], words[0][0].lower()
    positional = []
    for index, word in enumerate(words[1:], start=1):
        if "=" in word:
            parameters = words[index:]
            break
        positional.append(word)
    else:
        parameters = []
    bad = [word for word in parameters if not PARAMETER.fullmatch(word)]
    if bad:
        raise SplitError(f"{name}: cannot read parameter {bad[0]!r}")

    # Read capacitors and resistors
    if letter in "cr":
        if len(positional) != 3:
            raise SplitError(f"{name}: {len(positional)} fields before the parameters, expected two nets and a value")
        try:
            caps.spice_value(positional[2])
        except caps.CapsError as error:
            raise SplitError(f"{name}: {error}") from None
        kind = "cap" if letter == "c" else "device"
        return Element(name, kind, positional[:2], ("1", "2"), positional[2:] + parameters)

    if letter not in "xmd":
        raise SplitError(f"{name}: element type {letter.upper()} is not read by the split")
    if len(positional) < 3:
        raise SplitError(f"{name}: {len(positional)} fields before the parameters, expected nets and a model")
    nets, model = positional[:-1], positional[-1]
    if model.lower() in subckts:
        raise SplitError(f"{name} instantiates subcircuit {model}; a flat netlist is needed")

    # Name the device from its model
    lowered = model.lower()
    if "pfet" in lowered or "nfet" in lowered:
        if len(nets) != 4:
            raise SplitError(f"{name}: fet {model} has {len(nets)} nets, expected drain, gate, source and bulk")
        return Element(name, "pfet" if "pfet" in lowered else "nfet", nets, ("d", "g", "s", "b"), [model] + parameters)
    if letter == "d" or any(part in lowered for part in ("cap", "res", "diode")):
        kind = "cap" if "cap" in lowered and letter != "d" else "device"
        return Element(name, kind, nets, tuple(str(number) for number in range(1, len(nets) + 1)), [model] + parameters)
    raise SplitError(f"{name}: model {model} is not a fet, capacitor, resistor or diode")


def read_cell(path, cell):
    path = Path(path)
    if not path.is_file():
        raise SplitError(f"{path}: no such file")
    try:
        lines = caps.logical_lines(path.read_text(errors="replace"))
    except caps.CapsError as error:
        raise SplitError(f"{path}: {error}") from None
    subckts = {line.split()[1].lower() for line in lines if line.lower().startswith(".subckt") and len(line.split()) > 1}
    if cell.lower() not in subckts:
        raise SplitError(f"{path}: no subcircuit {cell}")

    # Parse the cell, keep the rest
    before, ports, elements, after = [], None, [], []
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if ports is None:
            if head == ".subckt" and words[1].lower() == cell.lower():
                ports = words[2:]
            else:
                before.append(line)
        elif after or head == ".ends":
            after.append(line)
        elif head.startswith("."):
            raise SplitError(f"{path}: {words[0]} inside {cell} is not read by the split")
        else:
            elements.append(parse_element(words, subckts))
    if not after:
        raise SplitError(f"{path}: subcircuit {cell} is not closed")
    return before, ports, elements, after


# Grouping
def is_capacitor(element):
    return element.kind in ("pfet", "nfet") and base_net(element.nets[0]) == base_net(element.nets[2]) == SUPPLY


def far_nets(element, look):
    if look == "drain" and element.kind in ("pfet", "nfet"):
        nets = [element.nets[0], element.nets[2]]
    elif look == "gate":
        nets = [element.nets[1]] if element.kind in ("pfet", "nfet") else []
    elif element.kind in ("pfet", "nfet"):
        nets = element.nets[:3]
    else:
        nets = element.nets
    return [base_net(net) for net in nets if base_net(net) != SUPPLY]


def device_group(element):
    for group, device, look, pattern in RULES:
        if device != "any" and element.kind != device:
            continue

        # Place a MOS capacitor, drain and source on VDD, by its gate alone
        if (look == "gate") != is_capacitor(element):
            continue
        for net in far_nets(element, look):
            if re.fullmatch(pattern, net):
                return group, net
    raise SplitError(f"{element.name} ({element.kind} on {' '.join(element.nets)}) is on VDD but matches no rule")


def meters_of(element):
    on_supply = [index for index, net in enumerate(element.nets) if base_net(net) == SUPPLY]
    meters = []
    for index in on_supply:
        role = element.roles[index]
        if element.kind == "cap" or role == "b":
            group, net = "other", ""
        else:
            group, net = device_group(element)
        meters.append(Meter(f"vmeter_{element.name}_{role}".lower(), element.name, role, group, net))
    return meters


# Pull-down of an output inverter
def ground_meter(element):
    if element.kind != "nfet":
        return None
    drain, source = base_net(element.nets[0]), base_net(element.nets[2])
    for output, ground, role in ((drain, source, "s"), (source, drain, "d")):
        if ground == GROUND and re.fullmatch(OUTPUT, output):
            return Meter(f"vsink_{element.name}_{role}".lower(), element.name, role, "out_inv", output, ground=True)
    return None


def moved_node(meter):
    return f"{'vss' if meter.ground else 'vdd'}_{meter.element}_{meter.role}".lower()


def rewrite(path, cell):
    """The netlist with every terminal on VDD behind its own meter, and the meters."""
    before, ports, elements, after = read_cell(path, cell)
    if SUPPLY not in (port.lower() for port in ports):
        raise SplitError(f"{path}: {cell} has no VDD port")
    nets = {net.lower() for element in elements for net in element.nets}
    pieces = sorted(net for net in nets if net != SUPPLY and base_net(net) == SUPPLY)
    if pieces:
        raise SplitError(f"{path}: VDD is split into resistor pieces ({', '.join(pieces)}); the split needs it as one net")

    body, meters = [], []
    for element in elements:
        found = meters_of(element)
        sink = ground_meter(element)
        found += [sink] if sink else []
        for meter in found:
            node = moved_node(meter)
            if node in nets:
                raise SplitError(f"{path}: net {node} is already in {cell}")
            index = element.roles.index(meter.role)
            element.nets[index] = node
            if meter.ground:
                body.append(f"{meter.name} {node} {GROUND.upper()} 0")
            else:
                body.append(f"{meter.name} {SUPPLY.upper()} {node} 0")
        body.append(element.line())
        meters += found
    if not any(not meter.ground for meter in meters):
        raise SplitError(f"{path}: nothing in {cell} is on VDD")
    text = "\n".join([*before, f".subckt {cell} {' '.join(ports)}", *body, *after]) + "\n"
    return text, meters


def meter_table(meters):
    lines = [f"{'meter':<24} {'element':<10} {'terminal':<8} {'group':<10} net"]
    lines += [f"{meter.name:<24} {meter.element:<10} {meter.role:<8} {meter.group:<10} {meter.net}" for meter in meters]
    return "\n".join(lines) + "\n"


# Deck from the tran bench
def bench_parts(bench, cell):
    path = Path(bench)
    if not path.is_file():
        raise SplitError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    instance, loads, writes = None, 0.0, [index for index, line in enumerate(lines) if line.lower().startswith("wrdata")]
    for line in lines:
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        if words[0][0].lower() == "x" and words[-1].lower() == cell.lower():
            instance = words[0].lower()
        elif words[0][0].lower() == "c" and any(re.fullmatch(OUTPUT, net.lower()) for net in words[1:3]):
            loads += caps.spice_value(words[3])
    if instance is None:
        raise SplitError(f"{path}: no instance of {cell}")
    if len(writes) != 1:
        raise SplitError(f"{path}: {len(writes)} wrdata lines, expected one")
    if tuple(lines[writes[0]].split()[2:]) != measure.COLUMNS[1:]:
        raise SplitError(f"{path}: wrdata does not write {' '.join(measure.COLUMNS[1:])}")
    if loads <= 0:
        raise SplitError(f"{path}: no load capacitor on an output")
    return lines, instance, loads, writes[0]


def tran_deck(bench, cell, header, netlist, meters):
    lines, instance, loads, write = bench_parts(bench, cell)
    columns = [*measure.COLUMNS[1:], *(meter.column(instance) for meter in meters)]
    lines[write] = f"wrdata split.txt {' '.join(columns)}"
    deck = [f"* {cell} supply current split", f".include {header}", f".include {netlist}", *lines[1:]]
    return "\n".join(deck) + "\n", instance, loads


# Operating point with the supply held at its level
def op_deck(bench, cell, header, netlist, meters):
    lines, instance, _, _ = bench_parts(bench, cell)
    control = next((index for index, line in enumerate(lines) if line.lower().startswith(".control")), None)
    if control is None:
        raise SplitError(f"{bench}: no .control section")
    held = []
    for line in lines[1:control]:
        words = line.split()
        if words and words[0].lower() == "vsupply":
            line = f"{words[0]} {words[1]} {words[2]} {{vdd}}"
        held.append(line)
    columns = [meter.column(instance) for meter in meters if meter.group == "stage"]
    deck = [f"* {cell} stage sources at the operating point", f".include {header}", f".include {netlist}", *held,
            ".control", "set num_threads=1", "op", *(f"print {column}" for column in columns), ".endc", ".end"]
    return "\n".join(deck) + "\n", instance


# Simulation
def run_ngspice(folder, deck, name):
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ)

    # Write signoff's start-up file when run outside it, since the kit's models need ngbehavior=hsa
    if not environment.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)

    started = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=RUN_TIMEOUT, env=environment)
    except FileNotFoundError:
        raise SplitError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise SplitError(f"ngspice ran past {RUN_TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    found = NGSPICE_ERROR.search(log)
    if result.returncode != 0:
        raise SplitError(f"ngspice exit {result.returncode}, see {folder / name}.log")
    if found:
        raise SplitError(f"ngspice: {found.group(0).strip()}, see {folder / name}.log")
    print(f"split: ngspice ran {name}.sp in {time.monotonic() - started:.1f} s", file=sys.stderr)
    return log


# Waveforms
def read_waves(path, columns):
    path = Path(path)
    if not path.is_file():
        raise SplitError(f"{path}: no such file")
    with path.open() as stream:
        header = stream.readline().split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise SplitError(f"{path}: no column {missing[0]} ({len(missing)} missing)")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SplitError(f"{path}: {error}") from None
    if data.shape[1] != len(header):
        raise SplitError(f"{path}: {data.shape[1]} columns, header names {len(header)}")
    if len(data) < 2 or not np.all(np.isfinite(data)):
        raise SplitError(f"{path}: {len(data)} rows, or a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise SplitError(f"{path}: time does not increase")
    print(f"split: read {path.name}, {len(data)} rows of {len(header)} columns", file=sys.stderr)
    return {name: data[:, header.index(name)] for name in columns}


def crowbar(time, pull_up, pull_down, start, stop):
    return measure.mean_between(time, np.minimum(np.abs(pull_up), np.abs(pull_down)), start, stop)


def check_sum(total, idd):
    if abs(total - idd) > SUM_TOLERANCE * abs(idd):
        raise SplitError(f"groups add up to {total:.6g} uA, the supply gives {idd:.6g} uA")


def split_figures(waves, meters, instance, loads, start):
    windowed = measure.window(waves, start)
    supply = measure.supply_level(windowed)
    try:
        frequency, first, last = measure.loop_frequency(windowed, supply)
    except measure.MeasureError as error:
        raise SplitError(str(error)) from None
    time = windowed["time"]

    # Mean of each meter over whole periods
    means = {meter.name: measure.mean_between(time, windowed[meter.column(instance)], first, last) * 1e6 for meter in meters}
    figures = {f"{group}_ua": sum(means[meter.name] for meter in meters if meter.group == group and not meter.ground)
               for group in GROUPS}

    # Output inverters
    shoot = 0.0
    for output in sorted({meter.net for meter in meters if meter.group == "out_inv"}):
        halves = [[windowed[meter.column(instance)] for meter in meters
                   if meter.group == "out_inv" and meter.net == output and meter.ground == ground] for ground in (False, True)]
        if not all(halves):
            raise SplitError(f"output {output} has no metered {'pull-down' if halves[0] else 'pull-up'}")
        shoot += crowbar(time, np.sum(halves[0], axis=0), np.sum(halves[1], axis=0), first, last) * 1e6
    figures["out_load_ua"] = loads * supply * frequency * 1e6
    figures["out_crowbar_ua"] = shoot
    figures["out_own_ua"] = figures["out_inv_ua"] - figures["out_load_ua"] - shoot

    figures["total_ua"] = sum(figures[f"{group}_ua"] for group in GROUPS)
    figures["idd_ua"] = -measure.mean_between(time, windowed["i(vsupply)"], first, last) * 1e6
    figures["freq_mhz"] = frequency / 1e6
    check_sum(figures["total_ua"], figures["idd_ua"])
    order = ("stage_ua", "iface_load_ua", "out_inv_ua", "out_load_ua", "out_crowbar_ua", "out_own_ua", "bias_ua",
             "other_ua", "total_ua", "idd_ua", "freq_mhz")
    return {name: figures[name] for name in order}


# Stage sources at the operating point
def op_figures(log, meters, instance):
    values = {}
    for line in log.splitlines():
        match = re.match(r"\s*(i\(\S+\))\s*=\s*(\S+)", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    stages = {}
    for meter in meters:
        if meter.group != "stage":
            continue
        if meter.column(instance) not in values:
            raise SplitError(f"ngspice printed no {meter.column(instance)}")
        stage = re.match(r"xs\d+", meter.net).group(0)
        stages[stage] = stages.get(stage, 0.0) + values[meter.column(instance)] * 1e6
    figures = {"stage_op_ua": sum(stages.values())}
    figures |= {f"stage_op_ua_{stage[2:]}": stages[stage] for stage in sorted(stages)}
    return figures


# Command line
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rimos.split", description="Split the supply current of the block by branch group.")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="extracted netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models and parameters (default $SIGNOFF_HEADER)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="work folder (default $SIGNOFF_DIR)")
    parser.add_argument("--cell", default="ring3_sky130")
    parser.add_argument("--bench", default=str(ROOT / "benches" / "tran.sp"), help="deck whose stimulus is run")
    parser.add_argument("--from-ns", type=float, default=100, help="start of the measuring window")
    parser.add_argument("--op", action="store_true", help="print the stage sources at the operating point instead")
    args = parser.parse_args(argv)
    for name in ("netlist", "header", "dir"):
        if not getattr(args, name):
            print(f"split: no {name} given and SIGNOFF_{name.upper()} is not set", file=sys.stderr)
            return 2

    try:
        folder = Path(args.dir)
        folder.mkdir(parents=True, exist_ok=True)
        text, meters = rewrite(args.netlist, args.cell)
        (folder / "split_cells.spice").write_text(text)
        (folder / "meters.txt").write_text(meter_table(meters))
        counts = ", ".join(f"{group} {sum(meter.group == group and not meter.ground for meter in meters)}" for group in GROUPS)
        print(f"split: {sum(not meter.ground for meter in meters)} meters on VDD ({counts}), "
              f"{sum(meter.ground for meter in meters)} on VSS", file=sys.stderr)
        header, netlist = Path(args.header).resolve(), (folder / "split_cells.spice").resolve()
        if not header.is_file():
            raise SplitError(f"{header}: no such file")

        if args.op:
            deck, instance = op_deck(args.bench, args.cell, header, netlist, meters)
            figures = op_figures(run_ngspice(folder, deck, "split_op"), meters, instance)
        else:
            deck, instance, loads = tran_deck(args.bench, args.cell, header, netlist, meters)
            (folder / "split.txt").unlink(missing_ok=True)
            run_ngspice(folder, deck, "split")
            waves = read_waves(folder / "split.txt", [*measure.COLUMNS, *(meter.column(instance) for meter in meters)])
            figures = split_figures(waves, meters, instance, loads, args.from_ns * 1e-9)
    except (SplitError, measure.MeasureError, caps.CapsError) as error:
        print(f"split: failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
