# Reference ring of linear transconductances
import math
import re
from dataclasses import dataclass
from pathlib import Path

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
MIN_PERIODS = 3
TOLERANCE = 0.02


@dataclass
class Row:
    label: str
    period: float
    periods: int = 0
    compared_with: float = 0.0

    @property
    def deviation(self):
        return self.period / self.compared_with - 1 if self.compared_with else None

    @property
    def simulated(self):
        return self.periods > 0


# Formulas
def phase_only_period(stages, go, co):
    # Each stage turns the phase by pi/N at go*tan(pi/N)/Co, equation 12 for three stages
    return 2 * math.pi * co / (go * math.tan(math.pi / stages))


def phase_only_label(stages):
    formula = "2*pi*Co/(sqrt(3)*go)" if stages == 3 else "2*pi*Co/(go*tan(pi/N))"
    return f"phase only, {formula}"


def time_unit(gm, co):
    return co / gm


# Decks
def control_block(analysis, output):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", analysis,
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
def rising_period(time, wave, start, minimum=MIN_PERIODS):
    """Mean period between the rising zero crossings after start, and how many periods it spans."""
    keep = time >= start
    crossings = rising_crossings(time[keep], wave[keep], 0.0)
    if len(crossings) < minimum + 1:
        raise CheckError(f"{len(crossings)} rising zero crossings after {start * 1e9:.4g} ns, "
                         f"need {minimum + 1} for {minimum} periods")
    periods = len(crossings) - 1
    return (crossings[-1] - crossings[0]) / periods, periods


def period_from(path, start, node=NODE):
    table = read_table(path, [f"v({node})"])
    if table["scale"][-1] <= start:
        raise CheckError(f"{path}: run ends at {table['scale'][-1] * 1e9:.4g} ns, before the window at {start * 1e9:.4g} ns")
    return rising_period(table["scale"], table[f"v({node})"], start)


# Runs
def run_deck(name, folder, deck, output):
    run = simulate(Run(name, Path(folder), deck, output))
    print(f"  ran {name} in {run.seconds:.2f} s", flush=True)
    if run.error:
        raise CheckError(f"{name}: {run.error} (log in {run.folder / 'ngspice.log'})")
    return run.table


def simulate_ring(folder, gm=NOTE_GM, go=NOTE_GO, co=NOTE_CO, stages=NOTE_STAGES):
    table = run_deck("ring", folder, ring_deck(gm, go, co, stages), "ring.txt")
    return period_from(table, SKIP_UNITS * time_unit(gm, co))


def simulate_note(folder, netlist=NOTE_NETLIST):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CheckError(f"note's netlist not found: {netlist}")
    deck = note_deck(netlist.read_text(encoding="utf-8"))
    table = run_deck("note", folder, deck, "note.txt")
    return period_from(table, SKIP_UNITS * time_unit(NOTE_GM, NOTE_CO))


# Comparison
def compare(build=BUILD, gm=NOTE_GM, go=NOTE_GO, co=NOTE_CO, stages=NOTE_STAGES, netlist=NOTE_NETLIST):
    build = Path(build)
    print(f"reference: simulating in {build}", flush=True)
    ring_period, ring_periods = simulate_ring(build / "ring", gm, go, co, stages)
    note_period, note_periods = simulate_note(build / "note", netlist)

    pole_period = poles.startup_period(stages, gm, go, co)
    note_pole_period = poles.startup_period(NOTE_STAGES, NOTE_GM, NOTE_GO, NOTE_CO)
    rows = [
        Row("simulated, rimos deck", ring_period, ring_periods, pole_period),
        Row("simulated, note's netlist", note_period, note_periods, note_pole_period),
        Row("pole formula (poles.startup_period)", pole_period),
    ]
    if note_pole_period != pole_period:
        rows.append(Row("pole formula at the note's values", note_pole_period))
    rows += [
        Row("printed in the note, section 2", NOTE_PRINTED_PERIOD, 0, note_pole_period),
        Row(phase_only_label(stages), phase_only_period(stages, go, co), 0, pole_period),
    ]
    return rows


def failures(rows, tolerance=TOLERANCE):
    return [row for row in rows if row.simulated and abs(row.deviation) > tolerance]


def print_table(rows, gm=NOTE_GM, go=NOTE_GO, co=NOTE_CO, stages=NOTE_STAGES):
    print(f"reference ring: {stages} stages, gm {gm:g} S, go {go:g} S, Co {co * 1e9:g} nF, "
          f"period of {NODE.upper()} from its rising zero crossings")
    if (stages, gm, go, co) != (NOTE_STAGES, NOTE_GM, NOTE_GO, NOTE_CO):
        print(f"the note's rows stay at its own values: {NOTE_STAGES} stages, gm {NOTE_GM:g} S, "
              f"go {NOTE_GO:g} S, Co {NOTE_CO * 1e9:g} nF")
    print(f"  {'source':38s} {'period ns':>10s} {'periods':>8s} {'vs poles':>9s}")
    for row in rows:
        periods = f"{row.periods:8d}" if row.simulated else ""
        deviation = f"{row.deviation * 100:+8.2f}%" if row.deviation is not None else ""
        print(f"  {row.label:38s} {row.period * 1e9:10.4g} {periods:8s} {deviation}".rstrip())
