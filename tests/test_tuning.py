# VCTRL tuning check tests
import csv
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rimos import startcheck, tuning  # noqa: E402
from rimos.startcheck import CheckError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "own"
NETLIST = ROOT / "build" / "ring3_sky130" / "ring3_sky130.spice"


def sweeps():
    cases = {}
    with open(CASES / "sweep_cases.csv") as handle:
        for row in csv.DictReader(handle):
            frequencies, margins = cases.setdefault(row["case"], ({}, {}))
            mv = tuning.millivolts(float(row["vctrl"]))
            frequencies[mv] = float(row["freq_mhz"]) * 1e6
            margins[mv] = (float(row["converter_mv"]) / 1000, float(row["source_mv"]) / 1000)
    return cases


SWEEPS = sweeps()


def triangle(period, stop, low=0.02, high=0.8, step=None):
    time = np.arange(0, stop, step or period / 20)
    phase = (time / period) % 1
    return time, low + (high - low) * np.where(phase < 0.5, 2 * phase, 2 - 2 * phase)


# Limits
def test_limits_cover_the_nominal_control_voltage():
    print(f"range {tuning.LOW} to {tuning.HIGH} V, change {tuning.MIN_CHANGE}, step rise {tuning.MIN_RISE}")
    assert tuning.LOW < 0.75 < tuning.HIGH
    assert tuning.grid(tuning.LOW, tuning.HIGH) == [700, 750, 800, 850]


@pytest.mark.parametrize("case, passed", [
    ("nominal", True), ("rise_past", False), ("rise_inside", True), ("nonmonotonic", False),
    ("change_past", False), ("change_inside", True), ("converter_past", False), ("converter_inside", True),
    ("source_past", False), ("source_inside", True), ("missing", False)])
def test_sweep_limits(case, passed):
    frequencies, margins = SWEEPS[case]
    verdict = tuning.judge_sweep("tt", 1.62, frequencies, margins)
    print(case, verdict.values, verdict.misses)
    assert verdict.passed == passed
    if not passed:
        assert len(verdict.misses) == 1


def test_least_rise_is_found_in_either_order():
    first = tuning.judge_sweep("tt", 1.62, *SWEEPS["worst_rise_first"])
    last = tuning.judge_sweep("tt", 1.62, *SWEEPS["worst_rise_last"])
    assert (first.values["rise_at"], last.values["rise_at"]) == (0.75, 0.85)
    assert first.values["rise"] == pytest.approx(4.0)
    assert last.values["rise"] == pytest.approx(4.0)


def test_least_margin_is_found_in_either_order():
    first = tuning.judge_sweep("tt", 1.62, *SWEEPS["worst_margin_first"])
    last = tuning.judge_sweep("tt", 1.62, *SWEEPS["worst_margin_last"])
    assert (first.values["converter"], first.values["converter_at"]) == (pytest.approx(60), 0.70)
    assert (last.values["converter"], last.values["converter_at"]) == (pytest.approx(60), 0.85)
    assert (first.values["source"], first.values["source_at"]) == (pytest.approx(70), 0.85)
    assert (last.values["source"], last.values["source_at"]) == (pytest.approx(70), 0.70)


def test_failed_point_is_a_miss():
    frequencies, margins = SWEEPS["nominal"]
    verdict = tuning.judge_sweep("tt", 1.62, {**frequencies, 800: None}, margins)
    assert not verdict.passed
    assert "0.80" in verdict.misses[0]


# Frequency
def test_frequency_of_a_steady_ring():
    time, wave = triangle(4e-9, 400e-9)
    assert tuning.loop_frequency(time, wave) == pytest.approx(250e6, rel=1e-6)


@pytest.mark.parametrize("shape", ["few periods", "flat", "drift", "scatter"])
def test_unsettled_ring_is_refused(shape):
    if shape == "few periods":
        time, wave = triangle(50e-9, 400e-9)
    elif shape == "flat":
        time = np.linspace(0, 400e-9, 401)
        wave = np.full(time.size, 0.4) + 0.01 * np.sin(time * 1e9)
    elif shape == "drift":
        time = np.arange(0, 400e-9, 0.1e-9)
        wave = 0.41 + 0.39 * np.sin(2 * np.pi * (250e6 * time + 0.1e15 * time ** 2))
    else:
        time, wave = triangle(4e-9, 400e-9)
        wave = np.where((time > 300e-9) & (time < 302e-9), 0.02, wave)
    with pytest.raises(tuning.ShortRun):
        tuning.loop_frequency(time, wave)


def test_ring_that_stops_fails():
    time, wave = triangle(4e-9, 400e-9)
    wave = np.where(time > 340e-9, 0.02, wave)
    with pytest.raises(CheckError, match="stops"):
        tuning.loop_frequency(time, wave)


@pytest.mark.parametrize("name, error", [("absent.txt", CheckError), ("n1_nan.txt", CheckError),
                                         ("n1_short.txt", tuning.ShortRun)])
def test_bad_loop_output_fails(name, error):
    with pytest.raises(error):
        tuning.point_figures(CASES / name)


# Supply current
def test_supply_current_of_a_written_waveform():
    time, loop, current = np.loadtxt(CASES / "supply_good.txt", skiprows=1, unpack=True)

    # Work out the mean between the first and last rising mid-level crossing of the second half
    rising = time[1:][(loop[:-1] < 0.4) & (loop[1:] >= 0.4) & (time[1:] >= time[-1] / 2)]
    inside = current[(time >= rising[0]) & (time <= rising[-1])]
    expected = -(inside[1:-1].sum() + (inside[0] + inside[-1]) / 2) / (inside.size - 1)
    print(f"crossings {rising[0] * 1e9:.0f} to {rising[-1] * 1e9:.0f} ns, expected {expected * 1e6:.4f} uA")

    frequency, measured = tuning.point_figures(CASES / "supply_good.txt")
    assert frequency == pytest.approx(250e6, rel=1e-9)
    assert measured == pytest.approx(expected, rel=1e-9)
    assert 60e-6 < measured < 80e-6


