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
    period, periods = measured.period, measured.periods
    expected = poles.startup_period(*values)
    print(f"{label}: {period * 1e9:.4f} ns over {periods} periods, poles {expected * 1e9:.4f} ns, "
          f"{(period / expected - 1) * 100:+.2f}%")
    assert periods >= reference.MIN_PERIODS
    assert period == pytest.approx(expected, rel=reference.TOLERANCE)


def judged(label, measured, values):
    row = reference.simulated_row(label, measured, values)
    print(f"{label}: level {row.level:.4g} V, rate {row.rate * 1e-6:.4g} 1/us against {row.predicted_rate * 1e-6:.4g} "
          f"1/us, limit {row.rate_limit * 1e-6:.3g} 1/us, period {row.deviation * 100:+.2f}% off the poles")
    return row, reference.judge(row)


def linear_ring_level(stages, gm, go, kick=reference.NOTE_KICK):
    # Solve G v = -Iinit e1, where stage k drives node k + 1 from node k
    conductance = go * np.eye(stages)
    for index in range(stages):
        conductance[(index + 1) % stages, index] = gm
    current = np.zeros(stages)
    current[0] = -kick
    return np.linalg.solve(conductance, current)[0]


# Simulated rings
def test_reference_period_matches_poles(tmp_path):
    check_against_poles("rimos deck", reference.simulate_ring(tmp_path / "ring"), NOTE_VALUES)


def test_note_copy_period_matches_poles(tmp_path):
    check_against_poles("note's netlist", reference.simulate_note(tmp_path / "note"), NOTE_VALUES)


def test_note_copy_grows_as_predicted(tmp_path):
    row, problems = judged("note's netlist", reference.simulate_note(tmp_path / "note"), NOTE_VALUES)
    assert poles.starts(*NOTE_VALUES)
    assert row.rate > 0 and problems == []


@pytest.mark.parametrize("stages, gm, go, co", [
    (3, 1e-3, 0.55e-3, 2e-14),
    (5, 1e-3, 0.81e-3, 2e-14),
])
def test_rings_below_start_up_are_judged_as_decaying(tmp_path, stages, gm, go, co):
    values = (stages, gm, go, co)
    row, problems = judged(f"{stages} stages, gm/go {gm / go:.3f}", reference.simulate_ring(tmp_path, *values[1:], stages),
                           values)
    assert not poles.starts(*values)
    assert row.rate < 0 and problems == []


def test_growing_five_stage_rate_matches_closed_form(tmp_path):
    gm, go, co = 1.0, 0.1, 1e-9
    closed_form = (gm * math.cos(math.pi / 5) - go) / co
    measured = reference.simulate_ring(tmp_path, gm, go, co, 5)
    print(f"five stages: rate {measured.rate:.5g} 1/s, closed form {closed_form:.5g} 1/s, "
          f"{(measured.rate / closed_form - 1) * 100:+.3f}%")
    assert measured.rate == pytest.approx(closed_form, rel=0.05)


@pytest.mark.parametrize("stages, gm, go", [(3, 1.0, 0.1), (3, 1e-3, 0.55e-3), (5, 1e-3, 0.81e-3)])
def test_settling_level_matches_the_linear_solve(tmp_path, stages, gm, go):
    expected = linear_ring_level(stages, gm, go)
    measured = reference.simulate_ring(tmp_path, gm, go, 2e-14, stages)
    print(f"{stages} stages, gm {gm:g}, go {go:g}: level {measured.level:.6g} V, solve {expected:.6g} V")

    # Allow for the deck writing 1/go to six digits
    assert measured.level == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("stages", [3, 5, 7, 9])
@pytest.mark.parametrize("ratio", [0.99, 1.0, 1.01])
def test_rate_floor_covers_the_integration_error(tmp_path, stages, ratio):
    # Run rings about the start-up condition, gm*cos(pi/N) = ratio*go
    gm, co = 1.0, 1e-9
    go = gm * math.cos(math.pi / stages) / ratio
    measured = reference.simulate_ring(tmp_path, gm, go, co, stages)
    frequency = poles.startup_frequency(stages, gm, go, co)
    error = measured.rate - poles.growth_rate(stages, gm, go, co)
    print(f"{stages} stages at {ratio}: rate error {error / frequency:+.2e} of the angular frequency")
    assert abs(error) <= reference.RATE_TOLERANCE * reference.RATE_FLOOR * frequency / 10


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
    for text in ("simulated, rimos deck", "simulated, note's netlist", "7.255", "72.3", "36.28",
                 "0.5 S > go 0.1 S, starts", "grows"):
        assert text in output


