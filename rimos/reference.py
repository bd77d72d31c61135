# Reference ring of linear transconductances
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import poles
from .design import ROOT
from .startcheck import CheckError, Run, read_table, rising_crossings, simulate

# Ring Oscillator note, section 2
NOTE_STAGES = 3
NOTE_GM = 1.0
NOTE_GO = 0.1
NOTE_CO = 1e-9
NOTE_KICK = 1e-3
NOTE_PRINTED_PERIOD = 72.3e-9
NOTE_NETLIST = ROOT / "tests" / "fixtures" / "ring_oscillator_note.spice"
BUILD = ROOT / "build" / "reference"

# Run length, step and skipped start, in units of Co/gm
# The period is 4*pi/sqrt(3) = 7.255 such units for three stages, whatever go is,
# so the window holds the same number of periods when gm or Co change.
STEP_UNITS = 0.1
STOP_UNITS = 100
SKIP_UNITS = 20

NODE = "a1"
LEVEL_FILE = "level.txt"
MIN_PERIODS = 3
TOLERANCE = 0.02

# Rate limit, 5 % of the larger of the predicted rate and 0.5 % of the angular frequency
# A ring near its start-up condition changes its envelope by only a few percent over the run, so
# a limit on the rate alone would ask for more than the integration resolves. The floor leaves
# ten times the largest rate error of the near-marginal rings in the tests.
RATE_TOLERANCE = 0.05
RATE_FLOOR = 0.005

# Smallest peak counted, ten times ngspice's default vntol of 1 uV
SWING_FLOOR = 10e-6


@dataclass
class Envelope:
    level: float
    period: float
    periods: int
    rate: float


@dataclass
class Row:
    label: str
    period: float
    periods: int = 0
    compared_with: float = 0.0
    rate: float | None = None
    predicted_rate: float | None = None
    frequency: float = 0.0
    level: float | None = None

    @property
    def deviation(self):
        return self.period / self.compared_with - 1 if self.compared_with else None

    @property
    def simulated(self):
        return self.periods > 0

    @property
    def rate_limit(self):
        return rate_limit(self.predicted_rate, self.frequency)

    @property
    def rate_deviation(self):
        if self.rate is None or not self.predicted_rate:
            return None
        return (self.rate - self.predicted_rate) / abs(self.predicted_rate)


# Formulas
def phase_only_period(stages, go, co):
    # Each stage turns the phase by pi/N at go*tan(pi/N)/Co, equation 12 for three stages
    return 2 * math.pi * co / (go * math.tan(math.pi / stages))


def phase_only_label(stages):
    formula = "2*pi*Co/(sqrt(3)*go)" if stages == 3 else "2*pi*Co/(go*tan(pi/N))"
    return f"phase only, {formula}"


def time_unit(gm, co):
    return co / gm


def rate_limit(predicted, frequency, tolerance=RATE_TOLERANCE, floor=RATE_FLOOR):
    return tolerance * max(abs(predicted), floor * frequency)


def startup_line(stages, gm, go, co):
    sign = ">" if poles.starts(stages, gm, go, co) else "<="
    verdict = "starts" if sign == ">" else "does not start"
    return f"gm*cos(pi/{stages}) {gm * math.cos(math.pi / stages):.6g} S {sign} go {go:.6g} S, {verdict}"


# Decks
def control_block(analysis, output):
    # Write the operating point ahead of the transient, since its v(a1) is the level the ring
    # settles to or grows away from with Iinit applied
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "op", f"wrdata {LEVEL_FILE} v({NODE})", analysis,
            f"wrdata {output} v({NODE})", ".endc", ".end", ""]


