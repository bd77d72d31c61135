# Charge source and bias model
import argparse
import json
import math
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.interpolate import CubicSpline, RectBivariateSpline
from scipy.optimize import brentq

from . import devices
from .design import ROOT, SizingError, load_sizing
from .kits import KitError, kit as find_kit
from .saturation import SimulationError
from .startcheck import CheckError, read_table

SIZING = ROOT / "designs" / "ring3_sky130" / "sizing.json"
NETLIST = ROOT / "build" / "ring3_sky130" / "ring3_sky130.spice"
SCALES = (0.9, 1.0, 1.1)

# Corners of the specification and their sizing tables
CORNERS = (("tt", "tt", 27), ("ss_cold", "ss", -40), ("ss_hot", "ss", 125),
           ("ff_cold", "ff", -40), ("ff_hot", "ff", 125))

# Devices the model reads, with their kind and the nets it assumes for drain, gate and source
NEEDED = {
    "ring3_bias": {"MNV": ("nfet", "a", "VCTRL", "VSS"), "MNC": ("nfet", "vbp", "vcn", "a"),
                   "MPD": ("pfet", "vbp", "vbp", "VDD"), "MPN": ("pfet", "vcn", "vbp", "VDD"),
                   "MNN": ("nfet", "vcn", "vcn", "VSS"), "MPM": ("pfet", "vns", "vbp", "VDD"),
                   "MNS": ("nfet", "vns", "vns", "VSS"), "MNK": ("nfet", "vbc", "vns", "VSS"),
                   "MPB": ("pfet", "vbc", "vbc", "VDD")},
    "ring3_stage": {"MPS": ("pfet", "x", "vbp", "VDD"), "MPC": ("pfet", "out", "vbc", "x"),
                    "MD": ("nfet", "out", "in", "VSS"), "MCL": ("nfet", "out", "out", "VSS")},
    "ring3_iface": {"MRN": ("nfet", "m", "in", "VSS"), "MRC": ("nfet", "r", "vcn", "m"),
                    "MRP": ("pfet", "r", "vbp", "VDD")},
}

# The tables stop at |Vds| = 0.1 V. A point down to half a grid step below is
# still read, from the cubic of the first step, because the reference cascode
# MNC sits at 0.098 V at ff_hot and 1.62 V. Anything lower is refused.
VDS_ALLOWANCE = 0.05
VSB_RANGE = (0.0, 0.8)

# Drain geometry of one finger as xschem writes it for the schematic netlist
DRAIN_AREA_PER_WIDTH = 0.29
DRAIN_PERIMETER_EXTRA = 0.29

# Wiring of each loop node, the largest of the caps bench (as in rimos.ifpush)
LOOP_WIRING_FF = 6.22
CHARGE_POINTS = 161
SOLVE_TOLERANCE = 1e-12
BALANCE_TOLERANCE = 1e-6


class SourceError(ValueError):
    pass


# Sizing
@dataclass(frozen=True)
class Device:
    cell: str
    name: str
    kind: str
    w: float
    l: float
    fingers: int

    @property
    def label(self):
        return f"{self.cell}.{self.name}"


def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SourceError(f"{what} is {value!r}, not a positive number")
    return float(value)


def read_devices(sizing):
    """The devices of NEEDED from a loaded sizing, checked for kind, nets and sizes."""
    found = {}
    cells = sizing.get("cells")
    if not isinstance(cells, dict):
        raise SourceError("sizing has no cells")
    for cell, names in NEEDED.items():
        if cell not in cells:
            raise SourceError(f"sizing has no cell {cell}")
        entries = {entry.get("name"): entry for entry in cells[cell].get("devices", []) if isinstance(entry, dict)}
        for name, (expected, *nets) in names.items():
            label = f"{cell}.{name}"
            if name not in entries:
                raise SourceError(f"sizing has no device {label}, which the model needs")
            entry = entries[name]
            kind = str(entry.get("type", ""))[:4]
            if kind != expected:
                raise SourceError(f"{label} is of type {entry.get('type')!r}, expected a {expected}")
            drawn = [entry.get(pin) for pin in ("d", "g", "s")]
            if drawn != nets:
                raise SourceError(f"{label} joins {' '.join(map(str, drawn))} (d g s), "
                                  f"the model assumes {' '.join(nets)}")
            fingers = entry.get("fingers")
            if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
                raise SourceError(f"{label} fingers is {fingers!r}, not a whole number of 1 or more")
            found[name] = Device(cell, name, kind, positive(entry.get("w"), f"{label} w"),
                                 positive(entry.get("l"), f"{label} l"), fingers)
    return found


def load(path):
    try:
        sizing = load_sizing(path)
    except SizingError as error:
        raise SourceError(str(error)) from None
    except TypeError:
        # A size given as text fails the sizing check with a bare TypeError, so
        # the devices are read again to name it
        read_devices(json.loads(Path(path).read_text()))
        raise SourceError(f"{path}: a device size is not a number") from None
    for key, what in (("vdd", "supply"), ("vctrl", "control voltage")):
        positive(sizing.get(key), f"sizing {key} ({what})")
    return sizing, read_devices(sizing)


# Body and junction table
EXTRAS_FIELDS = ("kind", "w_um", "l_um", "corner", "temp_c", "quantity", "v_v", "value")
JUNCTION_QUANTITIES = ("edge_ff", "drawn_ff")

# Start the junction sweep above 0 V, where drain and source swap and the
# model gives an edge capacitance below its own trend
JUNCTION_START = 0.1


def extras_path(kit_name):
    return devices.SIZING / f"{kit_name}_body_junction.csv"


def drawn_geometry(w):
    return DRAIN_AREA_PER_WIDTH * w, 2 * (w + DRAIN_PERIMETER_EXTRA)


def extras_deck(kit, kind, w, lengths, corner, temperature):
    model = kit.device(kind)
    sign = 1 if kind == "nfet" else -1
    source = 0.0 if kind == "nfet" else kit.vdd
    gate = source + sign * kit.vdd / 2
    area, perimeter = drawn_geometry(w)
    lines = [f"* rimos body and junction sweep, {kit.name} {kind} W={w:g} um", *kit.include_lines(corner),
             f".temp {temperature:g}", f"Vsource s 0 {source:g}", f"Vgate g 0 {gate:g}", f"Vdrain d 0 {gate:g}"]

    # Body below an nfet's source, above a pfet's
    lines.append(f"Vsb {'s b' if kind == 'nfet' else 'b s'} 0")
    lines += [kit.instance(f"b{index}", kind, "d", "g", "s", "b", w, l) for index, l in enumerate(lengths)]

    # Junctions off, reverse voltage on the drain, as the tables draw them and as the netlist does
    lines.append(f"Vr {'j s' if kind == 'nfet' else 's j'} 0")
    lines.append(kit.instance("edge", kind, "j", "s", "s", "s", w, lengths[0]))
    lines.append(kit.instance("drawn", kind, "j", "s", "s", "s", w, lengths[0])
                 + f" ad={area:g} pd={perimeter:g} as={area:g} ps={perimeter:g}")
    body = [f"@m.xb{index}.m{model}[vth]" for index in range(len(lengths))]
    junction = [f"@m.x{name}.m{model}[capbd]" for name in ("edge", "drawn")]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += [f"save {name}" for name in body + junction]
    lines += [f"dc Vsb {VSB_RANGE[0]:g} {VSB_RANGE[1]:g} 0.1", "wrdata body.txt " + " ".join(body),
              f"dc Vr {JUNCTION_START:g} {kit.vdd:g} 0.1", "wrdata junction.txt " + " ".join(junction), ".endc", ".end"]
    return lines, body, junction


