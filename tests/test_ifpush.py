# Interface pushing bench tests
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rimos import ifpush  # noqa: E402
from rimos.measure import MeasureError  # noqa: E402
from rimos.saturation import SimulationError  # noqa: E402
from rimos.startcheck import CheckError, load_corners  # noqa: E402

CASES = ROOT / "tests" / "cases" / "ifpush"
SIZING = CASES / "sizing.json"
NETLIST = CASES / "ring3.spice"
SUPPLIES = (1.62, 1.8, 1.98)
PROBE = "@m.xs.xmps.msky130_fd_pr__pfet_01v8[id]"


def design():
    return ifpush.Design.read(SIZING, NETLIST)


def typical():
    return next(corner for corner in load_corners(ifpush.LIMITS_FILE) if corner.name == "tt")


def ring_waves(frequency, stop=400e-9, start=100e-9, step=4e-12, drift=0.0):
    # Build a triangle on n1 whose frequency may drift linearly over the run
    time = np.arange(start, stop, step)
    phase = frequency * (time - start) * (1 + drift * (time - start) / (stop - start))
    fraction = phase % 1
    loop = 0.02 + 0.76 * np.where(fraction < 0.5, 2 * fraction, 2 - 2 * fraction)
    return {"time": time, "v(vdd)": np.full(time.size, 1.8), ifpush.LOOP_PROBE: loop}


# Slopes and limits
@pytest.mark.parametrize("frequencies, low, high", [
    ((99e6, 100e6, 102e6), 5.556, 11.111),
    ((98e6, 100e6, 101e6), 11.111, 5.556),
    ((101e6, 100e6, 98e6), -5.556, -11.111),
    ((102e6, 100e6, 99e6), -11.111, -5.556),
])
def test_half_range_slopes_in_both_orders_and_signs(frequencies, low, high):
    values = ifpush.slopes(frequencies, SUPPLIES)
    print(frequencies, values)
    assert values == pytest.approx((low, high), abs=1e-3)


@pytest.mark.parametrize("value, passes", [(0.4999, True), (0.5001, False), (-0.4999, True), (-0.5001, False)])
def test_limit_either_side(value, passes):
    assert ifpush.within_limit(value) is passes


@pytest.mark.parametrize("rows, expected", [
    ([("tt", (0.10, 0.20)), ("ff_hot", (-0.30, 0.25))], ("ff_hot", "low", -0.30)),
    ([("ff_hot", (-0.30, 0.25)), ("tt", (0.10, 0.20))], ("ff_hot", "low", -0.30)),
    ([("tt", (0.20, -0.31)), ("ss_cold", (0.05, 0.05))], ("tt", "high", -0.31)),
    ([("ss_cold", (0.05, 0.05)), ("tt", (-0.31, 0.20))], ("tt", "low", -0.31)),
])
def test_largest_magnitude_in_either_order(rows, expected):
    assert ifpush.largest(rows) == expected


def test_no_slopes_fail():
    with pytest.raises(MeasureError):
        ifpush.largest([])


@pytest.mark.parametrize("frequencies", [
    (None, 100e6, 101e6), (99e6, float("nan"), 101e6), (99e6, 100e6, 0.0), (99e6, -100e6, 101e6)])
def test_missing_or_garbled_frequency_fails(frequencies):
    with pytest.raises(MeasureError):
        ifpush.slopes(frequencies, SUPPLIES)


@pytest.mark.parametrize("values, flat", [((0.0049, -0.0049), True), ((0.0051, 0.0), False), ((0.0, -0.0051), False)])
def test_ring_alone_must_be_flat(values, flat):
    assert ifpush.flat_ring(values) is flat


@pytest.mark.parametrize("fine, passes", [((0.1049, 0.2), True), ((0.1051, 0.2), False), ((0.1, 0.1949), False)])
def test_finer_run_must_agree(fine, passes):
    assert ifpush.resolved((0.1, 0.2), fine) is passes


@pytest.mark.parametrize("predicted, passes", [
    (0.100, True), (0.134, True), (0.136, False), (0.066, True), (0.064, False), (0.200, False), (0.050, False),
    (-0.100, False), (0.009, True), (-0.009, True), (0.011, False)])