def ring_deck(gm, go, co, stages=NOTE_STAGES, kick=NOTE_KICK, output="ring.txt"):
    poles.check(stages, gm, go, co)
    if not go > 0:
        raise poles.PoleError(f"go must be positive for the stage resistor, not {go!r}")
    unit = time_unit(gm, co)
    nodes = [f"a{index}" for index in range(1, stages + 1)]
    lines = [
        f"* rimos reference ring, {stages} linear transconductance stages",
        ".subckt stage in out",
        f"G1 out 0 in 0 {gm:.6g}",
        f"Co out 0 {co:.6g}",
        f"ro out 0 {1 / go:.6g}",
        ".ends stage",
    ]
    lines += [f"X{index + 1} {nodes[index]} {nodes[(index + 1) % stages]} stage" for index in range(stages)]
    lines.append(f"Iinit {NODE} 0 {kick:.6g}")
    lines += control_block(f"tran {STEP_UNITS * unit:.6g} {STOP_UNITS * unit:.6g} uic", output)
    return "\n".join(lines)


def note_deck(text, output="note.txt"):
    lines = ["* rimos wrapper of the Ring Oscillator note's netlist"]
    found_tran = False
    for line in text.splitlines():
        card = line.strip().lower()

        # Drop the copy's end card, since ngspice reads nothing after it
        if card == ".end":
            break

        # Comment out the bare .dc, which ngspice rejects as bad syntax
        if card == ".dc":
            lines.append(f"* {line}")
            continue

        # Comment out .plot, which would rerun the transient after the control block
        if card.startswith(".plot"):
            lines.append(f"* {line}")
            continue

        found_tran = found_tran or bool(re.match(r"\.tran\b", card))
        lines.append(line)
    else:
        raise CheckError("note's netlist has no .end card")
    if not found_tran:
        raise CheckError("note's netlist has no .tran card")

    lines += control_block("run", output)
    return "\n".join(lines)


# Measurement
def rising_period(time, wave, start, minimum=MIN_PERIODS, level=0.0, stop=math.inf):
    """Mean period between the rising crossings of level from start to stop, and how many periods it spans."""
    keep = (time >= start) & (time <= stop)
    crossings = rising_crossings(time[keep], wave[keep], level)
    name = "zero crossings" if level == 0 else f"crossings of {level:.4g} V"
    if len(crossings) < minimum + 1:
        raise CheckError(f"{len(crossings)} rising {name} after {start * 1e9:.4g} ns, "
                         f"need {minimum + 1} for {minimum} periods")
    periods = len(crossings) - 1
    return (crossings[-1] - crossings[0]) / periods, periods


def vertex(time, wave):
    # Fit a parabola through three samples round a peak
    a, b, c = np.polyfit(time - time[1], wave, 2)
    if not a < 0:
        return time[1], wave[1]
    return time[1] - b / (2 * a), c - b * b / (4 * a)


def lobes(time, wave, level):
    """Falling crossing, peak time and peak height above level of every whole lobe above level."""
    below = wave < level
    rises = np.nonzero(below[:-1] & ~below[1:])[0]
    falls = np.nonzero(~below[:-1] & below[1:])[0]
    if len(rises):
        falls = falls[falls > rises[0]]
    count = min(len(rises), len(falls))

    # Find each lobe's highest sample and refine it
    ends, peak_times, heights = [], [], []
    for rise, fall in zip(rises[:count], falls[:count]):
        top = rise + 1 + np.argmax(wave[rise + 1:fall + 1])
        peak_time, peak = vertex(time[top - 1:top + 2], wave[top - 1:top + 2] - level)
        fraction = (wave[fall] - level) / (wave[fall] - wave[fall + 1])
        ends.append(time[fall] + fraction * (time[fall + 1] - time[fall]))
        peak_times.append(peak_time)
        heights.append(peak)
    return np.array(ends), np.array(peak_times), np.array(heights)


def longest_run(flags):
    best_first, best_count, first = 0, 0, None
    for index, flag in enumerate(list(flags) + [False]):
        if flag and first is None:
            first = index
        elif not flag and first is not None:
            if index - first > best_count:
                best_first, best_count = first, index - first
            first = None
    return best_first, best_count