def sweep_extras(kit_name, folder):
    kit = find_kit(kit_name)
    rows = []
    for kind, w, lengths in devices.SIZING_TABLES.get(kit.name, ()):
        for corner, temperature in devices.SIZING_CORNERS:
            print(f"sweeping body and junction of {kit.name} {kind} W={w:g} um, {corner} {temperature:g} C", flush=True)
            lines, body, junction = extras_deck(kit, kind, w, lengths, corner, temperature)
            name = f"extras_{kind}_w{w:g}_{corner}_{temperature:g}c"
            run = devices.run_deck(kit, folder, name, lines, "junction.txt")
            try:
                shifts = read_table(run.folder / "body.txt", body)
                caps = read_table(run.folder / "junction.txt", junction)
            except CheckError as error:
                raise SimulationError(f"{name}: {error}") from None
            for index, l in enumerate(lengths):
                threshold = np.abs(shifts[body[index]])
                for vsb, value in zip(shifts["scale"], threshold - threshold[0]):
                    rows.append((kind, w, l, corner, temperature, "dvth_v", abs(vsb), value))
            for quantity, probe in zip(JUNCTION_QUANTITIES, junction):
                for vr, value in zip(caps["scale"], caps[probe]):
                    rows.append((kind, w, lengths[0], corner, temperature, quantity, abs(vr), value * 1e15))
    table = pd.DataFrame(rows, columns=list(EXTRAS_FIELDS))
    table["v_v"] = table["v_v"].round(3)
    return table


def read_extras(path):
    path = Path(path)
    if not path.is_file():
        raise SourceError(f"no body and junction table {path.name}: write it with python3 -m rimos.source --extras")
    if not path.read_text().startswith("#"):
        raise SourceError(f"{path}: first line is not a comment with the command that made the table")
    try:
        table = pd.read_csv(path, comment="#", dtype=str)
    except (pd.errors.ParserError, pd.errors.EmptyDataError) as error:
        raise SourceError(f"{path}: {error}") from None
    if tuple(table.columns) != EXTRAS_FIELDS:
        raise SourceError(f"{path}: columns are {','.join(table.columns)}, expected {','.join(EXTRAS_FIELDS)}")
    for column in ("w_um", "l_um", "temp_c", "v_v", "value"):
        numbers = pd.to_numeric(table[column], errors="coerce")
        bad = ~np.isfinite(numbers.to_numpy(dtype=float))
        if bad.any():
            row = int(np.flatnonzero(bad)[0])
            raise SourceError(f"{path}: data row {row + 1}: {column} is not a number ({table[column].iloc[row]!r})")
        table[column] = numbers.astype(float)
    return table


# Device curves
def hermite(t, step, y0, y1, d0, d1):
    """Cubic between two grid points from their values and slopes, t from 0 to 1."""
    h00, h10 = 2 * t**3 - 3 * t**2 + 1, t**3 - 2 * t**2 + t
    h01, h11 = -2 * t**3 + 3 * t**2, t**3 - t**2
    return h00 * y0 + h10 * step * d0 + h01 * y1 + h11 * step * d1


def bracket(axis, value):
    index = int(np.clip(np.searchsorted(axis, value) - 1, 0, len(axis) - 2))
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


@dataclass
class Curve:
    """One length of one table, read between grid points with the table's own slopes."""
    vgs: np.ndarray
    vds: np.ndarray
    grid: dict
    caps: dict

    @classmethod
    def of(cls, table, l, what):
        rows = table[np.isclose(table["l_um"], l)].sort_values(["vgs_v", "vds_v"])
        vgs, vds = np.unique(rows["vgs_v"]), np.unique(rows["vds_v"])
        grid = {column: rows[column].to_numpy().reshape(len(vgs), len(vds)) for column in devices.VALUES}
        for column in ("id_ua", "gm_us"):
            if np.any(grid[column] <= 0):
                raise SourceError(f"{what} {column} holds a value that is not positive")
        caps = {column: RectBivariateSpline(vgs, vds, grid[column], kx=3, ky=3)
                for column in ("cgg_total_ff", "cdd_total_ff")}
        return cls(vgs, vds, grid, caps)

    def row(self, index, j, u):
        """Current and gm of one Vgs row at a Vds between columns j and j + 1."""
        current, gm, gds = self.grid["id_ua"][index], self.grid["gm_us"][index], self.grid["gds_us"][index]
        step = self.vds[j + 1] - self.vds[j]
        value = hermite(u, step, current[j], current[j + 1], gds[j], gds[j + 1])
        slope = (1 - u) * gm[j] + u * gm[j + 1]
        return value, slope

    def current(self, vgs, vds):
        """Drain current in uA. Across Vgs the current is read on a log scale, because the grid is 0.1 V."""
        i, t = bracket(self.vgs, vgs)
        j, u = bracket(self.vds, vds)
        low, low_gm = self.row(i, j, u)
        high, high_gm = self.row(i + 1, j, u)
        if low <= 0 or high <= 0:
            raise SourceError(f"current read below zero at |Vgs| = {vgs:.3f} V, |Vds| = {vds:.3f} V")
        step = self.vgs[i + 1] - self.vgs[i]
        return math.exp(hermite(t, step, math.log(low), math.log(high), low_gm / low, high_gm / high))

    def value(self, column, vgs, vds):
        if column == "id_ua":
            return self.current(vgs, vds)
        return float(self.caps[column].ev(vgs, vds))


@dataclass
class Transistor:
    """A sizing device at one corner, read from the table of its kind nearest in width."""
    device: Device
    table_w: float
    curves: list
    body: CubicSpline = None
    junction: dict = field(default_factory=dict)

    @property
    def scale(self):
        return self.device.fingers * self.device.w / self.table_w

    def check(self, vgs, vds, vsb=0.0):
        low, high = self.curves[0][1].vgs[[0, -1]]
        if not low - 1e-9 <= vgs <= high + 1e-9:
            raise SourceError(f"{self.device.label}: |Vgs| = {vgs:.3f} V is outside its table ({low:g} to {high:g} V)")
        low, high = self.curves[0][1].vds[[0, -1]]
        if not low - VDS_ALLOWANCE - 1e-9 <= vds <= high + 1e-9:
            raise SourceError(f"{self.device.label}: |Vds| = {vds:.3f} V is outside its table "
                              f"({low:g} to {high:g} V, read down to {low - VDS_ALLOWANCE:g} V)")
        if not VSB_RANGE[0] - 1e-9 <= vsb <= VSB_RANGE[1] + 1e-9:
            raise SourceError(f"{self.device.label}: |Vsb| = {vsb:.3f} V is outside its body table "
                              f"({VSB_RANGE[0]:g} to {VSB_RANGE[1]:g} V)")

    def shift(self, vsb):
        if vsb == 0:
            return 0.0, 0.0
        if self.body is None:
            raise SourceError(f"{self.device.label}: no body table for a source {vsb:.3f} V off its body")
        vsb = min(max(vsb, VSB_RANGE[0]), VSB_RANGE[1])
        return float(self.body(vsb)), float(self.body(vsb, 1))

    def value(self, column, vgs, vds, vsb=0.0, strict=True):
        """A table column at a bias, width-scaled; a loose read holds the bias inside the table."""
        vgs -= self.shift(vsb)[0]
        if strict:
            self.check(vgs, vds, vsb)
        curve = self.curves[0][1]
        vgs = min(max(vgs, curve.vgs[0]), curve.vgs[-1])
        vds = min(max(vds, curve.vds[0] - VDS_ALLOWANCE), curve.vds[-1])
        if len(self.curves) == 1:
            result = self.curves[0][1].value(column, vgs, vds)
        else:
            (l0, near), (l1, far) = self.curves
            weight = (self.device.l - l0) / (l1 - l0)
            a, b = near.value(column, vgs, vds), far.value(column, vgs, vds)
            result = math.exp((1 - weight) * math.log(a) + weight * math.log(b)) if column == "id_ua" \
                else (1 - weight) * a + weight * b
        return result * self.scale

    def current(self, vgs, vds, vsb=0.0, strict=False):
        return self.value("id_ua", vgs, vds, vsb, strict) * 1e-6

    def small_signal(self, vgs, vds, vsb=0.0):
        """gm, gds and gmb in S, as slopes of the same current the operating point is solved with."""
        self.value("id_ua", vgs, vds, vsb)
        step = 1e-3
        gm = (self.current(vgs + step, vds, vsb) - self.current(vgs - step, vds, vsb)) / (2 * step)
        gds = (self.current(vgs, vds + step, vsb) - self.current(vgs, vds - step, vsb)) / (2 * step)
        return gm, gds, gm * self.shift(vsb)[1]

    def junction_ff(self, name, reverse):
        spline = self.junction.get(name)
        if spline is None:
            raise SourceError(f"{self.device.label}: no junction table")
        reverse = min(max(reverse, float(spline.x[0])), float(spline.x[-1]))
        return float(spline(reverse)) * self.device.fingers * self.device.w / self.table_w

    def drain_ff(self, vgs, vds, vsb, reverse):
        """Drain capacitance with the netlist's drawn junction at its own reverse voltage."""
        curve = self.curves[0][1]
        vds = min(max(vds, curve.vds[0]), curve.vds[-1])
        table = self.value("cdd_total_ff", vgs, vds, vsb, strict=False)

        # The tables draw the same junction, reversed by Vds since their body is on the source
        return table - self.junction_ff("drawn_ff", vds) + self.junction_ff("drawn_ff", reverse)

    def gate_ff(self, vgs, vds):
        curve = self.curves[0][1]
        return self.value("cgg_total_ff", vgs, min(max(vds, curve.vds[0]), curve.vds[-1]), strict=False)


