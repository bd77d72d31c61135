# Interface trip window
import json
import os
import subprocess
import sys

import numpy as np
import pytest

from rimos import tripwindow
from rimos.design import ROOT
from rimos.tripwindow import Corner, Point, Row, TripError

CASES = ROOT / "tests" / "cases" / "tripwindow"
SIZING = ROOT / "designs" / "ring3_sky130" / "sizing.json"
NETLIST = ROOT / "build" / "ring3_sky130" / "ring3_sky130.spice"
POINT = Point(Corner("ss_cold", "ss", -40.0, 1.8, 0.75), 1.62)


def row(clamp_mv, low_mv, vdd=1.62, name="ss_cold"):
    trip = 0.7
    point = Point(Corner(name, "ss", -40.0, 1.8, 0.75), vdd)
    return Row(point, trip + clamp_mv / 1000, trip, trip - low_mv / 1000)


def sweep(name):
    columns = tripwindow.read_columns((CASES / name).read_text(), ["v(input)", "v(output)"], name)
    return columns["v(input)"], columns["v(output)"]


def ring_wave(low, stop=None, high=0.8, period=6e-9, end=300e-9):
    time = np.arange(0, end, 20e-12)
    phase = (time / period) % 1
    wave = low + (high - low) * np.abs(2 * phase - 1)
    if stop is not None:
        wave[time > stop] = high
    return time, wave


# Corners
def test_corners_and_supplies_come_from_the_limits_file():
    chosen = tripwindow.points(tripwindow.load_corners())
    print("points:", ", ".join(point.label for point in chosen))
    assert [point.corner.name for point in chosen[::2]] == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert {point.vdd for point in chosen} == {1.62, 1.98}
    assert {point.corner.vctrl for point in chosen} == {0.75}


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(TripError, match="not found"):
        tripwindow.load_corners(tmp_path / "absent.toml")


# Margin rule
@pytest.mark.parametrize("clamp_mv, low_mv, passes", [
    (79.9, 200, False), (80.1, 200, True),
    (200, 79.9, False), (200, 80.1, True),
])
def test_margin_either_side_of_the_limit(clamp_mv, low_mv, passes):
    print(f"clamp - trip {clamp_mv} mV, trip - low {low_mv} mV")
    assert row(clamp_mv, low_mv).clamp_margin == pytest.approx(clamp_mv)
    assert row(clamp_mv, low_mv).low_margin == pytest.approx(low_mv)
    assert (not row(clamp_mv, low_mv).misses()) is passes


@pytest.mark.parametrize("margin", ["clamp_margin", "low_margin"])
@pytest.mark.parametrize("order", [(120, 95), (95, 120)])
def test_least_margin_in_both_orders(margin, order):
    rows = [row(value, value, vdd=vdd) for value, vdd in zip(order, (1.62, 1.98))]
    chosen = tripwindow.least(rows, margin)
    print(f"{margin} over {order}: {getattr(chosen, margin):.1f} mV at {chosen.point.label}")
    assert getattr(chosen, margin) == pytest.approx(95)
    assert chosen.point.vdd == (1.62, 1.98)[order.index(95)]


def test_summary_names_each_least_margin_and_its_point():
    lines = tripwindow.summary([row(150, 90, 1.62, "tt"), row(85, 300, 1.98, "ff_cold")])
    print("\n".join(lines))
    assert lines == ["least clamp - trip: 85.0 mV at ff_cold 1.98 V", "least trip - low: 90.0 mV at tt 1.62 V"]


# Trip crossing
def test_trip_on_a_rising_output():
    assert tripwindow.trip_point(*sweep("sweep_rising.txt"), 0.9) == pytest.approx(0.7005)


def test_trip_on_an_output_falling_through():
    assert tripwindow.trip_point(*sweep("sweep_falling.txt"), 0.9) == pytest.approx(0.699 + 0.6 / 0.9 * 0.001)