@pytest.mark.parametrize("arguments", [
    ["--stages", "3", "--gm", "1e-3", "--go", "0.55e-3", "--co", "2e-14"],
    ["--stages", "5", "--gm", "1e-3", "--go", "0.81e-3", "--co", "2e-14"],
])
def test_command_judges_a_decaying_ring(tmp_path, capsys, arguments):
    code = cli.main(["reference", "--build", str(tmp_path)] + arguments)
    output = capsys.readouterr().out
    with capsys.disabled():
        print("\n" + output)
    assert code == 0
    assert "does not start" in output
    assert [line.split()[-1] for line in output.splitlines() if "simulated, rimos deck" in line] == ["decays"]


def test_command_fails_a_ring_against_a_wrong_rate(tmp_path, capsys, monkeypatch):
    # Predict growth for a decaying ring, with the sign of the pole's real part flipped
    growth_rate = poles.growth_rate
    monkeypatch.setattr(reference.poles, "growth_rate", lambda *values: -growth_rate(*values))
    code = cli.main(["reference", "--build", str(tmp_path), "--stages", "3", "--gm", "1e-3", "--go", "0.55e-3",
                     "--co", "2e-14"])
    output = capsys.readouterr().out
    print(output[output.index("reference: FAIL"):])
    assert code == 1
    assert "simulated, rimos deck: envelope decays" in output
    assert "simulated, note's netlist: envelope grows" in output


def test_command_refuses_a_ring_too_flat_to_measure(tmp_path, capsys):
    # Five stages well below start-up, whose peaks sink under the floor within two lobes
    code = cli.main(["reference", "--build", str(tmp_path), "--stages", "5", "--gm", "1", "--go", "0.9"])
    error = capsys.readouterr().err
    print(error)
    assert code == 2
    assert "peak at least 10 uV above the settling level" in error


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
def sine(period, stop, growth=0.0, points=4001, level=0.0, amplitude=1.0):
    time = np.linspace(0, stop, points)
    return time, level + amplitude * np.exp(growth * time) * np.sin(2 * math.pi * time / period)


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
        reference.envelope_from(CASES / name, 0.0, -0.25)
    print(f"{name}: {error.value}")


def test_run_ending_before_the_window_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" time v(a1)\n 0 0\n 1e-9 1\n 2e-9 -1\n")
    with pytest.raises(CheckError, match="before the window"):
        reference.envelope_from(path, 20e-9, 0.0)


# Envelope measure
@pytest.mark.parametrize("growth", [-4e7, 4e7, -1e8, 1e8])
def test_known_rate_about_a_level(growth):
    time, wave = sine(7.255e-9, 100e-9, growth=growth, level=-0.26, amplitude=0.1)
    measured = reference.measure(time, wave, 20e-9, -0.26)
    print(f"sine at {growth:.3g} 1/s about -0.26 V: rate {measured.rate:.5g} 1/s, "
          f"period {measured.period * 1e9:.5f} ns over {measured.periods} periods")
    assert measured.rate == pytest.approx(growth, rel=1e-3)
    assert measured.period == pytest.approx(7.255e-9, rel=1e-4)
    assert measured.level == -0.26


def test_decaying_wave_has_no_zero_crossings():
    time, wave = sine(7.255e-9, 100e-9, growth=-4e7, level=-0.26, amplitude=0.1)
    with pytest.raises(CheckError, match="0 rising zero crossings"):
        reference.rising_period(time, wave, 20e-9)
    assert reference.rising_period(time, wave, 20e-9, level=-0.26)[1] == 10


@pytest.mark.parametrize("growth, counted", [(-2e8, "first"), (2e8, "last")])
def test_lobes_under_the_floor_are_left_out(growth, counted):
    # Cross the floor at 60 ns, so only the lobes before or after are counted
    amplitude = reference.SWING_FLOOR * math.exp(-growth * 60e-9)
    time, wave = sine(7.255e-9, 100e-9, growth=growth, level=1.0, amplitude=amplitude)
    ends, peak_times, heights = reference.lobes(time[time >= 20e-9], wave[time >= 20e-9], 1.0)
    tall = heights >= reference.SWING_FLOOR
    measured = reference.measure(time, wave, 20e-9, 1.0)
    print(f"{counted} {tall.sum()} of {len(heights)} lobes counted, rate {measured.rate:.5g} 1/s")
    assert 0 < tall.sum() < len(heights)
    assert tall[0 if counted == "first" else -1]
    assert measured.periods == tall.sum() - 1
    assert measured.rate == pytest.approx(growth, rel=1e-3)


@pytest.mark.parametrize("amplitude, passes", [(11e-6, True), (9e-6, False)])
def test_swing_floor(amplitude, passes):
    time, wave = sine(7.255e-9, 100e-9, level=-0.26, amplitude=amplitude)
    if passes:
        measured = reference.measure(time, wave, 20e-9, -0.26)
        print(f"{amplitude * 1e6:g} uV: rate {measured.rate:.3g} 1/s over {measured.periods} periods")
        assert measured.periods == 10 and abs(measured.rate) < 1e5
    else:
        with pytest.raises(CheckError, match="0 of 11 whole lobes"):
            reference.measure(time, wave, 20e-9, -0.26)


