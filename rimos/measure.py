# Bench waveform measurements
import argparse
import os
import sys
from pathlib import Path

import numpy as np

# Columns of the wrdata file of every deck
COLUMNS = ("time", "v(vdd)", "v(x1.n1)", "v(out1)", "v(out2)", "v(out3)", "i(vsupply)")
OUTPUTS = ("v(out1)", "v(out2)", "v(out3)")
PUSH_FILES = ("push_lo.txt", "push_nom.txt", "push_hi.txt")

# Limits of a valid measurement
MIN_PERIODS = 10
# n1 must swing a tenth of VDD, so the crossings of a ring stuck near its
# equilibrium are never timed as an oscillation.
LOOP_SWING = 0.1
PUSH_STEP = 0.1
PUSH_STEP_TOLERANCE = 0.01

# Start-up rules
SETTLED_PERIODS = 5
PERIOD_TOLERANCE = 0.05
LOW_LEVEL = 0.1
HIGH_LEVEL = 0.9
RUN_LENGTH = 3
MIN_WINDOW_NS = 200


class MeasureError(RuntimeError):
    pass


# Reading
def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").split("\n")

    # Check the header against the column list that every deck writes
    header = tuple(lines[0].split())
    if header != COLUMNS:
        raise MeasureError(f"{path}: columns are {' '.join(header) or 'missing'}, expected {' '.join(COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {len(COLUMNS)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    data = np.array(rows)

    # Reject short, non-finite or unordered data
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0) or data[-1, 0] <= data[0, 0]:
        raise MeasureError(f"{path}: time does not increase")
    print(f"measure: read {path.name}, {len(rows)} rows to {data[-1, 0] * 1e9:.4g} ns", file=sys.stderr)
    return {name: data[:, column] for column, name in enumerate(COLUMNS)}


# Waveform primitives
def crossings(time, value, level, rising=True):
    """Times where value passes level, linearly interpolated between samples."""
    below = value < level
    if rising:
        index = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        index = np.flatnonzero(~below[:-1] & below[1:])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def mean_between(time, value, start, stop):
    """Time-weighted mean, since ngspice steps are not uniform."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2 / (stop - start)


def window(waves, start):
    keep = waves["time"] >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no samples after {start * 1e9:.4g} ns")
    return {name: values[keep] for name, values in waves.items()}


def supply_level(waves):
    level = float(np.median(waves["v(vdd)"]))
    if level <= 0:
        raise MeasureError(f"supply is {level:.4g} V in the window")
    return level


# Settled oscillation
def loop_frequency(waves, supply):
    """Frequency of n1 at its own mid-level over whole periods, and the first and last rising crossing."""
    time, loop = waves["time"], waves["v(x1.n1)"]
    swing = loop.max() - loop.min()
    if swing < LOOP_SWING * supply:
        raise MeasureError(f"x1.n1 swings {swing:.4g} V, below {LOOP_SWING * supply:.4g} V, so the loop is not oscillating")
    rises = crossings(time, loop, (loop.max() + loop.min()) / 2)
    if len(rises) < MIN_PERIODS + 1:
        raise MeasureError(f"x1.n1 has {max(len(rises) - 1, 0)} whole periods in the window, fewer than {MIN_PERIODS}")
    return (len(rises) - 1) / (rises[-1] - rises[0]), rises[0], rises[-1]


def duty_cycle(time, value, level, name):
    rises = crossings(time, value, level)
    falls = crossings(time, value, level, rising=False)
    if len(rises) < MIN_PERIODS + 1:
        raise MeasureError(f"{name} has {max(len(rises) - 1, 0)} whole periods at {level:.4g} V, fewer than {MIN_PERIODS}")

    # Pair each period with the fall inside it
    high = 0.0
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise MeasureError(f"{name} crosses {level:.4g} V falling {len(inside)} times in the period at {start * 1e9:.4g} ns")
        high += inside[0] - start
    return 100 * high / (rises[-1] - rises[0])


def worst_duty(duties):
    """Index of the duty cycle farthest from 50%, the first on a tie."""
    return int(np.argmax([abs(duty - 50) for duty in duties]))


def measure_tran(folder, start):
    waves = window(read_waves(Path(folder) / "tran.txt"), start)
    supply = supply_level(waves)
    frequency, first, last = loop_frequency(waves, supply)
    figures = {"freq_mhz": frequency / 1e6, "idd_ua": -mean_between(waves["time"], waves["i(vsupply)"], first, last) * 1e6}

    # Duty at half supply
    duties = [duty_cycle(waves["time"], waves[name], supply / 2, name) for name in OUTPUTS]
    figures["duty_pct"] = duties[worst_duty(duties)]
    figures |= {f"duty_pct_{number}": duty for number, duty in enumerate(duties, start=1)}

    # Output swing
    swings = [float(waves[name].max() - waves[name].min()) for name in OUTPUTS]
    figures["out_swing_v"] = min(swings)
    figures |= {f"out_swing_v_{number}": swing for number, swing in enumerate(swings, start=1)}
    return figures


# Supply pushing
def pushing(frequencies, supplies):
    """Both half-range slopes in %/V relative to the nominal frequency, and the larger magnitude."""
    low, nominal, high = frequencies
    supply_low, supply_nominal, supply_high = supplies
    slopes = ((nominal - low) / (supply_nominal - supply_low) / nominal * 100,
              (high - nominal) / (supply_high - supply_nominal) / nominal * 100)
    return slopes, max(abs(slope) for slope in slopes)


def measure_push(folder, start):
    frequencies, supplies = [], []
    for name in PUSH_FILES:
        waves = window(read_waves(Path(folder) / name), start)
        supplies.append(supply_level(waves))
        frequencies.append(loop_frequency(waves, supplies[-1])[0])

    # Check the three supplies, to avoid a slope over a step that never happened
    for supply, step in ((supplies[0], -PUSH_STEP), (supplies[2], PUSH_STEP)):
        if abs(supply / supplies[1] - 1 - step) > PUSH_STEP_TOLERANCE:
            raise MeasureError(f"supply {supply:.4g} V is not {1 + step:g} times the nominal {supplies[1]:.4g} V")

    slopes, worst = pushing(frequencies, supplies)
    figures = {f"f_{name}_mhz": frequency / 1e6 for name, frequency in zip(("lo", "nom", "hi"), frequencies)}
    figures |= {"slope_lo_pct_per_v": slopes[0], "slope_hi_pct_per_v": slopes[1], "pushing_pct_per_v": worst}
    return figures


# Start-up
def ramp_end(waves):
    """First time the supply reaches its final level."""
    supply = waves["v(vdd)"]
    if supply[-1] <= 0:
        raise MeasureError(f"supply ends at {supply[-1]:.4g} V")
    return float(waves["time"][np.argmax(supply >= supply[-1] * (1 - 1e-4))])


def start_time(time, value, supply, stop):
    """Start of the first of RUN_LENGTH full-swing periods near the settled period, or None."""
    rises = crossings(time, value, supply / 2)
    if len(rises) < SETTLED_PERIODS + 1:
        return None
    periods = np.diff(rises)

    # Judge each period's swing
    full = np.zeros(len(periods), dtype=bool)
    for index, (begin, end) in enumerate(zip(rises[:-1], rises[1:])):
        inside = value[(time >= begin) & (time <= end)]
        full[index] = len(inside) > 0 and inside.min() < LOW_LEVEL * supply and inside.max() > HIGH_LEVEL * supply

    # Take the settled period from the last periods, which must still run to the end
    settled = float(np.median(periods[-SETTLED_PERIODS:]))
    near = np.abs(periods / settled - 1) <= PERIOD_TOLERANCE
    if not np.all(full[-SETTLED_PERIODS:] & near[-SETTLED_PERIODS:]) or stop - rises[-1] > 2 * settled:
        return None

    good = full & near
    for index in range(len(periods) - RUN_LENGTH + 1):
        if np.all(good[index:index + RUN_LENGTH]):
            return float(rises[index])
    return None


def low_level(time, value, supply):
    """Highest low level of the last settled periods as a fraction of supply, or the final quarter's lowest value."""
    rises = crossings(time, value, supply / 2)
    if len(rises) < SETTLED_PERIODS + 1:
        tail = time >= time[-1] - (time[-1] - time[0]) / 4
        return float(value[tail].min()) / supply
    lows = [value[(time >= begin) & (time <= end)].min() for begin, end in zip(rises[-SETTLED_PERIODS - 1:-1], rises[-SETTLED_PERIODS:])]
    return float(max(lows)) / supply