def test_sweep_that_never_crosses_fails():
    with pytest.raises(TripError, match="never crosses"):
        tripwindow.trip_point(*sweep("sweep_flat.txt"), 0.9)


def test_sweep_that_crosses_twice_fails():
    sweep_in = np.array([0.0, 0.1, 0.2, 0.3])
    with pytest.raises(TripError, match="2 times"):
        tripwindow.trip_point(sweep_in, np.array([0.0, 1.8, 1.8, 0.0]), 0.9)


# Loop node in oscillation
@pytest.mark.parametrize("lows", [(0.02, 0.05, 0.03), (0.05, 0.03, 0.02)])
def test_highest_low_level_in_both_orders(lows):
    swings = {f"n{index}": tripwindow.loop_swing(*ring_wave(low), f"n{index}") for index, low in enumerate(lows, 1)}
    node, low = tripwindow.highest_low(swings)
    print("minima:", {name: round(swing.low, 4) for name, swing in swings.items()}, "highest", node)
    assert low == pytest.approx(0.05, abs=1e-3)
    assert node == f"n{lows.index(0.05) + 1}"


def test_ring_that_stops_fails():
    with pytest.raises(TripError, match="no oscillation"):
        tripwindow.loop_swing(*ring_wave(0.02, stop=200e-9), "n1")


def test_ring_that_never_starts_fails():
    time = np.arange(0, 300e-9, 20e-12)
    with pytest.raises(TripError, match="no oscillation"):
        tripwindow.loop_swing(time, np.full(time.size, 0.55) + 1e-4 * np.sin(time * 1e9), "n1")


# ngspice output
def test_clamp_value_is_read():
    text = (CASES / "clamp_good.out").read_text()
    assert tripwindow.parse_print(text, ["v(loop)"])["v(loop)"] == pytest.approx(0.8275547)


def test_garbled_value_fails():
    with pytest.raises(TripError, match="cannot read"):
        tripwindow.parse_print((CASES / "clamp_garbled.out").read_text(), ["v(loop)"])


def test_missing_value_fails():
    with pytest.raises(TripError, match="no value"):
        tripwindow.parse_print((CASES / "clamp_missing.out").read_text(), ["v(loop)"])


def test_garbled_sweep_fails():
    with pytest.raises(TripError, match="unreadable number"):
        sweep("sweep_garbled.txt")


# Netlist and tools
def test_stale_netlist_fails(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"netlist not built: {NETLIST} (run make netlist)")
    sizing = json.loads(SIZING.read_text())
    device = sizing["cells"]["ring3_iface"]["devices"][0]
    device["fingers"] += 1
    with pytest.raises(TripError, match="make netlist"):
        tripwindow.check_netlist(sizing, tripwindow.read_netlist(NETLIST))


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "rimos.tripwindow", str(SIZING), str(tmp_path / "none.spice")],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 2
    assert "not found" in result.stderr


def test_missing_ngspice_fails(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"netlist not built: {NETLIST} (run make netlist)")
    environment = dict(os.environ, PATH=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "rimos.tripwindow", str(SIZING), str(NETLIST)],
                            cwd=ROOT, capture_output=True, text=True, env=environment)
    print(result.stderr)
    assert result.returncode == 2
    assert "ngspice not found" in result.stderr


# Whole table
def test_trip_window_holds_at_every_corner_and_supply():
    if not NETLIST.is_file():
        pytest.fail(f"netlist not built: {NETLIST} (run make netlist)")
    result = subprocess.run([sys.executable, "-m", "rimos.tripwindow", str(SIZING), str(NETLIST)],
                            cwd=ROOT, capture_output=True, text=True, timeout=3600)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.count(" pass") == 10


def test_continuation_before_any_line_fails(tmp_path):
    netlist = tmp_path / "lead.spice"
    netlist.write_text("+ W=1 L=0.15\n.subckt ring3_stage VDD VSS vbp vbc in out\n.ends\n")
    with pytest.raises(tripwindow.TripError, match="continuation line before any other line"):
        tripwindow.read_netlist(netlist)
