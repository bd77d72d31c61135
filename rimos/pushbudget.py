# Pushing budget
import argparse
import csv
import math
import os
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from .design import ROOT, SizingError, load_sizing
from .ifpush import CSV_FIELDS as INTERFACE_FIELDS
from .kits import KitError
from .saturation import CURRENTS, SCALES, SimulationError, current_probes, slopes, sweep_currents
from .startcheck import CheckError, load_corners

SIZING = ROOT / "designs" / "ring3_sky130" / "sizing.json"
NETLIST = ROOT / "build" / "ring3_sky130" / "ring3_sky130.spice"
LIMITS_FILE = ROOT / "signoff" / "ring3_sky130.limits.toml"
VALUES_FILE = ROOT / "build" / "signoff" / "ring3_sky130" / "spec" / "values.csv"
INTERFACE_FILE = ROOT / "build" / "ifpush.csv"

# Lines of the sky130A column, %/V
LINES = {"reference": 1.5, "stage copy": 1.0, "interface": 0.5}

# Values file of the sign-off benches
VALUES_FIELDS = ("row", "where", "value", "unit", "netlist")
PUSHING_ROW = "pushing"
UNIT = "%/V"

# A bias left in its zero-current state still gives an operating point, so a
# current below this is taken as a dead bias.
MIN_CURRENT = 0.1e-6

# The interface table must come from a run at the corner's own nominal supply
SUPPLY_TOLERANCE = 0.005


class BudgetError(RuntimeError):
    pass


# Inputs
def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BudgetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BudgetError(f"{where}: '{text}' is not a finite number")
    return value


def read_rows(path, fields):
    """Rows of a CSV file with exactly this header, each with its line number."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such file")
    try:
        with path.open(newline="") as handle:
            lines = list(csv.reader(handle, strict=True))
    except (csv.Error, UnicodeDecodeError) as error:
        raise BudgetError(f"{path}: not a CSV file ({error})") from None
    if not lines or tuple(lines[0]) != tuple(fields):
        raise BudgetError(f"{path}: the first line is not {','.join(fields)}")

    # Refuse any line of the wrong width, even in rows this tool does not use
    rows = []
    for line, values in enumerate(lines[1:], start=2):
        if not values:
            continue
        if len(values) != len(fields):
            raise BudgetError(f"{path}, line {line}: {len(values)} fields where the header has {len(fields)}")
        rows.append((line, dict(zip(fields, values))))
    return rows


def read_block(path):
    """Block pushing by corner, and the netlist each figure came from."""
    block, netlists = {}, {}
    for line, row in read_rows(path, VALUES_FIELDS):
        if row["row"] != PUSHING_ROW:
            continue
        where = f"{path}, line {line}"
        corner = row["where"]
        if row["unit"] != UNIT:
            raise BudgetError(f"{where}: unit '{row['unit']}', expected {UNIT}")
        if corner in block:
            raise BudgetError(f"{where}: a second {PUSHING_ROW} row for {corner}")
        block[corner] = number(row["value"], where)
        netlists[corner] = row["netlist"]
    if not block:
        raise BudgetError(f"{path}: no {PUSHING_ROW} row")
    return block, netlists


def read_interface(path):
    """Interface slopes (low, high) by corner, and the nominal supply of each corner's run."""
    slopes_by_corner, supplies = {}, {}
    for line, row in read_rows(path, INTERFACE_FIELDS):
        where = f"{path}, line {line}"
        corner = row["corner"]
        if corner in slopes_by_corner:
            raise BudgetError(f"{where}: a second row for {corner}")
        supplies[corner] = number(row["vdd_nominal"], where)
        slopes_by_corner[corner] = (number(row["slope_low_pct_per_v"], where),
                                    number(row["slope_high_pct_per_v"], where))
    if not slopes_by_corner:
        raise BudgetError(f"{path}: no corner rows")
    return slopes_by_corner, supplies


