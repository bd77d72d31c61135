# VCTRL tuning check of ring3_sky130
import csv
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .measure import mean_between
from .startcheck import (BUILD, CheckError, Design, block_tran, check_parser, device_probe, harness_dc,
                         load_corners, pick_corners, pick_supplies, read_table, read_trace, rising_crossings,
                         run_all, simulate)

# Limits
LOW = 0.70
HIGH = 0.85
STEP = 0.05
MIN_RISE = 0.03
MIN_CHANGE = 2.0
SATURATION_MARGIN = 0.050
SUPPLY_SCALES = (0.9, 1.1)

# Frequency measurement
MIN_PERIODS = 10
MIN_SWING = 0.1
PERIOD_DRIFT = 0.01
PERIOD_SPREAD = 0.05
RUN_LENGTHS = (400e-9, 800e-9, 1.6e-6, 3.2e-6)

# Waveform columns
LOOP_PROBE = "v(x1.n1)"
SUPPLY_PROBE = "i(vsupply)"


class ShortRun(CheckError):
    pass


# Frequency
def settled_crossings(time, wave):
    # Count periods in the second half of the run
    keep = time >= time[-1] / 2
    time, wave = time[keep], wave[keep]
    if time.size < 3:
        raise CheckError("too few samples in the second half of the run")
    swing = wave.max() - wave.min()
    if swing < MIN_SWING:
        raise ShortRun(f"n1 swings {swing * 1000:.0f} mV in the second half of the run")
    crossings = rising_crossings(time, wave, (wave.max() + wave.min()) / 2)
    if crossings.size < MIN_PERIODS + 1:
        raise ShortRun(f"{max(crossings.size - 1, 0)} periods in the second half of the run")

    # Refuse a ring that stopped after its last crossing
    periods = np.diff(crossings)
    if time[-1] - crossings[-1] > 2 * periods.mean():
        raise CheckError(f"n1 stops {(time[-1] - crossings[-1]) * 1e9:.0f} ns before the end of the run")

    # Compare the early and late periods to catch a ring still settling
    half = periods.size // 2
    early, late = periods[:half].mean(), periods[half:].mean()
    if abs(late - early) > PERIOD_DRIFT * late:
        raise ShortRun(f"period drifts from {early * 1e9:.3f} to {late * 1e9:.3f} ns")

    # Refuse a ring whose periods scatter, since it has no single frequency
    spread = (periods.max() - periods.min()) / periods.mean()
    if spread > PERIOD_SPREAD:
        raise ShortRun(f"periods scatter over {spread * 100:.0f}% of their mean")
    return crossings


def loop_frequency(time, wave):
    crossings = settled_crossings(time, wave)
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


# Supply current
def supply_current(time, current, crossings):
    # Average over whole periods of n1 and count the current that Vsupply sources as positive, as idd_ua does
    if len(crossings) < 2:
        raise CheckError("no whole period of n1 to average the supply current over")
    value = -mean_between(time, current, crossings[0], crossings[-1])
    if not np.isfinite(value):
        raise CheckError("supply current is not finite")
    return float(value)


def point_figures(path):
    trace = read_trace(path, {"n1": LOOP_PROBE, "supply": SUPPLY_PROBE})
    crossings = settled_crossings(trace["time"], trace["n1"])
    frequency = (crossings.size - 1) / (crossings[-1] - crossings[0])
    return frequency, supply_current(trace["time"], trace["supply"], crossings)


# Saturation
def margin_probes(design):
    quantities = ("vds", "vdsat")
    probes = {"converter": [device_probe(design.bias, design.bias_name, "XMNV", q) for q in quantities]}
    for name in design.instances("ring3_stage"):
        probes[f"source {name}"] = [device_probe(design.stage, name, "XMPS", q) for q in quantities]
    return probes


def margins_from(path, probes):
    names = [name for pair in probes.values() for name in pair]
    table = read_table(path, names)
    converter = np.abs(table[probes["converter"][0]]) - np.abs(table[probes["converter"][1]])
    sources = [np.abs(table[vds]) - np.abs(table[vdsat]) for key, (vds, vdsat) in probes.items()
               if key.startswith("source")]
    return {millivolts(vctrl): (float(conv), float(source))
            for vctrl, conv, source in zip(table["scale"], converter, np.min(sources, axis=0))}