def pick_table(kit_name, device):
    """The sizing table entry for a device: its own width if a table has it, else the nearest width."""
    entries = [(w, lengths) for kind, w, lengths in devices.SIZING_TABLES.get(kit_name, ()) if kind == device.kind]
    covering = [(w, lengths) for w, lengths in entries if min(lengths) - 1e-9 <= device.l <= max(lengths) + 1e-9]
    if not covering:
        spans = ", ".join(f"{min(lengths):g} to {max(lengths):g} um at W = {w:g} um" for w, lengths in entries)
        raise SourceError(f"{device.label}: L = {device.l:g} um is outside every {device.kind} table ({spans or 'none'})")
    return min(covering, key=lambda entry: (abs(math.log(entry[0] / device.w)), entry[0]))


class Corner:
    """Every needed device at one corner."""

    def __init__(self, kit_name, name, process, temperature, sizing_devices, extras):
        self.name, self.process, self.temperature = name, process, temperature
        self.transistors = {}
        tables = {}
        for device in sizing_devices.values():
            w, lengths = pick_table(kit_name, device)
            key = (device.kind, w)
            if key not in tables:
                try:
                    tables[key] = devices.sizing_table(kit_name, device.kind, w, process, temperature)
                except (devices.TableError, KitError) as error:
                    raise SourceError(f"{device.label}: {error}") from None
            table = tables[key]
            axis = sorted(set(table["l_um"]))
            exact = [l for l in axis if abs(l - device.l) < 1e-9]
            if exact:
                chosen = exact
            else:
                below = max(l for l in axis if l < device.l)
                chosen = [below, min(l for l in axis if l > device.l)]
            what = f"{device.kind} W={w:g} {process} {temperature:g} C"
            curves = [(l, Curve.of(table, l, what)) for l in chosen]
            self.transistors[device.name] = Transistor(device, w, curves,
                                                       *self.extras_for(extras, device, w, chosen, process, temperature))

    @staticmethod
    def extras_for(extras, device, w, lengths, process, temperature):
        if extras is None:
            return None, {}
        rows = extras[(extras["kind"] == device.kind) & np.isclose(extras["w_um"], w)
                      & (extras["corner"] == process) & np.isclose(extras["temp_c"], temperature)]
        body = None
        shifts = []
        for l in lengths:
            part = rows[(rows["quantity"] == "dvth_v") & np.isclose(rows["l_um"], l)].sort_values("v_v")
            if len(part) >= 4:
                shifts.append(part)
        if len(shifts) == len(lengths):
            values = np.mean([part["value"].to_numpy() for part in shifts], axis=0)
            body = CubicSpline(shifts[0]["v_v"].to_numpy(), values)
        junction = {}
        for quantity in JUNCTION_QUANTITIES:
            part = rows[rows["quantity"] == quantity].sort_values("v_v")
            if len(part) >= 4:
                junction[quantity] = CubicSpline(part["v_v"].to_numpy(), part["value"].to_numpy())
        return body, junction

    def __getitem__(self, name):
        return self.transistors[name]


# Operating points
def solve(function, low, high):
    """Root of a monotonic function between two voltages, or the end nearer to one when it has none there."""
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        return low if abs(f_low) < abs(f_high) else high
    return brentq(function, low, high, xtol=SOLVE_TOLERANCE, rtol=4 * np.finfo(float).eps, maxiter=200)


@dataclass
class Point:
    vdd: float
    vbp: float
    vcn: float
    a: float
    vns: float
    vbc: float
    x: float
    clamp: float
    reference: float
    vcn_branch: float
    vns_branch: float
    vbc_branch: float
    stage: float


def reference_branch(corner, vdd, vctrl):
    mpd, mnc, mnv, mpn, mnn = (corner[name] for name in ("MPD", "MNC", "MNV", "MPN", "MNN"))
    low = devices.VDS_START - VDS_ALLOWANCE

    def vcn_of(vbp):
        return solve(lambda vcn: math.log(mpn.current(vdd - vbp, vdd - vcn)) - math.log(mnn.current(vcn, vcn)),
                     0.3, vdd - low)

    def a_of(vbp, vcn):
        return solve(lambda a: math.log(mnv.current(vctrl, a)) - math.log(mnc.current(vcn - a, vbp - a, a)),
                     low, max(low, min(vbp, vcn - 0.3) - low))

    def balance(vbp):
        vcn = vcn_of(vbp)
        a = a_of(vbp, vcn)
        return math.log(mpd.current(vdd - vbp, vdd - vbp)) - math.log(mnv.current(vctrl, a))

    vbp = solve(balance, 2 * low, vdd - 0.3)
    vcn = vcn_of(vbp)
    return vbp, vcn, a_of(vbp, vcn)


def vbc_branch(corner, vdd, vbp):
    mpm, mns, mnk, mpb = (corner[name] for name in ("MPM", "MNS", "MNK", "MPB"))
    low = devices.VDS_START - VDS_ALLOWANCE
    vns = solve(lambda v: math.log(mpm.current(vdd - vbp, vdd - v)) - math.log(mns.current(v, v)), 0.3, vdd - low)
    vbc = solve(lambda v: math.log(mnk.current(vns, v)) - math.log(mpb.current(vdd - v, vdd - v)), low, vdd - 0.3)
    return vns, vbc


def stage_branch(corner, vdd, vbp, vbc):
    mps, mpc, mcl = (corner[name] for name in ("MPS", "MPC", "MCL"))
    low = devices.VDS_START - VDS_ALLOWANCE

    def clamp_of(x):
        return solve(lambda v: math.log(mpc.current(x - vbc, x - v, vdd - x)) - math.log(mcl.current(v, v)),
                     0.3, x - low)

    def balance(x):
        return math.log(mps.current(vdd - vbp, vdd - x)) - math.log(mpc.current(x - vbc, x - clamp_of(x), vdd - x))

    x = solve(balance, vbc + 0.3, vdd - low)
    return x, clamp_of(x)