def keep_corners(found, corners, what, path, problems):
    """The entries of the limits file's corners, with every missing or unknown corner added to problems."""
    names = [corner.name for corner in corners]
    missing = [name for name in names if name not in found]
    if missing:
        problems.append(f"{path}: no {what} for {', '.join(missing)}")
    unknown = [name for name in found if name not in names]
    if unknown:
        problems.append(f"{path}: {what} for {', '.join(unknown)}, which the limits file does not name")
    return {name: found[name] for name in names if name in found}


def keep_nominal_runs(slopes_by_corner, supplies, corners, path, problems):
    kept = {}
    for corner in corners:
        if corner.name not in slopes_by_corner:
            continue
        if abs(supplies[corner.name] - corner.vdd) > SUPPLY_TOLERANCE:
            problems.append(f"{path}: {corner.name} was run at {supplies[corner.name]:g} V, "
                            f"not at its nominal {corner.vdd:g} V")
            continue
        kept[corner.name] = slopes_by_corner[corner.name]
    return kept


# Current sweep
def measure_currents(sizing_path, netlist, corners, folder, problems):
    """Reference and stage slopes (low, high) by corner; a corner whose simulation fails is left out."""
    sizing = load_sizing(sizing_path)
    probes = current_probes(sizing)
    labels = [label for label, _, _ in CURRENTS]
    measured = {}
    for corner in corners:
        supplies = ", ".join(f"{value:.2f}" for value in corner.supplies(SCALES))
        print(f"currents at {corner.name} ({corner.process}, {corner.temp:g} C, {supplies} V)", flush=True)
        try:
            table = sweep_currents(sizing, netlist, corner.process, corner.temp, corner.vdd, probes, folder,
                                   corner.vctrl)
        except SimulationError as error:
            problems.append(f"{corner.name}: {error}")
            continue
        entry = {}
        for label in ("reference", "stage"):
            column = [row[labels.index(label)] for row in table]
            print(f"  {label:9s} " + " ".join(f"{value * 1e6:7.3f}" for value in column) + " uA", flush=True)
            if min(column) < MIN_CURRENT:
                problems.append(f"{corner.name}: {label} current of {min(column) * 1e6:.3g} uA, "
                                f"so the bias has not started")
                break
            entry[label] = slopes(column, corner.vdd)
        else:
            measured[corner.name] = entry
    return measured


# Budget
def larger(low, high):
    """The half-range slope of larger magnitude, the low half on a tie."""
    return high if abs(high) > abs(low) else low


def within(value, line):
    return abs(value) <= line


@dataclass
class Budget:
    """Slopes of one corner in %/V; None where an input or a simulation gave nothing."""
    corner: str
    block: float = None
    interface: tuple = None
    reference: tuple = None
    stage: tuple = None

    def copy(self):
        if self.stage is None or self.reference is None:
            return None
        return tuple(stage - reference for stage, reference in zip(self.stage, self.reference))

    def contributors(self):
        halves = {"reference": self.reference, "stage copy": self.copy(), "interface": self.interface}
        return {name: None if pair is None else larger(*pair) for name, pair in halves.items()}

    def remainder(self):
        if self.block is None or self.stage is None or self.interface is None:
            return None
        return self.block - larger(*self.stage) - larger(*self.interface)


def misses(budgets, lines=LINES):
    found = []
    for budget in budgets:
        for name, value in budget.contributors().items():
            if value is not None and not within(value, lines[name]):
                found.append((budget.corner, name, value, lines[name]))
    return found


# Report
def cells(values, width, digits=4):
    return "".join(f" {'missing':>{width}s}" if value is None else f" {value:{width}.{digits}f}" for value in values)


def print_slopes(budgets, corners):
    supplies = corners[0].supplies(SCALES)
    print(f"\nhalf-range slopes, %/V (low {supplies[0]:.2f} to {supplies[1]:.2f} V, "
          f"high {supplies[1]:.2f} to {supplies[2]:.2f} V)")
    print(f"  {'':8s} {'interface':>17s} {'reference':>17s} {'stage current':>17s} {'stage copy':>17s}")
    print(f"  {'corner':8s}" + " {:>8s} {:>8s}".format("low", "high") * 4)
    for budget in budgets:
        values = []
        for pair in (budget.interface, budget.reference, budget.stage, budget.copy()):
            values += [None, None] if pair is None else list(pair)
        print(f"  {budget.corner:8s}" + cells(values, 8))