def measure(time, wave, start, level, minimum=MIN_PERIODS, floor=SWING_FLOOR):
    """Period and envelope rate of the wave about level, from its whole lobes after start."""
    keep = time >= start
    time, wave = time[keep], wave[keep]
    ends, peak_times, heights = lobes(time, wave, level)

    # Count the longest run of lobes that stand clear of the floor
    first, count = longest_run(heights >= floor)
    if count < minimum + 1:
        raise CheckError(f"{count} of {len(heights)} whole lobes after {start * 1e9:.4g} ns peak at least "
                         f"{floor * 1e6:g} uV above the settling level of {level:.4g} V, "
                         f"need {minimum + 1} for {minimum} periods")
    last = first + count - 1

    # Time the rising crossings that open the counted lobes
    begin = ends[first - 1] if first > 0 else start
    period, periods = rising_period(time, wave, begin, minimum, level, stop=ends[last])

    # Fit the logarithm of the peak heights
    rate = np.polyfit(peak_times[first:last + 1], np.log(heights[first:last + 1]), 1)[0]
    return Envelope(level, period, periods, float(rate))


def read_level(path, node=NODE):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no operating point written")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    column = f"v({node})"
    header = [word.lower() for word in rows[0]] if rows else []
    if len(rows) != 2 or column not in header or len(rows[1]) != len(header):
        raise CheckError(f"{path}: not a header and one row holding {column}")
    try:
        level = float(rows[1][header.index(column)])
    except ValueError as error:
        raise CheckError(f"{path}: unreadable number ({error})") from error
    if not math.isfinite(level):
        raise CheckError(f"{path}: non-finite level")
    return level


def envelope_from(path, start, level, node=NODE):
    table = read_table(path, [f"v({node})"])
    if table["scale"][-1] <= start:
        raise CheckError(f"{path}: run ends at {table['scale'][-1] * 1e9:.4g} ns, before the window at {start * 1e9:.4g} ns")
    return measure(table["scale"], table[f"v({node})"], start, level)


# Runs
def run_deck(name, folder, deck, output):
    run = simulate(Run(name, Path(folder), deck, output))
    print(f"  ran {name} in {run.seconds:.2f} s", flush=True)
    if run.error:
        raise CheckError(f"{name}: {run.error} (log in {run.folder / 'ngspice.log'})")
    return run


def simulate_ring(folder, gm=NOTE_GM, go=NOTE_GO, co=NOTE_CO, stages=NOTE_STAGES):
    run = run_deck("ring", folder, ring_deck(gm, go, co, stages), "ring.txt")
    level = read_level(run.folder / LEVEL_FILE)
    return envelope_from(run.table, SKIP_UNITS * time_unit(gm, co), level)


def simulate_note(folder, netlist=NOTE_NETLIST):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CheckError(f"note's netlist not found: {netlist}")
    deck = note_deck(netlist.read_text(encoding="utf-8"))
    run = run_deck("note", folder, deck, "note.txt")
    level = read_level(run.folder / LEVEL_FILE)
    return envelope_from(run.table, SKIP_UNITS * time_unit(NOTE_GM, NOTE_CO), level)


# Comparison
def simulated_row(label, envelope, values):
    return Row(label, envelope.period, envelope.periods, poles.startup_period(*values), envelope.rate,
               poles.growth_rate(*values), poles.startup_frequency(*values), envelope.level)


def formula_row(label, values):
    return Row(label, poles.startup_period(*values), rate=poles.growth_rate(*values))