def operating_point(corner, vdd, vctrl):
    vbp, vcn, a = reference_branch(corner, vdd, vctrl)
    vns, vbc = vbc_branch(corner, vdd, vbp)
    x, clamp = stage_branch(corner, vdd, vbp, vbc)

    # Read every current strictly, so that a bias outside a table is refused
    t = corner.transistors
    reference = t["MPD"].current(vdd - vbp, vdd - vbp, strict=True)
    t["MNC"].check(vcn - a - t["MNC"].shift(a)[0], vbp - a, a)
    t["MNV"].check(vctrl, a)
    vcn_branch = t["MPN"].current(vdd - vbp, vdd - vcn, strict=True)
    t["MNN"].check(vcn, vcn)
    vns_branch = t["MPM"].current(vdd - vbp, vdd - vns, strict=True)
    t["MNS"].check(vns, vns)
    vbc_current = t["MNK"].current(vns, vbc, strict=True)
    t["MPB"].check(vdd - vbc, vdd - vbc)
    stage = t["MPS"].current(vdd - vbp, vdd - x, strict=True)
    t["MPC"].check(x - vbc - t["MPC"].shift(vdd - x)[0], x - clamp, vdd - x)
    t["MCL"].check(clamp, clamp)

    # Refuse a search that ended on a bracket instead of a root
    pairs = ((reference, t["MNV"].current(vctrl, a), "MPD and MNV"),
             (reference, t["MNC"].current(vcn - a, vbp - a, a), "MPD and MNC"),
             (vcn_branch, t["MNN"].current(vcn, vcn), "MPN and MNN"),
             (vns_branch, t["MNS"].current(vns, vns), "MPM and MNS"),
             (vbc_current, t["MPB"].current(vdd - vbc, vdd - vbc), "MNK and MPB"),
             (stage, t["MPC"].current(x - vbc, x - clamp, vdd - x), "MPS and MPC"),
             (stage, t["MCL"].current(clamp, clamp), "MPS and MCL"))
    for first, second, names in pairs:
        if abs(first / second - 1) > BALANCE_TOLERANCE:
            raise SourceError(f"no operating point at {corner.name}, {vdd:g} V: {names} carry "
                              f"{first * 1e6:.4g} and {second * 1e6:.4g} uA")
    return Point(vdd, vbp, vcn, a, vns, vbc, x, clamp, reference, vcn_branch, vns_branch, vbc_current, stage)


# Slopes
def half_slopes(values, vdd):
    low, nominal, high = values
    step = 0.1 * vdd
    return ((nominal - low) / step / nominal * 100, (high - nominal) / step / nominal * 100)


BRANCHES = (("reference", "reference"), ("vcn", "vcn_branch"), ("vbc", "vbc_branch"), ("stage", "stage"))


@dataclass
class CornerResult:
    name: str
    points: tuple
    resistances: dict
    charge: dict

    @property
    def nominal(self):
        return self.points[1]

    def slopes(self, branch):
        attribute = dict(BRANCHES)[branch]
        return half_slopes([getattr(point, attribute) for point in self.points], self.nominal.vdd)

    def copy(self):
        return tuple(stage - reference for stage, reference in zip(self.slopes("stage"), self.slopes("reference")))


# Output resistance
def cascode(gm, gmb, ro_top, ro_bottom):
    return ro_top + ro_bottom + (gm + gmb) * ro_top * ro_bottom


def resistances(corner, point):
    """Output resistance of each branch, and the current it carries, at one operating point."""
    t, p = corner.transistors, point
    _, gds_s, _ = t["MPS"].small_signal(p.vdd - p.vbp, p.vdd - p.x)
    gm_c, gds_c, gmb_c = t["MPC"].small_signal(p.x - p.vbc, p.x - p.clamp, p.vdd - p.x)
    _, gds_v, _ = t["MNV"].small_signal(corner.vctrl, p.a)
    gm_n, gds_n, gmb_n = t["MNC"].small_signal(p.vcn - p.a, p.vbp - p.a, p.a)
    _, gds_pn, _ = t["MPN"].small_signal(p.vdd - p.vbp, p.vdd - p.vcn)
    _, gds_k, _ = t["MNK"].small_signal(p.vns, p.vbc)
    _, gds_m, _ = t["MPM"].small_signal(p.vdd - p.vbp, p.vdd - p.vns)
    return {
        "source": (1 / gds_s, p.stage),
        "pair": (cascode(gm_c, gmb_c, 1 / gds_c, 1 / gds_s), p.stage),
        "pair gain": ((gm_c + gmb_c) / gds_c, None),
        "reference": (cascode(gm_n, gmb_n, 1 / gds_n, 1 / gds_v), p.reference),
        "vcn": (1 / gds_pn, p.vcn_branch),
        "vbc": (1 / gds_k, p.vbc_branch),
        "vns": (1 / gds_m, p.vns_branch),
    }


# Charge on the loop node
def integrate(function, top):
    voltages = np.linspace(0.0, top, CHARGE_POINTS)
    return float(np.trapezoid([function(v) for v in voltages], voltages))


def pair_charge(corner, point, top):
    """Charge that MPC's drain takes from 0 V to top, fC, with its n-well at VDD."""
    mpc = corner["MPC"]
    p = point
    return integrate(lambda v: mpc.drain_ff(p.x - p.vbc, p.x - v, p.vdd - p.x, p.vdd - v), top)


def interface_drain(corner, point):
    """MRN's drain, held by MRC from vcn at the load current of MRP, with r at the output inverter's trip."""
    mrc, mrp = corner["MRC"], corner["MRP"]
    p = point
    load = mrp.current(p.vdd - p.vbp, p.vdd / 2)
    return solve(lambda m: math.log(mrc.current(p.vcn - m, p.vdd / 2 - m, m)) - math.log(load), 0.0, p.vcn - 0.3)


def interface_charge(corner, point, top):
    mrn = corner["MRN"]
    drain = interface_drain(corner, point)
    return integrate(lambda v: mrn.gate_ff(v, drain), top)


def node_charge(corner, point, top):
    """Every charge on a loop node from 0 V to top, fC, the pair's included."""
    md, mcl, mrn = corner["MD"], corner["MCL"], corner["MRN"]

    # Take the next node as falling while this one rises, and the stage's own MD as off
    def total(v):
        return (md.drain_ff(0.0, v, 0.0, v) + mcl.gate_ff(v, v) + mcl.drain_ff(v, v, 0.0, v)
                + md.gate_ff(v, top - v) + mrn.gate_ff(v, interface_drain(corner, point)) + LOOP_WIRING_FF)

    return integrate(total, top) + pair_charge(corner, point, top)


def charges(corner, points):
    """Pair and interface charge at each supply, to the nominal clamp level, and the node's total."""
    top = points[1].clamp
    return {
        "pair": tuple(pair_charge(corner, point, top) for point in points),
        "interface": tuple(interface_charge(corner, point, top) for point in points),
        "node": node_charge(corner, points[1], top),
    }


def charge_slopes(result, name):
    """Pushing from a charge that follows VDD, %/V: a larger charge makes the ring slower."""
    values = result.charge[name]
    node = result.charge["node"]
    step = 0.1 * result.nominal.vdd
    return (-(values[1] - values[0]) / step / node * 100, -(values[2] - values[1]) / step / node * 100)


# Whole model
def run_corner(kit_name, sizing, sizing_devices, extras, corner_name, process, temperature):
    corner = Corner(kit_name, corner_name, process, temperature, sizing_devices, extras)
    corner.vctrl = float(sizing["vctrl"])
    vdd = float(sizing["vdd"])
    points = tuple(operating_point(corner, round(vdd * scale, 4), corner.vctrl) for scale in SCALES)
    return CornerResult(corner_name, points, resistances(corner, points[1]), charges(corner, points))