def print_budget(budgets, lines=LINES):
    names = list(lines)
    print("\ncontributors, %/V, the half of larger magnitude")
    print(f"  {'corner':8s}" + "".join(f" {name:>11s}" for name in names)
          + f"   {'block':>9s} {'remainder':>9s}")
    print(f"  {'line':8s}" + cells([lines[name] for name in names], 11, 2) + f"   {'not attributed':>19s}")
    for budget in budgets:
        values = budget.contributors()
        print(f"  {budget.corner:8s}" + cells([values[name] for name in names], 11)
              + "  " + cells([budget.block, budget.remainder()], 9))
    print("  remainder: block minus the stage current's slope minus the interface's, holding the pair's"
          " charge on the loop node and the margin")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rimos.pushbudget",
                                     description="Pushing budget of ring3_sky130 at every corner.")
    parser.add_argument("sizing", nargs="?", default=str(SIZING))
    parser.add_argument("netlist", nargs="?", default=str(NETLIST))
    parser.add_argument("--values", default=str(VALUES_FILE), metavar="FILE",
                        help="values file of a sign-off run or of signoff sim ... push")
    parser.add_argument("--interface", default=str(INTERFACE_FILE), metavar="FILE",
                        help="table written by python3 -m rimos.ifpush --csv")
    parser.add_argument("--limits", default=str(LIMITS_FILE), metavar="FILE", help="limits file with the corners")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        corners = load_corners(args.limits)
    except CheckError as error:
        print(f"pushbudget: {error}", file=sys.stderr)
        return 2

    # Read both tables, and go on past a bad one so that every problem is listed at once
    problems = []
    block, netlists = {}, {}
    try:
        block, netlists = read_block(args.values)
        block = keep_corners(block, corners, "block pushing", args.values, problems)
    except BudgetError as error:
        problems.append(str(error))
    interface = {}
    try:
        interface, supplies = read_interface(args.interface)
        interface = keep_corners(interface, corners, "interface pushing", args.interface, problems)
        interface = keep_nominal_runs(interface, supplies, corners, args.interface, problems)
    except BudgetError as error:
        problems.append(str(error))

    print("pushing budget of ring3_sky130, sky130A lines, every corner at its nominal VDD")
    kinds = ", ".join(sorted({netlists[name] for name in block})) or "no"
    print(f"  block pushing: {args.values} ({kinds} netlist)")
    print(f"  interface pushing: {args.interface}")

    # Measure the reference and stage currents
    currents = {}
    if not Path(args.netlist).is_file():
        problems.append(f"netlist not found: {args.netlist}")
    else:
        try:
            with tempfile.TemporaryDirectory(prefix="pushbudget-") as folder:
                currents = measure_currents(args.sizing, os.path.abspath(args.netlist), corners, folder, problems)
        except (SizingError, KitError) as error:
            problems.append(str(error))

    budgets = [Budget(corner.name, block.get(corner.name), interface.get(corner.name),
                      currents.get(corner.name, {}).get("reference"), currents.get(corner.name, {}).get("stage"))
               for corner in corners]
    print_slopes(budgets, corners)
    print_budget(budgets)
    print(f"\npushbudget: {time.monotonic() - started:.0f} s")

    found = misses(budgets)
    for corner, name, value, line in found:
        print(f"pushbudget: MISS {name} at {corner}: {value:.4f} %/V against its line of {line:g} %/V, "
              f"{abs(value) - line:.4f} %/V over")
    if problems:
        for problem in problems:
            print(f"pushbudget: cannot judge, {problem}", file=sys.stderr)
        print(f"pushbudget: INCOMPLETE, {len(problems)} of the inputs or simulations failed (listed on stderr)")
        return 2
    if found:
        print(f"pushbudget: FAIL, {len(found)} of {len(budgets) * len(LINES)} contributors over their lines")
        return 1
    print("pushbudget: pass, every judged contributor within its line at every corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