@pytest.mark.parametrize("name, message", [("supply_missing.txt", "no column i\\(vsupply\\)"),
                                           ("supply_nan.txt", "non-finite")])
def test_unreadable_supply_current_fails(name, message):
    with pytest.raises(CheckError, match=message):
        tuning.point_figures(CASES / name)


@pytest.mark.parametrize("crossings, current", [([60e-9], 80e-6), ([], 80e-6), ([53e-9, 97e-9], np.nan)])
def test_supply_current_without_whole_periods_or_value_fails(crossings, current):
    time = np.arange(101) * 1e-9
    with pytest.raises(CheckError):
        tuning.supply_current(time, np.full(time.size, -current), np.array(crossings))


def test_point_without_current_fails_and_prints_no_zero(tmp_path, monkeypatch, capsys):
    corner = startcheck.Corner("tt", "tt", 27.0, 1.8, 0.75)
    monkeypatch.setattr(tuning, "block_tran", lambda *args, **kwargs: startcheck.Run(
        "f0750_tt_1.62", CASES, "", "supply_missing.txt"))
    monkeypatch.setattr(tuning, "simulate", lambda run: run)
    point = tuning.measure(tuning.Point(corner, 1.62, 750, tmp_path, None))
    print(point.error)
    assert point.current is None and "i(vsupply)" in point.error

    # Check the table and the csv for a blank current
    tuning.print_points([point], {}, tmp_path)
    row = [line for line in capsys.readouterr().out.splitlines() if line.strip().startswith("tt")][0]
    assert row.split()[5] == "-"
    with open(tmp_path / "points.csv") as handle:
        assert next(csv.DictReader(handle))["idd_ua"] == ""


def test_largest_current_is_found_in_either_order():
    rising = {700: 80e-6, 750: 90e-6, 800: 100e-6, 850: 110e-6}
    falling = {700: 110e-6, 750: 100e-6, 800: 90e-6, 850: 80e-6}
    first, _ = tuning.summarize_current(falling)
    last, _ = tuning.summarize_current(rising)
    print(first, last)
    assert (first["largest"], first["largest_at"]) == (pytest.approx(110e-6), 700)
    assert (last["largest"], last["largest_at"]) == (pytest.approx(110e-6), 850)
    assert (last["low"], last["high"]) == (pytest.approx(80e-6), pytest.approx(110e-6))


@pytest.mark.parametrize("value", [None, np.nan])
def test_unread_current_leaves_no_largest(value):
    values, notes = tuning.summarize_current({700: 80e-6, 750: value, 800: 100e-6, 850: 110e-6})
    print(values, notes)
    assert values["largest"] is None and values["largest_at"] is None
    assert notes == ["no current at VCTRL 0.75 V"]


def test_span_without_an_end_point_is_noted():
    values, notes = tuning.summarize_current({750: 90e-6, 800: 100e-6, 850: 110e-6})
    assert values["low"] is None
    assert notes == ["no point at VCTRL 0.70 V"]


# Saturation
def test_margins_pick_the_least_source():
    design = startcheck.Design.read(CASES / "ring3_min.spice")
    margins = tuning.margins_from(CASES / "margins.txt", tuning.margin_probes(design))
    print(margins)
    assert sorted(margins) == [700, 750, 800]
    assert margins[700] == pytest.approx((0.100, 0.200))
    assert margins[750] == pytest.approx((0.050, 0.100))
    assert margins[800] == pytest.approx((0.020, 0.050))


@pytest.mark.parametrize("name", ["margins_garbled.txt", "absent.txt"])
def test_bad_margin_output_fails(name):
    design = startcheck.Design.read(CASES / "ring3_min.spice")
    with pytest.raises(CheckError):
        tuning.margins_from(CASES / name, tuning.margin_probes(design))


def test_command_fails_without_a_netlist(tmp_path, capsys):
    assert tuning.main([str(tmp_path / "absent.spice")]) != 0
    assert "no such netlist" in capsys.readouterr().err


# End to end
@pytest.mark.slow
def test_end_to_end_at_tt_low_supply(tmp_path, run_check):
    code, output = run_check(tuning.main, [str(NETLIST), "--corner", "tt", "--vdd", "1.62", "--build", str(tmp_path)],
                             "tuning at tt, 1.62 V", "sweep points")

    # Check that every point ran and the corner was judged
    with open(tmp_path / "points.csv") as handle:
        points = list(csv.DictReader(handle))
    assert len(points) == 4
    assert all(point["freq_mhz"] and point["idd_ua"] and not point["error"] for point in points)
    assert all(float(point["idd_ua"]) > 0 for point in points)
    assert "void" not in output
    summary = re.search(r"tuning: (\d+) passed, (\d+) failed", output)
    assert summary and int(summary[1]) + int(summary[2]) == 1
    assert code == (0 if summary[2] == "0" else 1)


# Design at the corner with the least margin
@pytest.mark.slow
def test_design_keeps_margins_over_vctrl_at_ff_cold_low_supply(tmp_path, run_check):
    code, output = run_check(tuning.main, [str(NETLIST), "--corner", "ff_cold", "--vdd", "1.62", "--build",
                                           str(tmp_path)], "tuning at ff_cold, 1.62 V", "sweep points")
    assert "MISS" not in output
    assert code == 0