def model(sizing_path, corners=CORNERS, extras_file=None):
    sizing, sizing_devices = load(sizing_path)
    kit_name = sizing["kit"]
    extras = read_extras(extras_file or extras_path(kit_name))
    results = []
    for name, process, temperature in corners:
        results.append(run_corner(kit_name, sizing, sizing_devices, extras, name, process, temperature))
    return results


# Report
def cells(values, width=8, digits=3):
    return "".join(f" {'missing':>{width}s}" if value is None else f" {value:{width}.{digits}f}" for value in values)


def print_model(results, vdd):
    supplies = [round(vdd * scale, 2) for scale in SCALES]
    print(f"\noperating points at {vdd:g} V, V (loop node held at the clamp level)")
    print(f"  {'corner':8s}" + "".join(f" {name:>7s}" for name in ("vbp", "vcn", "a", "vns", "vbc", "x", "clamp")))
    for result in results:
        p = result.nominal
        print(f"  {result.name:8s}" + cells((p.vbp, p.vcn, p.a, p.vns, p.vbc, p.x, p.clamp), 7))

    print(f"\nbranch currents at {vdd:g} V, uA, and half-range slopes, %/V "
          f"(low {supplies[0]:.2f} to {supplies[1]:.2f} V, high {supplies[1]:.2f} to {supplies[2]:.2f} V)")
    names = ("reference MPD", "vcn MPN", "vbc MNK", "stage MPS")
    print(f"  {'':8s}" + "".join(f" {name:>24s}" for name in names) + f" {'stage copy':>16s}")
    print(f"  {'corner':8s}" + " {:>7s} {:>7s} {:>8s}".format("uA", "low", "high") * 4 + " {:>7s} {:>8s}".format("low", "high"))
    for result in results:
        values = []
        for branch, attribute in BRANCHES:
            values += [getattr(result.nominal, attribute) * 1e6, *result.slopes(branch)]
        print(f"  {result.name:8s}" + "".join(cells(values[index:index + 3], 7) for index in range(0, 12, 3))
              + cells(result.copy(), 7))

    print(f"\noutput resistance at {vdd:g} V, MOhm, and the slope it alone gives, 100/(I R) in %/V")
    names = ("MPS alone", "MPS under MPC", "MNC over MNV", "vcn MPN", "vbc MNK", "vns MPM")
    keys = ("source", "pair", "reference", "vcn", "vbc", "vns")
    print(f"  {'corner':8s}" + "".join(f" {name:>15s}" for name in names) + f" {'MPC gm ro':>10s}")
    for result in results:
        text = ""
        for key in keys:
            resistance, current = result.resistances[key]
            text += f" {resistance / 1e6:7.2f} {100 / (current * resistance):7.3f}"
        print(f"  {result.name:8s}{text} {result.resistances['pair gain'][0]:10.1f}")

    print("\ncharge on a loop node from 0 V to the clamp level at the nominal supply, fC, and the pushing it gives, %/V")
    print(f"  {'corner':8s} {'node':>7s} {'pair':>7s} {'low':>7s} {'high':>8s} {'iface':>7s} {'low':>7s} {'high':>8s}")
    for result in results:
        print(f"  {result.name:8s}" + cells((result.charge["node"], result.charge["pair"][1]), 7)
              + cells(charge_slopes(result, "pair"), 7) + cells((result.charge["interface"][1],), 7)
              + cells(charge_slopes(result, "interface"), 7))


# Predicted and measured pushing
LINES = (("reference", "reference current"), ("stage copy", "stage source copy"),
         ("pair charge", "stage pair's node charge"), ("interface", "interface's node charge"))


def predictions(result):
    """Both half-range slopes of each budget line, %/V, and the block as their sum."""
    lines = {"reference": result.slopes("reference"), "stage copy": result.copy(),
             "pair charge": charge_slopes(result, "pair"), "interface": charge_slopes(result, "interface")}
    lines["block"] = tuple(sum(pair[half] for pair in lines.values()) for half in (0, 1))
    return lines


def larger(pair):
    if pair is None:
        return None
    low, high = pair
    return high if abs(high) > abs(low) else low


def print_pushing(results, measured, block, sources):
    print("\npushing by budget line, %/V, the half of larger magnitude: predicted by the model, then measured")
    print(f"  {'corner':8s}" + "".join(f" {name:>17s}" for name, _ in LINES) + f" {'block':>17s}")
    print(f"  {'':8s}" + " {:>8s} {:>8s}".format("model", "measured") * (len(LINES) + 1))
    for result in results:
        predicted = predictions(result)
        values = []
        for name, _ in LINES:
            values += [larger(predicted[name]), larger(measured.get(result.name, {}).get(name))]
        values += [larger(predicted["block"]), block.get(result.name)]
        print(f"  {result.name:8s}" + cells(values, 8))
    for name, text in sources:
        print(f"  {name}: {text}")


def measure_lines(sizing_path, netlist, folder, problems):
    """Reference and stage copy from pushbudget's DC operating points on the netlist."""
    from .pushbudget import Budget, measure_currents
    from .startcheck import load_corners
    corners = load_corners()
    currents = measure_currents(sizing_path, str(Path(netlist).resolve()), corners, folder, problems)
    measured = {}
    for name, entry in currents.items():
        budget = Budget(name, reference=entry["reference"], stage=entry["stage"])
        measured[name] = {"reference": entry["reference"], "stage copy": budget.copy()}
    return measured


def read_ring_tables(paths, problems):
    """Slopes (low, high) of each ring case by corner, from tables of --ring --csv."""
    import csv
    found = {}
    for path in paths:
        path = Path(path)
        try:
            with path.open(newline="") as handle:
                rows = list(csv.reader(handle, strict=True))
        except (OSError, csv.Error, UnicodeDecodeError) as error:
            problems.append(f"{path}: cannot read ({error})")
            continue
        if not rows or tuple(rows[0]) != RING_FIELDS:
            problems.append(f"{path}: the first line is not {','.join(RING_FIELDS)}")
            continue
        for line, row in enumerate(rows[1:], start=2):
            if len(row) != len(RING_FIELDS):
                problems.append(f"{path}, line {line}: {len(row)} fields where the header has {len(RING_FIELDS)}")
                continue
            try:
                slopes = tuple(float(value) for value in row[6:8])
            except ValueError:
                problems.append(f"{path}, line {line}: a slope is not a number")
                continue
            if not all(math.isfinite(value) for value in slopes):
                problems.append(f"{path}, line {line}: a slope is not a finite number")
                continue
            found.setdefault(row[0], {})[row[1]] = slopes
    return found


def pair_charge_measured(rings, measured):
    """The fixed ring's slopes less the interface's own, where both were measured."""
    for corner, cases in rings.items():
        interface = measured.get(corner, {}).get("interface")
        if "fixed" in cases and interface is not None:
            measured.setdefault(corner, {})["pair charge"] = tuple(f - i for f, i in zip(cases["fixed"], interface))


def read_measured_files(values, interface, measured, problems):
    from .pushbudget import BudgetError, read_block, read_interface
    block = {}
    if values:
        try:
            block, _ = read_block(values)
        except BudgetError as error:
            problems.append(str(error))
    if interface:
        try:
            slopes, _ = read_interface(interface)
            for name, pair in slopes.items():
                measured.setdefault(name, {})["interface"] = pair
        except BudgetError as error:
            problems.append(str(error))
    return block


# Comparison with ngspice
COMPARED = (("reference", "ring3_bias", "MPD"), ("vcn", "ring3_bias", "MPN"), ("vbc", "ring3_bias", "MNK"),
            ("stage", "ring3_stage", "MPS"))
NODES = (("vbp", "v(vbp)"), ("vcn", "v(vcn)"), ("a", "v(xb.a)"), ("vns", "v(xb.vns)"), ("vbc", "v(vbc)"),
         ("x", "v(xs.x)"), ("clamp", "v(node)"))


