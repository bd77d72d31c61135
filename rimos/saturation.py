# Bias saturation table
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from .design import ROOT, SizingError, load_sizing
from .kits import KitError, kit

MARGIN_V = 0.050
POINTS = {
    "ss_cold": ("ss", -40, 1.62),
    "ff_hot": ("ff", 125, 1.98),
}
SCALES = (0.9, 1.0, 1.1)

# Devices checked: every bias device but the start-up switches and MOS
# capacitors, the stage source pair and the interface load. The start-up
# devices are switches that sit in triode or cut-off once the bias runs, and a
# capacitor (drain on its source) carries no current.
CHECKED = {
    "ring3_bias": None,
    "ring3_stage": ("MPS", "MPC"),
    "ring3_iface": ("MRP",),
}
SWITCHES = ("MSP", "MSN", "MSK", "MSC")
INSTANCE = {"ring3_bias": "xb", "ring3_stage": "xs", "ring3_iface": "xi"}
CURRENTS = (("reference", "ring3_bias", "MPD"), ("stage", "ring3_stage", "MPS"), ("vbc branch", "ring3_bias", "MPB"))


class SimulationError(RuntimeError):
    pass


def checked_devices(sizing):
    rows = []
    for cell, names in CHECKED.items():
        if cell not in sizing["cells"]:
            raise SizingError(f"sizing has no cell {cell}")
        devices = sizing["cells"][cell].get("devices", [])
        for device in devices:
            if names is None and (device["name"] in SWITCHES or device["d"] == device["s"]):
                continue
            if names is not None and device["name"] not in names:
                continue
            rows.append((cell, device))
        found = {device["name"] for _, device in rows}
        for name in names or ():
            if name not in found:
                raise SizingError(f"sizing cell {cell} has no device {name}")
    return rows


def probe(cell, device, quantity):
    model = f"sky130_fd_pr__{device['type']}"
    return f"@m.{INSTANCE[cell]}.x{device['name'].lower()}.m{model}[{quantity}]"


def instance(name, cell, ports, renames):
    return f"{name} " + " ".join(renames.get(port, port) for port in ports) + f" {cell}"


def deck(sizing, netlist, process, temp, vdd, probes, vctrl=0.75):
    cells = sizing["cells"]
    # Hold the stage input low, so that its clamp carries the whole source
    # current and the loop node sits at the clamp level.
    lines = [
        "* rimos saturation point",
        f".lib {kit('sky130A').library_path()} {process}",
        f".include {netlist}",
        f".temp {temp}",
        f"Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        f"Vc VCTRL 0 {vctrl:g}",
        instance("xb", "ring3_bias", cells["ring3_bias"]["ports"], {}),
        instance("xs", "ring3_stage", cells["ring3_stage"]["ports"], {"in": "VSS", "out": "node"}),
        instance("xi", "ring3_iface", cells["ring3_iface"]["ports"], {"in": "node", "out": "out"}),
        ".control",
        "set num_threads=1",
        "op",
        "print v(node)",
    ]
    lines += [f"print {name}" for name in probes]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(text, names):
    values = {}
    for name, number in re.findall(r"^(\S+) = (\S+)$", text, re.M):
        try:
            values[name] = float(number)
        except ValueError as error:
            raise SimulationError(f"cannot read '{name} = {number}'") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"ngspice printed no value for {', '.join(missing)}")
    return values


def simulate(sizing, netlist, process, temp, vdd, probes, folder, vctrl=0.75):
    path = Path(folder) / "deck.sp"
    path.write_text(deck(sizing, netlist, process, temp, vdd, probes, vctrl))
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=120)
    except FileNotFoundError as error:
        raise SimulationError("ngspice not found") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError("ngspice timed out") from error
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        raise SimulationError(f"ngspice failed at {process} {temp} C {vdd} V:\n{result.stderr[-2000:]}")
    return parse(result.stdout, ["v(node)"] + probes)