def test_second_method_agreement(predicted, passes):
    simulated = 0.0 if abs(predicted) < 0.05 else 0.1
    print(predicted, simulated)
    assert ifpush.agrees(predicted, simulated) is passes


# Waveforms
def test_frequency_of_a_settled_wave():
    frequency, supply = ifpush.ring_frequency(ring_waves(166.9e6))
    assert frequency == pytest.approx(166.9e6, rel=1e-7)
    assert supply == pytest.approx(1.8)


def test_drifting_wave_fails():
    with pytest.raises(MeasureError, match="ppm"):
        ifpush.ring_frequency(ring_waves(166.9e6, drift=1e-5))


def test_short_window_fails():
    with pytest.raises(MeasureError, match="whole periods"):
        ifpush.ring_frequency(ring_waves(166.9e6, stop=150e-9))


def test_garbled_or_missing_waveform_fails(tmp_path):
    with pytest.raises(CheckError, match="unreadable"):
        ifpush.read_ring(CASES / "garbled_ring.txt", design())
    with pytest.raises(CheckError, match="no simulator output"):
        ifpush.read_ring(tmp_path / "ring.txt", design())


# Stage current
def test_stage_current_is_read_as_a_magnitude():
    assert ifpush.read_current(CASES / "current_ok.out", PROBE) == pytest.approx(7.820945e-6)


@pytest.mark.parametrize("name, error", [
    ("current_dead.out", ifpush.PushError), ("current_garbled.out", SimulationError),
    ("current_missing.out", SimulationError), ("absent.log", ifpush.PushError)])
def test_dead_garbled_or_missing_current_fails(name, error):
    with pytest.raises(error):
        ifpush.read_current(CASES / name, PROBE)


# Netlist and decks
def test_missing_netlist_fails(tmp_path, capsys):
    code = ifpush.main([str(SIZING), str(tmp_path / "none.spice")])
    assert code == 2
    assert "not found" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["0", "-1", "x"])
def test_bad_job_counts_are_refused(text, capsys):
    with pytest.raises(SystemExit) as stop:
        ifpush.main([str(SIZING), "--jobs", text])
    assert stop.value.code == 2
    assert "--jobs" in capsys.readouterr().err


def test_netlist_older_than_the_sizing_fails():
    with pytest.raises(ifpush.PushError, match="make netlist"):
        ifpush.Design.read(SIZING, CASES / "ring3_stale.spice")


def test_ring_deck_swaps_the_source_pair_for_a_current():
    deck = ifpush.ring_deck(design(), typical(), 1.8, 7.82e-6, 5.5)
    lines = deck.splitlines()
    stage = lines[lines.index(next(line for line in lines if line.startswith(".subckt ifpush_stage"))):]
    stage = stage[:stage.index(".ends")]
    print("\n".join(line[:60] for line in stage))
    assert stage[0] == ".subckt ifpush_stage VDD VSS vbp vbc in out"
    assert "Icharge VDD out 7.820000e-06" in stage
    assert [line.split()[0] for line in stage[2:]] == ["XMD", "XMCL"]
    assert sum(line.endswith(" ifpush_stage") for line in lines) == 3
    assert sum(line.endswith(" ring3_iface") for line in lines) == 3
    assert sum(line.startswith("Cwire_") and line.endswith(" 5.5f") for line in lines) == 3
    assert sum(line.startswith("Cload_") and line.endswith(" 10f") for line in lines) == 3
    assert "xs1 VDD VSS vbp vbc n3 n1 ifpush_stage" in lines
    assert not any(" m=" in line for line in lines if line.endswith(("ifpush_stage", "ring3_iface", "ring3_bias")))
    assert "set num_threads=1" in lines


def test_ring_alone_has_no_interfaces():
    lines = ifpush.ring_deck(design(), typical(), 1.8, 7.82e-6, 5.5, interfaces=False).splitlines()
    assert not any(line.endswith(" ring3_iface") or line.startswith("Cload_") for line in lines)
    assert sum(line.endswith(" ifpush_stage") for line in lines) == 3


