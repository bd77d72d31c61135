# Reference ring against the pole formula
import math

import numpy as np
import pytest

from rimos import cli, poles, reference
from rimos.design import ROOT
from rimos.startcheck import CheckError, Run, simulate

CASES = ROOT / "tests" / "cases" / "reference"
NOTE_VALUES = (reference.NOTE_STAGES, reference.NOTE_GM, reference.NOTE_GO, reference.NOTE_CO)


def check_against_poles(label, measured, values):
    period, periods = measured
    expected = poles.startup_period(*values)
    print(f"{label}: {period * 1e9:.4f} ns over {periods} periods, poles {expected * 1e9:.4f} ns, "
          f"{(period / expected - 1) * 100:+.2f}%")
    assert periods >= reference.MIN_PERIODS
    assert period == pytest.approx(expected, rel=reference.TOLERANCE)


# Simulated rings
def test_reference_period_matches_poles(tmp_path):
    check_against_poles("rimos deck", reference.simulate_ring(tmp_path / "ring"), NOTE_VALUES)


def test_note_copy_period_matches_poles(tmp_path):
    check_against_poles("note's netlist", reference.simulate_note(tmp_path / "note"), NOTE_VALUES)


@pytest.mark.parametrize("stages, gm, go, co", [
    (3, 2.0, 0.5, 2e-9),
    (3, 1.0, 0.4, 1e-9),
    (5, 1.0, 0.1, 1e-9),
])
def test_other_values_match_poles(tmp_path, stages, gm, go, co):
    measured = reference.simulate_ring(tmp_path / "ring", gm, go, co, stages)
    check_against_poles(f"{stages} stages, gm {gm:g}, go {go:g}, Co {co:g}", measured, (stages, gm, go, co))


def test_note_copy_as_written_stops_at_dc(tmp_path):
    text = reference.NOTE_NETLIST.read_text(encoding="utf-8")
    assert ".dc" in text.splitlines()
    run = simulate(Run("as_written", tmp_path, text, "none.txt"))
    log = (tmp_path / "ngspice.log").read_text()
    print(f"copy as written: {run.error}")
    assert run.error
    assert "Bad syntax" in log and "  .dc" in log


def test_command_prints_the_table(tmp_path, capsys):
    code = cli.main(["reference", "--build", str(tmp_path)])
    output = capsys.readouterr().out
    with capsys.disabled():
        print("\n" + output)
    assert code == 0
    for text in ("simulated, rimos deck", "simulated, note's netlist", "7.255", "72.3", "36.28"):
        assert text in output


# Decks
def test_wrapper_keeps_the_copy_and_comments_out_dc_and_plot():
    text = reference.NOTE_NETLIST.read_text(encoding="utf-8")
    deck = reference.note_deck(text).splitlines()
    copied = text.splitlines()
    assert copied[-2].startswith(".PLOT") and copied[-1] == ".end"
    commented = (".dc", copied[-2])
    assert deck[1:len(copied)] == [f"* {line}" if line in commented else line for line in copied[:-1]]
    assert deck.count(".end") == 1 and deck[-1] == ".end"
    assert deck.index(".control") > deck.index(".tran 0.1e-9 1e-7 uic")


@pytest.mark.parametrize("text, message", [
    ("* ring\n.tran 1n 10n uic\n", "no .end"),
    ("* ring\nIinit A1 0 1e-3\n.end\n", "no .tran"),
])
def test_wrapper_refuses_an_incomplete_copy(text, message):
    with pytest.raises(CheckError, match=message):
        reference.note_deck(text)


def test_ring_deck_follows_the_parameters():
    deck = reference.ring_deck(2.0, 0.25, 3e-9, stages=5)
    assert "G1 out 0 in 0 2" in deck and "Co out 0 3e-09" in deck and "ro out 0 4" in deck
    assert "X5 a5 a1 stage" in deck and "tran 1.5e-10 1.5e-07 uic" in deck


@pytest.mark.parametrize("stages, go", [(4, 0.1), (3, 0.0)])
def test_ring_deck_refuses_bad_values(stages, go):
    with pytest.raises(poles.PoleError):
        reference.ring_deck(1.0, go, 1e-9, stages)


def test_phase_only_period():
    assert reference.phase_only_period(3, 0.1, 1e-9) == pytest.approx(2 * math.pi * 1e-9 / (math.sqrt(3) * 0.1))
    assert reference.phase_only_period(3, 0.1, 1e-9) == pytest.approx(36.28e-9, rel=1e-3)


# Zero-crossing measure
def sine(period, stop, growth=0.0, points=4001):
    time = np.linspace(0, stop, points)
    return time, np.exp(growth * time) * np.sin(2 * math.pi * time / period)


def test_known_sine_period():
    time, wave = sine(7e-9, 100e-9)
    period, periods = reference.rising_period(time, wave, 20e-9)
    print(f"sine: {period * 1e9:.5f} ns over {periods} periods")
    assert periods == 11
    assert period == pytest.approx(7e-9, rel=1e-4)


def test_growing_sine_period():
    time, wave = sine(7.255e-9, 100e-9, growth=4e8)
    period, periods = reference.rising_period(time, wave, 20e-9)
    print(f"growing sine: {period * 1e9:.5f} ns over {periods} periods, last peak {wave.max():.3g}")
    assert period == pytest.approx(7.255e-9, rel=1e-4)


@pytest.mark.parametrize("stop, passes", [(3.6, False), (4.6, True)])
def test_three_periods_at_least(stop, passes):
    # Rising crossings at 1, 2, 3 (and 4) periods after a start at half a period
    time, wave = sine(10e-9, stop * 10e-9)
    if passes:
        assert reference.rising_period(time, wave, 5e-9) == (pytest.approx(10e-9, rel=1e-4), 3)
    else:
        with pytest.raises(CheckError, match="3 rising zero crossings"):
            reference.rising_period(time, wave, 5e-9)


def test_flat_wave_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(CheckError, match="0 rising zero crossings"):
        reference.rising_period(time, np.zeros_like(time), 20e-9)


@pytest.mark.parametrize("name", ["empty.txt", "header_only.txt", "garbled.txt", "short_row.txt", "missing.txt"])
def test_bad_waveform_file_fails(name):
    with pytest.raises(CheckError) as error:
        reference.period_from(CASES / name, 0.0)
    print(f"{name}: {error.value}")


def test_run_ending_before_the_window_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" time v(a1)\n 0 0\n 1e-9 1\n 2e-9 -1\n")
    with pytest.raises(CheckError, match="before the window"):
        reference.period_from(path, 20e-9)