def simulate_branches(sizing_path, netlist, folder, corners=CORNERS):
    """Branch currents (three supplies) and node voltages (nominal) of each corner from ngspice."""
    from . import saturation
    sizing = load_sizing(sizing_path)
    probes = []
    for _, cell, name in COMPARED:
        entry = next((item for item in sizing["cells"][cell]["devices"] if item["name"] == name), None)
        if entry is None:
            raise SourceError(f"sizing has no device {cell}.{name}")
        probes.append(saturation.probe(cell, entry, "id"))
    nodes = [probe for _, probe in NODES if probe != "v(node)"]
    vdd, vctrl = float(sizing["vdd"]), float(sizing["vctrl"])
    found = {}
    for name, process, temperature in corners:
        print(f"operating points at {name} ({process}, {temperature:g} C)", flush=True)
        rows = [saturation.simulate(sizing, netlist, process, temperature, round(vdd * scale, 4), probes + nodes,
                                    folder, vctrl) for scale in SCALES]
        currents = {branch: [abs(row[probe]) for row in rows] for (branch, _, _), probe in zip(COMPARED, probes)}
        found[name] = (currents, {key: rows[1][probe] for key, probe in NODES})
    return found


def print_comparison(results, simulated, vdd):
    print(f"\nhalf-range slopes, %/V, model then ngspice (low {vdd * SCALES[0]:.2f} to {vdd:.2f} V, "
          f"high {vdd:.2f} to {vdd * SCALES[2]:.2f} V)")
    names = [branch for branch, _, _ in COMPARED] + ["stage copy"]
    print(f"  {'corner':8s} {'half':5s}" + "".join(f" {name:>17s}" for name in names))
    for result in results:
        currents, _ = simulated[result.name]
        measured = {branch: half_slopes(values, vdd) for branch, values in currents.items()}
        measured["stage copy"] = tuple(s - r for s, r in zip(measured["stage"], measured["reference"]))
        predicted = {branch: result.slopes(branch) for branch, _, _ in COMPARED}
        predicted["stage copy"] = result.copy()
        for half, label in enumerate(("low", "high")):
            values = []
            for name in names:
                values += [predicted[name][half], measured[name][half]]
            print(f"  {result.name:8s} {label:5s}" + cells(values, 8))

    print(f"\ncurrents at {vdd:g} V, uA, and node voltages, V, model then ngspice")
    print(f"  {'corner':8s}" + "".join(f" {branch:>15s}" for branch, _, _ in COMPARED)
          + "".join(f" {key:>13s}" for key, _ in NODES))
    for result in results:
        currents, nodes = simulated[result.name]
        values = [(getattr(result.nominal, dict(BRANCHES)[branch]) * 1e6, currents[branch][1] * 1e6)
                  for branch, _, _ in COMPARED]
        text = "".join(cells(pair, 7, 3) for pair in values)
        text += "".join(cells((getattr(result.nominal, key), nodes[key]), 6, 3) for key, _ in NODES)
        print(f"  {result.name:8s}{text}")


# Ring runs
RING_CASES = {
    "block": "the netlist as it is",
    "track": "vbp and vbc from ideal sources referred to VDD, at the bias's own DC values at each supply",
    "fixed": "the same sources held at their offsets from VDD at the nominal supply",
    "bare": "the block without its interfaces",
    "fixed_bare": "fixed, without the interfaces",
    "fixed_bare_nojunction": "fixed_bare, with MPC drawn without drain and source area and perimeter",
    "fixed_more": "fixed, with vbp 1 mV further below VDD",
    "iface_vbp": "the interfaces' vbp from an ideal source at the bias's DC value, the stages on the bias",
    "iface_vcn": "the interfaces' vcn from an ideal source at the bias's DC value, the stages on the bias",
}
RING_STEP = 4e-12
RING_RELTOL = 1e-4
RING_START = 100e-9
RING_STOP = 300e-9
RING_TIMEOUT = 1800
MORE_VBP = 1e-3

# The two halves of the window must agree within 20 ppm, 0.011 %/V over a
# half-range; the extracted block at 1.62 V still drifts by 5 ppm after 100 ns,
# which the 1 ppm of rimos.ifpush refuses.
RING_DRIFT = 2e-5
OUTPUT_LOAD_FF = 10
BIAS_RENAMES = {"vbp": "vbp_bias", "vbc": "vbc_bias"}
RING_FIELDS = ("corner", "case", "netlist", "f_low_mhz", "f_nominal_mhz", "f_high_mhz",
               "slope_low_pct_per_v", "slope_high_pct_per_v")


@dataclass
class RingNetlist:
    path: Path
    kind: str
    top: object
    stage_text: str
    sizing: dict

    @classmethod
    def read(cls, path, sizing):
        from .netlist import NetlistError, read_subcircuits
        path = Path(path).resolve()
        try:
            cells = read_subcircuits(path)
        except NetlistError as error:
            raise SourceError(str(error)) from None
        block = sizing["block"]
        if block not in cells:
            raise SourceError(f"{path}: no subcircuit {block}")
        top = cells[block]
        models = {element.model for element in top.elements.values()}
        kind = "schematic" if "ring3_stage" in models else "flat"
        text = path.read_text(errors="replace")
        stage_text = ""
        if kind == "schematic":
            start = text.find(".subckt ring3_stage ")
            stage_text = text[start:text.find(".ends", start)]
        return cls(path, kind, top, stage_text, sizing)

    def body_lines(self):
        """The top cell's cards, continuation lines joined."""
        from .caps import logical_lines
        text = self.path.read_text(errors="replace")
        start = text.find(f".subckt {self.sizing['block']} ")
        inside = text[start:text.find(".ends", start)].split("\n", 1)[1]
        return [line for line in logical_lines(inside) if line.strip() and not line.startswith("*")]


def interface_nets(sizing):
    """Nets of the interfaces in the top cell, as a flat netlist names them."""
    instances = [entry for entry in sizing["cells"][sizing["block"]].get("instances", []) if entry["cell"] == "ring3_iface"]
    ports = sizing["cells"]["ring3_iface"]["ports"]
    prefixes = tuple(f"{entry['name'].lower()}_" for entry in instances)
    outputs = {entry["pins"][ports.index("out")] for entry in instances}
    return prefixes, outputs