# Second method
def test_drive_needs_whole_periods():
    with pytest.raises(MeasureError, match="whole periods"):
        ifpush.drive_waves(ring_waves(166.9e6, stop=140e-9), ["n1"])


def test_kick_delay_is_timed_on_matching_crossings():
    base = ring_waves(166.9e6)
    kicked = dict(base, time=base["time"] + 13e-12)
    delay, spread = ifpush.kick_shift(base, kicked, 0.4, 250e-9)
    assert delay == pytest.approx(13e-12, rel=1e-6)
    assert spread < 1e-18
    with pytest.raises(MeasureError, match="fewer than"):
        ifpush.kick_shift(base, kicked, 0.4, 395e-9)


def test_phase_charges_of_a_steady_current():
    period = 6e-9
    phases = np.arange(24) / 24
    time = np.arange(0, 8 * period, 1e-12)
    starts = np.arange(9) * period
    charges = ifpush.bin_charges(time, np.full(time.size, 2e-6), starts, phases, period)
    assert charges == pytest.approx(np.full(24, 2e-6 * period / 24), rel=1e-6)


@pytest.mark.parametrize("change_low, change_high, low, high", [
    (1e-18, 2e-18, -1.0, -2.0),
    (2e-18, 1e-18, -2.0, -1.0),
    (-1e-18, -2e-18, 1.0, 2.0),
])
def test_predicted_slopes_in_both_orders_and_signs(change_low, change_high, low, high):
    # One phase at 1/I for 10 uA and a 6 ns period: 3 x 1 aC moves the period by 0.3 ps
    sensitivity = np.array([1e5, 0.0])
    nominal = np.array([1e-15, 5e-15])
    charges = (nominal - [change_low, 0], nominal, nominal + [change_high, 0])
    values = ifpush.predicted_slopes(sensitivity, charges, SUPPLIES, 6e-9)
    unit = 3 * 1e5 * 1e-18 / 6e-9 / 0.18 * 100
    assert values == pytest.approx((low * unit, high * unit), rel=1e-9)


# Table for the pushing budget
def test_csv_table_holds_one_row_a_corner(tmp_path):
    rows = [ifpush.CornerResult("tt", 7.820945e-6, (142.1812e6, 142.2201e6, 142.2553e6), SUPPLIES, (0.1522, 0.1376)),
            ifpush.CornerResult("ff_hot", 11.506e-6, (223.7456e6, 223.858e6, 223.959e6), SUPPLIES, (-0.279, 0.2506))]
    path = tmp_path / "ifpush.csv"
    ifpush.write_csv(path, rows)
    lines = path.read_text().splitlines()
    print("\n".join(lines))
    assert lines[0] == ",".join(ifpush.CSV_FIELDS)
    assert lines[1] == "tt,7.82095,1.62,1.8,1.98,142.1812,142.2201,142.2553,0.1522,0.1376"
    assert lines[2] == "ff_hot,11.506,1.62,1.8,1.98,223.7456,223.858,223.959,-0.279,0.2506"
    assert len(lines) == 3


def test_failed_run_leaves_no_csv_behind(tmp_path, capsys):
    old = tmp_path / "ifpush.csv"
    old.write_text("corner\nstale\n")
    assert ifpush.main([str(SIZING), str(tmp_path / "none.spice"), "--csv", str(old)]) == 2
    assert not old.exists()


def test_second_method_that_cannot_finish_is_a_failed_check(capsys):
    rows = [ifpush.CornerResult("tt", 11.6e-6, (200e6, 200.05e6, 200.1e6), SUPPLIES, (0.1389, 0.1389))]
    checks = {"bare": (0.0, 0.0), "fine": (0.1389, 0.1389),
              "second": MeasureError("a kick's delay still moves by 20.1 fs after 8 periods")}
    failures = ifpush.report(rows, checks, 6.22)
    output = capsys.readouterr().out
    print(output)
    assert "200.0500" in output
    assert failures == ["the second method at tt did not finish: a kick's delay still moves by 20.1 fs after 8 periods"]
