# Device models of the sizing, read from the sizing tables
import math
import re
from functools import lru_cache

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from . import devices
from .kits import KitError, kit as find_kit

LOG_COLUMNS = ("id_ua", "gm_us", "gds_us")
LINEAR_COLUMNS = ("cgg_total_ff", "cdd_total_ff", "cgdo_ff")


class ModelError(ValueError):
    pass


# One finger of one length at one corner, interpolated over |Vgs| and |Vds|
class Finger:
    def __init__(self, table, l, scale, label):
        lengths = np.unique(table["l_um"])
        if not np.any(np.isclose(lengths, l, atol=1e-6)):
            raise ModelError(f"{label}: L = {l:g} um is not in the table (has {', '.join(f'{x:g}' for x in lengths)})")
        rows = table[np.isclose(table["l_um"], l, atol=1e-6)].sort_values(["vgs_v", "vds_v"])
        self.vgs = np.unique(rows["vgs_v"])
        self.vds = np.unique(rows["vds_v"])
        self.scale = scale
        self.label = label
        shape = (len(self.vgs), len(self.vds))
        self.grids = {}
        for column in LOG_COLUMNS:
            values = np.log(np.maximum(rows[column].to_numpy(dtype=float), 1e-30)).reshape(shape)
            self.grids[column] = RegularGridInterpolator((self.vgs, self.vds), values)
        for column in LINEAR_COLUMNS:
            self.grids[column] = RegularGridInterpolator((self.vgs, self.vds), rows[column].to_numpy(dtype=float).reshape(shape))

    # Clip to the table, whose grid starts at 0.3 V of Vgs and 0.1 V of Vds
    def point(self, vgs, vds):
        return (min(max(vgs, self.vgs[0]), self.vgs[-1]), min(max(vds, self.vds[0]), self.vds[-1]))

    def value(self, column, vgs, vds):
        raw = float(np.ravel(self.grids[column]([self.point(vgs, vds)]))[0])
        return (math.exp(raw) if column in LOG_COLUMNS else raw) * self.scale

    def current(self, vgs, vds):
        return self.value("id_ua", vgs, vds) * 1e-6

    def gm(self, vgs, vds):
        return self.value("gm_us", vgs, vds) * 1e-6

    def gds(self, vgs, vds):
        return self.value("gds_us", vgs, vds) * 1e-6

    def gate_cap(self, vgs, vds):
        return self.value("cgg_total_ff", vgs, vds) * 1e-15

    def drain_cap(self, vgs, vds):
        return self.value("cdd_total_ff", vgs, vds) * 1e-15

    def overlap_cap(self, vgs, vds):
        return self.value("cgdo_ff", vgs, vds) * 1e-15

    # |Vgs| at which the finger carries a current, at a fixed |Vds| or as a diode
    def vgs_at(self, current, vds=None):
        def excess(vgs):
            return self.current(vgs, vgs if vds is None else vds) - current
        low, high = self.vgs[0], self.vgs[-1]
        if excess(low) > 0 or excess(high) < 0:
            raise ModelError(f"{self.label}: {current * 1e6:.4g} uA is outside the table's currents")
        return brentq(excess, low, high, xtol=1e-7)


@lru_cache(maxsize=None)
def corner_table(kit_name, device, w, corner, temperature):
    try:
        return devices.sizing_table(kit_name, device, w, corner, temperature)
    except devices.TableError as error:
        raise ModelError(str(error)) from error


# A finger of any width, scaled from the table of the nearest finger width that holds its length
def finger(kit_name, device, w, l, corner, temperature):
    entries = [width for name, width, lengths in devices.SIZING_TABLES.get(kit_name, ())
               if name == device and any(abs(entry - l) < 1e-6 for entry in lengths)]
    if not entries:
        raise ModelError(f"{kit_name}: the sizing has no {device} table at L = {l:g} um")
    width = min(entries, key=lambda entry: (abs(math.log(entry / w)), entry))
    table = corner_table(kit_name, device, width, corner, temperature)
    return Finger(table, l, w / width, f"{kit_name} {device} {w:g}/{l:g} um at {corner}, {temperature:g} C")


# Threshold mismatch of one finger from the kit's matching constants
@lru_cache(maxsize=None)
def mismatch_terms(kit_name, device):
    process = find_kit(kit_name)
    if process.name != "sky130A":
        raise ModelError(f"{process.name}: no matching constants are read for this kit yet")
    model = process.device(device)
    folder = process.root() / "sky130A" / "libs.tech" / "combined" / "continuous"
    constants, models = folder / "models_global.spice", folder / "models_fet.spice"
    for path in (constants, models):
        if not path.is_file():
            raise ModelError(f"{process.name}: model file not found: {path}")

    # Matching constant, V um
    found = re.search(rf"^\+\s*sw_mm_vth0_{model}\s*=\s*(\S+)", constants.read_text(), re.M)
    if not found:
        raise ModelError(f"{constants}: no matching constant sw_mm_vth0_{model}")
    constant = float(found.group(1))

    # Geometry factor of the subcircuit's delvto
    text = models.read_text()
    start = re.search(rf"^\.subckt\s+{model}\s", text, re.M)
    if not start:
        raise ModelError(f"{models}: no subcircuit {model}")
    body = text[start.end():text.find(".ends", start.end())]
    found = re.search(r"delvto\s*=\s*\{swx_vth\*([^}]*)\}", body)
    if not found or not re.fullmatch(r"[0-9lw.*/+\-() ]+", found.group(1)):
        raise ModelError(f"{models}: {model} has no delvto of the form swx_vth*(factors)")
    return constant, found.group(1)


def threshold_sigma(kit_name, device, w, l, fingers=1):
    constant, factor = mismatch_terms(kit_name, device)
    geometry = eval(factor, {"__builtins__": {}}, {"l": l, "w": w})
    return constant / math.sqrt(l * w) * geometry / math.sqrt(fingers)


def kit_name_of(name):
    try:
        return find_kit(name).name
    except KitError as error:
        raise ModelError(str(error)) from error
