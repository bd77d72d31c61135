# Synthetic bench waveforms
from pathlib import Path

import numpy as np

COLUMNS = ("time", "v(vdd)", "v(x1.n1)", "v(out1)", "v(out2)", "v(out3)", "i(vsupply)")
HERE = Path(__file__).resolve().parent


def time_axis(stop, step=20e-12, breaks=()):
    """Uneven steps between half and one and a half times step, as ngspice takes, with samples at stop and breaks."""
    steps = step * (1 + 0.5 * np.sin(np.arange(int(stop / step) + 2) * 0.7))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.union1d(time[time < stop], [*breaks, stop])


def square(time, frequency, duty, low, high, delay=0.0, edge=100e-12):
    """Trapezoid wave whose mid-level crossings sit exactly at delay + k/f (rise) and duty later (fall)."""
    period = 1 / frequency
    phase = np.mod(time - delay + edge, period) - edge
    corners = [-edge, -edge / 2, edge / 2, duty * period - edge / 2, duty * period + edge / 2, period - edge]
    levels = [low, low, high, high, low, low]
    return np.interp(phase, corners, levels)


def supply(time, level, ramp):
    return np.interp(time, [0, ramp], [0, level])


def write(folder, name, time, columns):
    """Write one file in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = np.column_stack([time] + [columns[column] for column in COLUMNS[1:]])
    lines = [" ".join(f"{column:<15s}" for column in COLUMNS)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in table]
    (folder / name).write_text("\n".join(lines) + "\n")
    return folder / name


def oscillation(time, frequency, level=1.8, duties=(50, 50, 50), swings=(1.8, 1.8, 1.8), current=60e-6, ramp=2e-9):
    """Settled ring: n1 from 0.02 to 0.8 V, three outputs 120 degrees apart, a supply current with a ripple."""
    period = 1 / frequency
    columns = {"v(vdd)": supply(time, level, ramp), "v(x1.n1)": square(time, frequency, 0.5, 0.02, 0.8, edge=400e-12)}
    for number, (duty, swing) in enumerate(zip(duties, swings), start=1):
        columns[f"v(out{number})"] = square(time, frequency, duty / 100, 0, swing, delay=(number - 1) * period / 3)
    columns["i(vsupply)"] = -(current + 0.5 * current * np.sin(2 * np.pi * frequency * time))
    return columns


def starting_output(time, frequency, start, level=1.8, low=0.0, high=None, early=None, end=None):
    """Output held low until start, then a square wave from low to high, held low again from end.

    early = (frequency, low, high) gives an oscillation before start instead.
    """
    high = level if high is None else high
    value = square(time, frequency, 0.5, low, high, delay=start)
    before = np.zeros_like(time) if early is None else square(time, early[0], 0.5, early[1], early[2])
    value = np.where(time < start, before, value)
    return value if end is None else np.where(time < end, value, 0.0)


def startup(time, outputs, level=1.8, ramp=20e-9):
    """Columns of a start-up run with the three given outputs."""
    columns = {"v(vdd)": supply(time, level, ramp), "v(x1.n1)": 0.4 * outputs[0] / level, "i(vsupply)": np.full_like(time, -50e-6)}
    columns |= {f"v(out{number})": output for number, output in enumerate(outputs, start=1)}
    return columns