@pytest.mark.parametrize("stop, passes", [(4.6, True), (4.4, False)])
def test_four_peaks_at_least(stop, passes):
    # Whole lobes from 1, 2, 3 (and 4) periods after a start at half a period
    time, wave = sine(10e-9, stop * 10e-9, level=0.5, amplitude=0.1)
    if passes:
        measured = reference.measure(time, wave, 5e-9, 0.5)
        assert (measured.period, measured.periods) == (pytest.approx(10e-9, rel=1e-4), 3)
    else:
        with pytest.raises(CheckError, match="3 of 3 whole lobes"):
            reference.measure(time, wave, 5e-9, 0.5)


def test_flat_wave_has_no_lobes():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(CheckError, match="0 of 0 whole lobes"):
        reference.measure(time, np.full_like(time, -0.26), 20e-9, -0.26)


@pytest.mark.parametrize("samples, expected", [
    ((-1.0, 0.0, 2.0), 0.25),
    ((-2.0, 0.0, 1.0), -0.25),
])
def test_vertex_moves_towards_the_higher_neighbour(samples, expected):
    # Samples of 1 - (t - expected)^2 at unequal steps either side of the middle one
    time = np.array(samples)
    peak_time, peak = reference.vertex(time, 1 - (time - expected) ** 2)
    assert (peak_time, peak) == (pytest.approx(expected), pytest.approx(1.0))


@pytest.mark.parametrize("flags, expected", [
    ([True, True, False, True, True, True], (3, 3)),
    ([True, True, True, False, True, True], (0, 3)),
    ([False, False], (0, 0)),
])
def test_longest_run(flags, expected):
    assert reference.longest_run(flags) == expected


# Judgement
def row(rate, predicted, frequency=1e9, deviation=0.0):
    return reference.Row("simulated", 1e-9 * (1 + deviation), 5, 1e-9, rate, predicted, frequency, 0.0)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("error, passes", [(0.049, True), (0.051, False), (-0.049, True), (-0.051, False)])
def test_rate_tolerance_relative_to_the_rate(sign, error, passes):
    predicted = sign * 4e8
    problems = reference.judge(row(predicted + error * abs(predicted), predicted))
    print(f"rate {sign * 400:+d} 1/us, error {error * 100:+.1f}%: {problems}")
    assert (problems == []) is passes


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("error, passes", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_rate_tolerance_at_the_floor(sign, error, passes):
    # Predict 0.1 % of the angular frequency, under the floor of 0.5 %
    frequency = 1e9
    predicted = sign * 1e-3 * frequency
    limit = reference.RATE_TOLERANCE * reference.RATE_FLOOR * frequency
    problems = reference.judge(row(predicted + error * limit, predicted, frequency))
    print(f"rate {predicted:+.3g} 1/s, error {error * limit:+.3g} 1/s: {problems}")
    assert (problems == []) is passes


@pytest.mark.parametrize("rate, predicted", [(1e5, -1e5), (-1e5, 1e5)])
def test_rate_of_the_wrong_sign_fails_inside_the_limit(rate, predicted):
    problems = reference.judge(row(rate, predicted))
    print(problems)
    assert len(problems) == 1 and problems[0].startswith("envelope")


@pytest.mark.parametrize("deviation, passes", [(0.019, True), (0.021, False), (-0.019, True), (-0.021, False)])
def test_period_tolerance(deviation, passes):
    problems = reference.judge(row(4e8, 4e8, deviation=deviation))
    assert (problems == []) is passes


def test_failures_list_every_miss_of_simulated_rows():
    rows = [row(4e8, 4e8), row(-4e8, 4e8, deviation=0.03), reference.Row("pole formula", 2e-9, rate=1.0)]
    missed = reference.failures(rows)
    print("\n".join(problem for _, problem in missed))
    assert [problem.split()[0] for _, problem in missed] == ["period", "envelope", "rate"]


# Operating point
def test_level_file_is_read():
    assert reference.read_level(CASES / "level_good.txt") == -9.99000999e-06


@pytest.mark.parametrize("name", ["level_empty.txt", "level_header_only.txt", "level_garbled.txt",
                                  "level_two_rows.txt", "level_no_column.txt", "level_short_row.txt",
                                  "level_nan.txt", "level_missing.txt"])
def test_bad_level_file_fails(name):
    with pytest.raises(CheckError) as error:
        reference.read_level(CASES / name)
    print(f"{name}: {error.value}")