def ring_lines(netlist, case, offsets):
    """Cards of the ring of one case; offsets are VDD - vbp, VDD - vbc and vcn of the ideal sources."""
    ideal = case.startswith(("track", "fixed"))
    bare = "bare" in case
    own = {"iface_vbp": "vbp", "iface_vcn": "vcn"}.get(case)
    lines = []
    stage_model = "ring3_stage"
    if case.endswith("nojunction"):
        if netlist.kind != "schematic":
            raise SourceError("the case without MPC's junctions needs the schematic netlist")
        stage_model = "ring3_stage_nojunction"
        body = []
        for line in netlist.stage_text.replace("\n+", " ").splitlines()[1:]:
            if line.upper().startswith("XMPC "):
                line = line.split(" ad=")[0] + " ad=0 as=0 pd=0 ps=0" + " nrd=" + line.split(" nrd=")[1]
            body.append(line)
        header = netlist.stage_text.splitlines()[0].replace("ring3_stage", stage_model)
        lines += [header, *body, ".ends", ""]

    # Copy the top cell, dropping the interfaces and renaming the bias outputs where asked
    prefixes, outputs = interface_nets(netlist.sizing)
    loops = set()
    if netlist.kind == "schematic":
        for element in netlist.top.elements.values():
            nets = list(element.nets)
            if element.model == "ring3_iface" and bare:
                continue
            if element.model == "ring3_iface" and own:
                nets = [f"{net}_iface" if net == own else net for net in nets]
            if element.model == "ring3_bias" and ideal:
                nets = [BIAS_RENAMES.get(net, net) for net in nets]
            model = stage_model if element.model == "ring3_stage" else element.model
            if element.model == "ring3_stage":
                loops.add(nets[netlist.sizing["cells"]["ring3_stage"]["ports"].index("out")])
            lines.append(f"{element.name} {' '.join(nets)} {model}")
        lines += [f"Cwire_{node} {node} VSS {LOOP_WIRING_FF:g}f" for node in sorted(loops)]
    else:
        for line in netlist.body_lines():
            words = line.split()
            nets = words[1:5] if words[0][0] in "Xx" else words[1:3]
            interface = any(net.lower().startswith(prefixes) or net in outputs for net in nets)
            if bare and interface:
                continue

            # Move the interfaces' devices and their wiring to the bias net onto the ideal one
            if own and interface:
                count = 4 if words[0][0] in "Xx" else 2
                words[1:1 + count] = [f"{net}_iface" if net == own else net for net in nets]
            if ideal and words[0][0] in "Xx" and not any(net.lower().startswith(("xs", "xi")) for net in nets):
                words[1:5] = [BIAS_RENAMES.get(net, net) for net in nets]
            lines.append(" ".join(words))
    if not bare:
        lines += [f"Cload_{net} {net} VSS {OUTPUT_LOAD_FF:g}f" for net in sorted(outputs)]
    if ideal:
        lines += [f"Videal_vbp vbp VDD {-offsets[0]:.6f}", f"Videal_vbc vbc VDD {-offsets[1]:.6f}"]
    if own == "vbp":
        lines.append(f"Videal_iface vbp_iface VDD {-offsets[0]:.6f}")
    if own == "vcn":
        lines.append(f"Videal_iface vcn_iface VSS {offsets[2]:.6f}")
    return lines


def ring_header(kit, netlist, process, temperature, vdd, vctrl):
    lines = [f"* rimos ring run, {netlist.path.name}", *kit.include_lines(process)]
    if netlist.kind == "schematic":
        lines.append(f".include {netlist.path}")
    return lines + [f".temp {temperature:g}", f".option reltol={RING_RELTOL:g}", f"Vsupply VDD 0 {vdd:g}",
                    "Vground VSS 0 0", f"Vcontrol VCTRL 0 {vctrl:g}"]


def source_probe(netlist):
    if netlist.kind != "schematic":
        return None
    stage = next(element for element in netlist.top.elements.values() if element.model == "ring3_stage")
    return f"@m.{stage.name.lower()}.xmps.msky130_fd_pr__pfet_01v8[id]"


def ring_deck(kit, netlist, case, process, temperature, vdd, vctrl, offsets):
    lines = ring_header(kit, netlist, process, temperature, vdd, vctrl) + ring_lines(netlist, case, offsets)
    probes = ["v(vdd)", "v(n1)"] + ([source_probe(netlist)] if source_probe(netlist) else [])
    lines += [".ic v(n1)=0", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(probes), f"tran {RING_STEP:g} {RING_STOP:.9e} {RING_START:.9e} {RING_STEP:g}",
              "wrdata ring.txt " + " ".join(probes), ".endc", ".end", ""]
    return "\n".join(lines), probes


def bias_deck(kit, netlist, process, temperature, vdd, vctrl):
    lines = ring_header(kit, netlist, process, temperature, vdd, vctrl) + ring_lines(netlist, "block", None)
    lines += [".control", "set num_threads=1", "op", "print v(vbp) v(vbc) v(vcn)", ".endc", ".end", ""]
    return "\n".join(lines)