def slopes(currents, vdd):
    low, nominal, high = currents
    step = 0.1 * vdd
    return ((nominal - low) / step / nominal * 100, (high - nominal) / step / nominal * 100)


def current_probes(sizing):
    probes = []
    for _, cell, name in CURRENTS:
        device = next((d for d in sizing["cells"][cell]["devices"] if d["name"] == name), None)
        if device is None:
            raise SizingError(f"sizing cell {cell} has no device {name}")
        probes.append(probe(cell, device, "id"))
    return probes


def sweep_currents(sizing, netlist, process, temp, nominal, probes, folder, vctrl=0.75):
    """Magnitudes of the probed currents at each of SCALES times the nominal supply, a row a supply."""
    table = []
    for scale in SCALES:
        values = simulate(sizing, netlist, process, temp, round(nominal * scale, 3), probes, folder, vctrl)
        table.append([abs(values[name]) for name in probes])
    return table


def margins(values, devices):
    rows = []
    for cell, device in devices:
        vds = abs(values[probe(cell, device, "vds")])
        vdsat = abs(values[probe(cell, device, "vdsat")])
        rows.append((cell, device["name"], vds, vdsat, vds - vdsat))
    return rows


def run(sizing_path, netlist, folder):
    sizing = load_sizing(sizing_path)
    devices = checked_devices(sizing)
    probes = [probe(cell, device, q) for cell, device in devices for q in ("vds", "vdsat")]
    currents = current_probes(sizing)
    failures = []
    for point, (process, temp, vdd) in POINTS.items():
        print(f"saturation at {point} ({process}, {temp} C, VDD {vdd} V)", flush=True)
        values = simulate(sizing, netlist, process, temp, vdd, probes + currents, folder)
        print(f"  loop node at the clamp level: {values['v(node)']:.3f} V")
        print(f"  {'cell':12s} {'device':6s} {'|Vds| V':>8s} {'Vds,sat V':>9s} {'margin V':>9s}")
        for cell, name, vds, vdsat, margin in margins(values, devices):
            flag = "" if margin >= MARGIN_V else "  below 50 mV"
            print(f"  {cell:12s} {name:6s} {vds:8.3f} {vdsat:9.3f} {margin:9.3f}{flag}")
            if margin < MARGIN_V:
                failures.append(f"{point} {cell}.{name} margin {margin * 1000:.0f} mV")
        nominal = vdd / 1.1 if point == "ff_hot" else vdd / 0.9
        nominal = round(nominal, 3)
        table = sweep_currents(sizing, netlist, process, temp, nominal, currents, folder)
        print(f"  currents over VDD ({', '.join(f'{nominal * s:.2f}' for s in SCALES)} V), uA, and half-range slopes, %/V")
        for index, (label, _, _) in enumerate(CURRENTS):
            column = [row[index] for row in table]
            low, high = slopes(column, nominal)
            print(f"  {label:12s} " + " ".join(f"{value * 1e6:7.3f}" for value in column)
                  + f"   {low:6.2f} {high:6.2f}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rimos saturation")
    parser.add_argument("sizing", nargs="?", default=str(ROOT / "designs/ring3_sky130/sizing.json"))
    parser.add_argument("netlist", nargs="?", default=str(ROOT / "build/ring3_sky130/ring3_sky130.spice"))
    args = parser.parse_args(argv)
    if not Path(args.netlist).is_file():
        print(f"rimos saturation: netlist not found: {args.netlist}", file=sys.stderr)
        return 2
    netlist = os.path.abspath(args.netlist)
    with tempfile.TemporaryDirectory(prefix="saturation-") as folder:
        try:
            failures = run(args.sizing, netlist, folder)
        except (SizingError, SimulationError, KitError) as error:
            print(f"rimos saturation: {error}", file=sys.stderr)
            return 2
    if failures:
        print("saturation: FAIL, " + "; ".join(failures))
        return 1
    print("saturation: every checked device at least 50 mV above Vds,sat")
    return 0


if __name__ == "__main__":
    sys.exit(main())