def measure_startup(folder):
    waves = read_waves(Path(folder) / "startup.txt")
    begin = ramp_end(waves)
    waves = window(waves, begin)
    time, supply = waves["time"], supply_level(waves)
    length = (time[-1] - begin) * 1e9
    if length < MIN_WINDOW_NS:
        raise MeasureError(f"window after the ramp is {length:.4g} ns, shorter than {MIN_WINDOW_NS} ns")

    # Print the window length for an output that never settles
    times = []
    for name in OUTPUTS:
        started = start_time(time, waves[name], supply, time[-1])
        if started is None:
            print(f"measure: {name} shows no settled full-swing oscillation", file=sys.stderr)
        times.append(length if started is None else (started - begin) * 1e9)

    figures = {"t_osc_ns": max(times)}
    figures |= {f"t_osc_ns_{number}": value for number, value in enumerate(times, start=1)}

    # Settled low level of each output, the highest of the three first
    lows = [100 * low_level(time, waves[name], supply) for name in OUTPUTS]
    figures["low_pct"] = max(lows)
    figures |= {f"low_pct_{number}": value for number, value in enumerate(lows, start=1)}
    return figures


# Command line
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rimos.measure", description="Measure the figures of a bench from its waveforms.")
    parser.add_argument("bench", choices=("tran", "push", "startup"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="folder of the waveform files (default $SIGNOFF_DIR)")
    parser.add_argument("--from-ns", type=float, default=100, help="start of the measuring window of tran and push")
    args = parser.parse_args(argv)
    if not args.dir:
        print("measure: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        if args.bench == "startup":
            figures = measure_startup(args.dir)
        else:
            figures = {"tran": measure_tran, "push": measure_push}[args.bench](args.dir, args.from_ns * 1e-9)
    except MeasureError as error:
        print(f"measure: {args.bench} failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