def run_decks(decks, folder, jobs):
    from concurrent.futures import ThreadPoolExecutor, as_completed
    from .startcheck import Run, simulate
    runs = [Run(name, Path(folder) / name, text, output, timeout=RING_TIMEOUT) for name, text, output in decks]
    print(f"running {len(runs)} ngspice runs, {jobs} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for future in as_completed([pool.submit(simulate, run) for run in runs]):
            run = future.result()
            print(f"  ran {run.name} in {run.seconds:.1f} s" + (f"  {run.error}" if run.error else ""), flush=True)
    failed = [run for run in runs if run.error]
    if failed:
        raise SimulationError("; ".join(f"{run.name}: {run.error}" for run in failed))
    return {run.name: run for run in runs}


def ring_offsets(kit, netlist, process, temperature, supplies, vctrl, folder, jobs):
    from .saturation import parse
    decks = [(f"bias_{vdd:g}", bias_deck(kit, netlist, process, temperature, vdd, vctrl), "ngspice.log")
             for vdd in supplies]
    runs = run_decks(decks, folder, jobs)
    offsets = []
    for vdd in supplies:
        values = parse((runs[f"bias_{vdd:g}"].folder / "ngspice.log").read_text(), ["v(vbp)", "v(vbc)", "v(vcn)"])
        offsets.append((vdd - values["v(vbp)"], vdd - values["v(vbc)"], values["v(vcn)"]))
    return offsets


def ring_frequency(waves):
    """Frequency of n1 over whole periods, refused when the window's halves disagree."""
    from .measure import MeasureError, crossings, loop_frequency, supply_level
    frequency, _, _ = loop_frequency(waves, supply_level(waves))
    loop = waves["v(x1.n1)"]
    rises = crossings(waves["time"], loop, (loop.max() + loop.min()) / 2)
    half = (len(rises) - 1) // 2
    early = half / (rises[half] - rises[0])
    late = (len(rises) - 1 - half) / (rises[-1] - rises[half])
    if abs(late / early - 1) > RING_DRIFT:
        raise MeasureError(f"frequency moves by {(late / early - 1) * 1e6:.2f} ppm across the window")
    return frequency


def ring_result(run, probes):
    from .measure import MeasureError, mean_between
    try:
        table = read_table(run.table, probes)
        waves = {"time": table["scale"], "v(vdd)": table["v(vdd)"], "v(x1.n1)": table["v(n1)"]}
        frequency = ring_frequency(waves)
    except (CheckError, MeasureError) as error:
        raise SimulationError(f"{run.name}: {error}") from None
    current = None
    if len(probes) > 2:
        current = abs(mean_between(table["scale"], table[probes[2]], RING_START, table["scale"][-1]))
    return frequency, current


def ring_runs(sizing_path, netlist_path, corner_name, cases, folder, jobs):
    """Frequency and stage current of each case at the three supplies of one corner."""
    sizing, _ = load(sizing_path)
    kit = find_kit(sizing["kit"])
    corner = next((entry for entry in CORNERS if entry[0] == corner_name), None)
    if corner is None:
        raise SourceError(f"no corner {corner_name!r} (has {', '.join(name for name, _, _ in CORNERS)})")
    _, process, temperature = corner
    unknown = [case for case in cases if case not in RING_CASES]
    if unknown:
        raise SourceError(f"no ring case {', '.join(unknown)} (has {', '.join(RING_CASES)})")
    netlist = RingNetlist.read(netlist_path, sizing)
    vdd, vctrl = float(sizing["vdd"]), float(sizing["vctrl"])
    supplies = [round(vdd * scale, 4) for scale in SCALES]

    # Take the ideal sources from the bias's own operating point
    offsets = ring_offsets(kit, netlist, process, temperature, supplies, vctrl, folder, jobs)
    decks, probes = [], None
    for case in cases:
        for index, supply in enumerate(supplies):
            chosen = offsets[index] if case in ("track", "iface_vbp", "iface_vcn") else offsets[1]
            if case == "fixed_more":
                chosen = (chosen[0] + MORE_VBP, *chosen[1:])
            text, probes = ring_deck(kit, netlist, case, process, temperature, supply, vctrl, chosen)
            decks.append((f"{case}_{supply:g}", text, "ring.txt"))
    runs = run_decks(decks, folder, jobs)
    results = {}
    for case in cases:
        values = [ring_result(runs[f"{case}_{supply:g}"], probes) for supply in supplies]
        frequencies = [value[0] for value in values]
        currents = [value[1] for value in values]
        results[case] = (frequencies, half_slopes(frequencies, vdd),
                         None if currents[0] is None else (currents, half_slopes(currents, vdd)))
    return netlist, offsets, results


def print_ring(netlist, corner_name, offsets, results, vdd):
    supplies = [round(vdd * scale, 2) for scale in SCALES]
    print(f"\nring runs at {corner_name} on the {netlist.kind} netlist {netlist.path}")
    print("  ideal sources, VDD - vbp and VDD - vbc: "
          + ", ".join(f"{a:.4f} and {b:.4f} V at {s:.2f} V" for (a, b, _), s in zip(offsets, supplies)))
    print("  vcn: " + ", ".join(f"{vcn:.4f} V at {s:.2f} V" for (_, _, vcn), s in zip(offsets, supplies)))
    print(f"  {'case':22s}" + "".join(f" {f'f {s:.2f} MHz':>13s}" for s in supplies)
          + f" {'low %/V':>8s} {'high %/V':>8s} {'I MPS uA':>9s} {'low %/V':>8s} {'high %/V':>8s}")
    for case, (frequencies, slopes, currents) in results.items():
        text = "".join(f" {value / 1e6:13.4f}" for value in frequencies) + cells(slopes, 8, 4)
        if currents:
            text += f" {currents[0][1] * 1e6:9.4f}" + cells(currents[1], 8, 4)
        print(f"  {case:22s}{text}")

    # Differences of cases
    differences = (("bias DC tracking", "track", "fixed"), ("bias dynamics", "block", "track"),
                   ("interfaces with the real bias", "block", "bare"), ("MPC's drawn junctions", "fixed_bare", "fixed_bare_nojunction"))
    for label, first, second in differences:
        if first in results and second in results:
            low = results[first][1][0] - results[second][1][0]
            high = results[first][1][1] - results[second][1][1]
            print(f"  {label}: {first} minus {second}, {low:.4f} and {high:.4f} %/V")
    if "fixed" in results and "fixed_more" in results and results["fixed"][2] and results["fixed_more"][2]:
        frequency = math.log(results["fixed_more"][0][1] / results["fixed"][0][1])
        current = math.log(results["fixed_more"][2][0][1] / results["fixed"][2][0][1])
        print(f"  frequency over stage current at {supplies[1]:.2f} V: d ln f / d ln I = {frequency / current:.3f}")


def write_ring_csv(path, corner_name, netlist, results):
    import csv
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(RING_FIELDS)
        for case, (frequencies, slopes, _) in results.items():
            writer.writerow([corner_name, case, netlist.kind, *(f"{value / 1e6:.9g}" for value in frequencies),
                             *(f"{value:.6g}" for value in slopes)])


# Command line
def write_extras(kit_name):
    path = extras_path(kit_name)
    with tempfile.TemporaryDirectory(prefix="source-") as folder:
        table = sweep_extras(kit_name, folder)
    with path.open("w") as handle:
        handle.write(f"# python3 -m rimos.source --extras ({time.strftime('%Y-%m-%d')})\n")
        table.to_csv(handle, index=False, float_format="%.5g")
    print(f"wrote {path} ({len(table)} rows)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rimos.source",
                                     description="Output resistance, current over VDD and pushing of the charge "
                                                 "source and bias, from the sizing's device tables.")
    parser.add_argument("sizing", nargs="?", default=str(SIZING))
    parser.add_argument("--pushing", action="store_true", help="print each budget line predicted beside measured")
    parser.add_argument("--values", metavar="FILE", help="values file of the sign-off push bench, for the block")
    parser.add_argument("--interface", metavar="FILE", help="table of python3 -m rimos.ifpush --csv")
    parser.add_argument("--ring-table", nargs="+", default=[], metavar="FILE",
                        help="tables of --ring --csv; the fixed case less the interface gives the pair's node charge")
    parser.add_argument("--compare", action="store_true", help="print the model beside ngspice operating points "
                                                                 "on the netlist")
    parser.add_argument("--netlist", metavar="FILE", help="netlist for --compare, for the measured reference and "
                                                         "stage copy of --pushing, and for the ring runs")
    parser.add_argument("--ring", nargs="+", metavar="CASE", choices=list(RING_CASES),
                        help=f"ring runs of these cases: {', '.join(RING_CASES)}")
    parser.add_argument("--corner", default="tt", help="corner of the ring runs (default tt)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time for the ring runs (default 2)")
    parser.add_argument("--csv", metavar="FILE", help="write the ring runs' table")
    parser.add_argument("--keep", metavar="FOLDER", help="keep the ring runs' folders here")
    parser.add_argument("--extras", action="store_true", help="write the body and junction table from ngspice")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        if args.extras:
            write_extras(load(args.sizing)[0]["kit"])
            return 0
        if args.ring:
            if args.jobs < 1:
                parser.error("--jobs takes 1 or more")
            netlist = args.netlist or str(NETLIST)
            if not Path(netlist).is_file():
                raise SourceError(f"netlist not found: {netlist} (run make netlist)")
            with tempfile.TemporaryDirectory(prefix="source-ring-") as scratch:
                folder = args.keep or scratch
                ring, offsets, results = ring_runs(args.sizing, netlist, args.corner, args.ring, folder, args.jobs)
            print_ring(ring, args.corner, offsets, results, float(load(args.sizing)[0]["vdd"]))
            if args.csv:
                write_ring_csv(args.csv, args.corner, ring, results)
            print(f"\nsource: ring runs took {time.monotonic() - started:.0f} s")
            return 0

        sizing, _ = load(args.sizing)
        print(f"charge source and bias of {sizing['block']} from the sizing tables, {args.sizing}", flush=True)
        results = model(args.sizing)
        if args.compare:
            netlist = args.netlist or str(NETLIST)
            if not Path(netlist).is_file():
                raise SourceError(f"netlist not found: {netlist} (run make netlist)")
            with tempfile.TemporaryDirectory(prefix="source-") as folder:
                simulated = simulate_branches(args.sizing, str(Path(netlist).resolve()), folder)
            print_comparison(results, simulated, float(sizing["vdd"]))
            print(f"\nsource: {time.monotonic() - started:.0f} s")
            return 0
        if not args.pushing:
            print_model(results, float(sizing["vdd"]))
            return 0

        # Measured figures from files and, with a netlist, from pushbudget's operating points
        problems, measured, sources = [], {}, []
        block = read_measured_files(args.values, args.interface, measured, problems)
        if args.values:
            sources.append(("block", f"pushing row of {args.values}"))
        if args.interface:
            sources.append(("interface", args.interface))
        if args.netlist:
            if not Path(args.netlist).is_file():
                raise SourceError(f"netlist not found: {args.netlist} (run make netlist)")
            with tempfile.TemporaryDirectory(prefix="source-") as folder:
                for name, entry in measure_lines(args.sizing, args.netlist, folder, problems).items():
                    measured.setdefault(name, {}).update(entry)
            sources.append(("reference and stage copy", f"DC operating points on {args.netlist} as rimos.pushbudget runs them"))
        if args.ring_table:
            pair_charge_measured(read_ring_tables(args.ring_table, problems), measured)
            sources.append(("stage pair's node charge", "fixed case of " + ", ".join(args.ring_table)
                            + " less the interface"))
        else:
            sources.append(("stage pair's node charge", "no bench; give the ring runs with --ring-table"))
        print_pushing(results, measured, block, sources)
        for problem in problems:
            print(f"source: cannot read, {problem}", file=sys.stderr)
        if problems:
            return 2
        return 0
    except (SourceError, SizingError, KitError, SimulationError, CheckError, devices.TableError) as error:
        print(f"source: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