# Points
def millivolts(volts):
    return int(round(volts * 1000))


def grid(low, high, step=STEP):
    count = int(round((high - low) / step))
    return [millivolts(low + index * step) for index in range(count + 1)]


@dataclass
class Point:
    corner: object
    vdd: float
    vctrl_mv: int
    folder: Path
    design: object
    name: str = ""
    seconds: float = 0.0
    error: str = ""
    frequency: float = None
    current: float = None
    length: float = None
    tries: list = field(default_factory=list)


def measure(point):
    # Lengthen the run until the ring has settled
    for length in RUN_LENGTHS:
        run = block_tran(point.design, point.corner, point.vdd, point.folder, [(0, point.vctrl_mv / 1000)],
                         length, [LOOP_PROBE, SUPPLY_PROBE], kind=f"f{point.vctrl_mv:04d}")
        simulate(run)
        point.seconds += run.seconds
        point.length = length
        if run.error:
            point.error = run.error
            return point
        try:
            point.frequency, point.current = point_figures(run.table)
            return point
        except ShortRun as error:
            point.tries.append(f"{length * 1e9:.0f} ns: {error}")
        except CheckError as error:
            point.error = str(error)
            return point
    point.error = f"no settled oscillation in {RUN_LENGTHS[-1] * 1e9:.0f} ns ({point.tries[-1]})"
    return point


# Judge
@dataclass
class Verdict:
    corner: str
    vdd: float
    values: dict
    misses: list

    @property
    def passed(self):
        return not self.misses


def least(items):
    return min(items, key=lambda item: item[1])


def judge_sweep(corner, vdd, frequencies, margins, low=LOW, high=HIGH):
    steps = grid(low, high)
    misses = []
    missing = [mv for mv in steps if frequencies.get(mv) is None or not np.isfinite(frequencies[mv])]
    missing += [mv for mv in steps if mv not in margins and mv not in missing]
    if missing:
        listed = ", ".join(f"{mv / 1000:.2f}" for mv in sorted(set(missing)))
        return Verdict(corner, vdd, {}, [f"no result at VCTRL {listed} V"])

    # Frequency rise over each step and over the range
    rises = [(steps[index + 1], frequencies[steps[index + 1]] / frequencies[steps[index]] - 1)
             for index in range(len(steps) - 1)]
    rise_at, rise = least(rises)
    change = frequencies[steps[-1]] / frequencies[steps[0]]

    # Saturation margins at every point
    converter_at, converter = least([(mv, margins[mv][0]) for mv in steps])
    source_at, source = least([(mv, margins[mv][1]) for mv in steps])

    values = {"f_low": frequencies[steps[0]] / 1e6, "f_high": frequencies[steps[-1]] / 1e6, "change": change,
              "rise": rise * 100, "rise_at": rise_at / 1000, "converter": converter * 1000,
              "converter_at": converter_at / 1000, "source": source * 1000, "source_at": source_at / 1000}
    if rise < MIN_RISE:
        misses.append(f"frequency rises {rise * 100:.1f}% into {rise_at / 1000:.2f} V")
    if change < MIN_CHANGE:
        misses.append(f"frequency changes {change:.2f} times over the range")
    if converter < SATURATION_MARGIN:
        misses.append(f"converter MNV {converter * 1000:.0f} mV above Vds,sat at {converter_at / 1000:.2f} V")
    if source < SATURATION_MARGIN:
        misses.append(f"stage source MPS {source * 1000:.0f} mV above Vds,sat at {source_at / 1000:.2f} V")
    return Verdict(corner, vdd, values, misses)