def compare(build=BUILD, gm=NOTE_GM, go=NOTE_GO, co=NOTE_CO, stages=NOTE_STAGES, netlist=NOTE_NETLIST):
    build = Path(build)
    print(f"reference: simulating in {build}", flush=True)
    ring = simulate_ring(build / "ring", gm, go, co, stages)
    note = simulate_note(build / "note", netlist)

    values = (stages, gm, go, co)
    note_values = (NOTE_STAGES, NOTE_GM, NOTE_GO, NOTE_CO)
    pole_period = poles.startup_period(*values)
    note_pole_period = poles.startup_period(*note_values)
    rows = [
        simulated_row("simulated, rimos deck", ring, values),
        simulated_row("simulated, note's netlist", note, note_values),
        formula_row("pole formula (poles.startup_period)", values),
    ]
    if note_values != values:
        rows.append(formula_row("pole formula at the note's values", note_values))
    rows += [
        Row("printed in the note, section 2", NOTE_PRINTED_PERIOD, 0, note_pole_period),
        Row(phase_only_label(stages), phase_only_period(stages, go, co), 0, pole_period),
    ]
    return rows


def judge(row, tolerance=TOLERANCE):
    """What a simulated row misses: its period, the sign of its rate and the rate itself."""
    problems = []
    if abs(row.deviation) > tolerance:
        problems.append(f"period is {row.deviation * 100:+.2f}% off the pole formula, limit {tolerance * 100:g}%")
    if np.sign(row.rate) != np.sign(row.predicted_rate):
        problems.append(f"envelope {envelope_word(row.rate)} at {row.rate * 1e-6:.4g} 1/us, the poles predict "
                        f"it {envelope_word(row.predicted_rate)} at {row.predicted_rate * 1e-6:.4g} 1/us")
    error = row.rate - row.predicted_rate
    if abs(error) > row.rate_limit:
        problems.append(f"rate {row.rate * 1e-6:.4g} 1/us is {error * 1e-6:+.4g} 1/us off the pole formula, "
                        f"limit {row.rate_limit * 1e-6:.4g} 1/us")
    return problems


def failures(rows, tolerance=TOLERANCE):
    return [(row, problem) for row in rows if row.simulated for problem in judge(row, tolerance)]


# Table
def envelope_word(rate):
    return "grows" if rate > 0 else "decays" if rate < 0 else "holds"


def percent(value, width):
    return f"{value * 100:+{width - 1}.2f}%" if value is not None else ""


def print_table(rows, gm=NOTE_GM, go=NOTE_GO, co=NOTE_CO, stages=NOTE_STAGES):
    print(f"reference ring: {stages} stages, gm {gm:g} S, go {go:g} S, Co {co:g} F")
    values = (stages, gm, go, co)
    note_values = (NOTE_STAGES, NOTE_GM, NOTE_GO, NOTE_CO)
    if values != note_values:
        print(f"the note's rows stay at its own values: {NOTE_STAGES} stages, gm {NOTE_GM:g} S, "
              f"go {NOTE_GO:g} S, Co {NOTE_CO:g} F")
    print(f"start-up, rimos deck: {startup_line(*values)}")
    print(f"start-up, note's netlist: {startup_line(*note_values)}")
    print(f"period of {NODE.upper()} from its rising crossings of the settling level, "
          f"rate from its peaks above that level")

    # List periods and rates
    print(f"  {'source':38s} {'period ns':>10s} {'periods':>8s} {'vs poles':>9s} {'level V':>10s} "
          f"{'rate 1/us':>10s} {'vs poles':>9s} {'limit':>7s} {'envelope':>8s}")
    for row in rows:
        periods = f"{row.periods:8d}" if row.simulated else ""
        level = f"{row.level:10.4g}" if row.level is not None else ""
        rate = f"{row.rate * 1e-6:10.4g}" if row.rate is not None else ""
        limit = f"±{row.rate_limit / abs(row.predicted_rate) * 100:.2f}%" if row.simulated and row.predicted_rate else ""
        word = envelope_word(row.rate) if row.rate is not None else ""
        print(f"  {row.label:38s} {row.period * 1e9:10.4g} {periods:8s} {percent(row.deviation, 9):9s} {level:10s} "
              f"{rate:10s} {percent(row.rate_deviation, 9):9s} {limit:>7s} {word:>8s}".rstrip())