# Supply current summary
def summarize_current(currents, low=LOW, high=HIGH):
    read = {mv: value for mv, value in currents.items() if value is not None and np.isfinite(value)}
    unread = sorted(set(currents) - set(read))
    ends = (millivolts(low), millivolts(high))
    values = {"low": read.get(ends[0]), "high": read.get(ends[1]), "largest": None, "largest_at": None}
    notes = []
    absent = [mv for mv in ends if mv not in currents]
    if absent:
        notes.append("no point at VCTRL " + ", ".join(f"{mv / 1000:.2f}" for mv in absent) + " V")
    if unread:
        notes.append("no current at VCTRL " + ", ".join(f"{mv / 1000:.2f}" for mv in unread) + " V")

    # Name the largest only when every point was read, lowest VCTRL on a tie
    if read and not unread:
        at = max(sorted(read), key=read.get)
        values["largest"], values["largest_at"] = read[at], at
    return values, notes


# Tables
def microamps(value, width):
    return f"{'-':>{width}s}" if value is None else f"{value * 1e6:{width}.1f}"


def print_points(points, margins, folder):
    print("\nsweep points (margins above Vds,sat, loop node held at the clamp level)")
    print(f"  {'corner':8s} {'VDD V':>5s} {'VCTRL V':>7s} {'f MHz':>8s} {'rise %':>7s} {'IDD uA':>7s} "
          f"{'MNV mV':>7s} {'MPS mV':>7s} {'run ns':>6s} {'time s':>6s}  note")
    rows = []
    previous = {}
    for point in sorted(points, key=lambda p: (p.corner.name, p.vdd, p.vctrl_mv)):
        key = (point.corner.name, point.vdd)
        conv, source = margins.get(key, {}).get(point.vctrl_mv, (None, None))
        rise = None
        if point.frequency and previous.get(key):
            rise = (point.frequency / previous[key] - 1) * 100
        previous[key] = point.frequency
        frequency = "-" if point.frequency is None else f"{point.frequency / 1e6:8.2f}"
        rise_text = "-" if rise is None else f"{rise:7.1f}"
        conv_text = "-" if conv is None else f"{conv * 1000:7.0f}"
        source_text = "-" if source is None else f"{source * 1000:7.0f}"
        print(f"  {point.corner.name:8s} {point.vdd:5.2f} {point.vctrl_mv / 1000:7.2f} {frequency:>8s} "
              f"{rise_text:>7s} {microamps(point.current, 7)} {conv_text:>7s} {source_text:>7s} "
              f"{point.length * 1e9:6.0f} {point.seconds:6.1f}  {point.error}")
        rows.append([point.corner.name, point.vdd, point.vctrl_mv / 1000,
                     "" if point.frequency is None else point.frequency / 1e6,
                     "" if point.current is None else point.current * 1e6,
                     "" if conv is None else conv * 1000, "" if source is None else source * 1000, point.error])

    # Keep the points for later reading
    with open(folder / "points.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "vdd", "vctrl", "freq_mhz", "idd_ua", "converter_mv", "source_mv", "error"])
        writer.writerows(rows)


def print_currents(summaries):
    print("\nsupply current in uA, mean of Vsupply over whole periods of n1 (reported, no limit)")
    print(f"  {'corner':8s} {'VDD V':>5s} {f'{LOW:.2f} V':>9s} {f'{HIGH:.2f} V':>9s} {'largest':>8s} "
          f"{'at VCTRL V':>10s}  note")
    for (corner, vdd), (values, notes) in summaries.items():
        where = "-" if values["largest_at"] is None else f"{values['largest_at'] / 1000:.2f}"
        print(f"  {corner:8s} {vdd:5.2f} {microamps(values['low'], 9)} {microamps(values['high'], 9)} "
              f"{microamps(values['largest'], 8)} {where:>10s}  {'; '.join(notes)}")


def print_verdicts(verdicts):
    print(f"\nVCTRL {LOW:.2f} to {HIGH:.2f} V in {STEP * 1000:.0f} mV steps: every step at least "
          f"{MIN_RISE * 100:.0f}%, f({HIGH:.2f})/f({LOW:.2f}) at least {MIN_CHANGE}, MNV and MPS at least "
          f"{SATURATION_MARGIN * 1000:.0f} mV above Vds,sat")
    print(f"  {'corner':8s} {'VDD V':>5s} {'f low':>8s} {'f high':>8s} {'change':>6s} {'least rise %':>16s} "
          f"{'MNV mV':>13s} {'MPS mV':>13s}  result")
    for verdict in verdicts:
        v = verdict.values
        if v:
            numbers = (f"{v['f_low']:8.2f} {v['f_high']:8.2f} {v['change']:6.2f} "
                       f"{v['rise']:8.1f} at {v['rise_at']:.2f} {v['converter']:5.0f} at {v['converter_at']:.2f} "
                       f"{v['source']:5.0f} at {v['source_at']:.2f}")
        else:
            numbers = f"{'-':>8s} {'-':>8s} {'-':>6s} {'-':>16s} {'-':>13s} {'-':>13s}"
        result = "pass" if verdict.passed else "MISS: " + "; ".join(verdict.misses)
        print(f"  {verdict.corner:8s} {verdict.vdd:5.2f} {numbers}  {result}")


# Command line
def main(argv=None):
    parser = check_parser("python3 -m rimos.tuning", BUILD / "tuning")
    parser.add_argument("--span", nargs=2, type=float, metavar=("LOW", "HIGH"),
                        help=f"VCTRL span to simulate, default {LOW} to {HIGH} V")
    args = parser.parse_args(argv)

    # Read the design and the corners
    try:
        design = Design.read(args.netlist)
        corners = pick_corners(load_corners(), args.corner)
        probes = margin_probes(design)
    except CheckError as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 2
    cases = pick_supplies(corners, args.vdd, SUPPLY_SCALES)
    if not cases:
        print("tuning: no corner and supply left to run", file=sys.stderr)
        return 2
    low, high = args.span or (LOW, HIGH)
    steps = grid(low, high)

    # Plan one DC sweep and one transient a point
    build = Path(args.build)
    sweeps, points = {}, []
    for corner, vdd in cases:
        folder = build / f"{corner.name}_{vdd:.2f}"
        sweeps[corner.name, vdd] = harness_dc(design, corner, vdd, folder,
                                              [name for pair in probes.values() for name in pair],
                                              source="Vcontrol", start=steps[0] / 1000, stop=steps[-1] / 1000,
                                              increment=STEP, kind="margins")
        for mv in steps:
            point = Point(corner, vdd, mv, folder, design, name=f"f{mv:04d}_{corner.name}_{vdd:.2f}")
            points.append(point)

    # Run the longest points first
    started = time.monotonic()
    ordered = sorted(points, key=lambda point: point.vctrl_mv)
    run_all(list(sweeps.values()), args.jobs)
    run_all(ordered, args.jobs, action=measure)
    print(f"all runs done in {time.monotonic() - started:.0f} s")

    # Read the margins
    margins, verdicts = {}, []
    for key, run in sweeps.items():
        try:
            if run.error:
                raise CheckError(f"{run.name}: {run.error}")
            margins[key] = margins_from(run.table, probes)
        except CheckError as error:
            verdicts.append(Verdict(key[0], key[1], {}, [f"void, {error}"]))

    # Judge every corner and supply
    for corner, vdd in cases:
        if (corner.name, vdd) not in margins:
            continue
        frequencies = {point.vctrl_mv: point.frequency for point in points
                       if point.corner is corner and point.vdd == vdd and not point.error}
        verdicts.append(judge_sweep(corner.name, vdd, frequencies, margins[corner.name, vdd]))

    # Sum up the supply current of every corner and supply
    summaries = {}
    for corner, vdd in cases:
        currents = {point.vctrl_mv: point.current for point in points if point.corner is corner and point.vdd == vdd}
        summaries[corner.name, vdd] = summarize_current(currents)

    build.mkdir(parents=True, exist_ok=True)
    print_points(points, margins, build)
    print_currents(summaries)
    print_verdicts(verdicts)
    failed = sum(not verdict.passed for verdict in verdicts)
    print(f"\ntuning: {len(verdicts) - failed} passed, {failed} failed")
    return 1 if failed or not verdicts else 0


if __name__ == "__main__":
    sys.exit(main())
