# Bench measurement tests
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases" / "measure")]

import bench_waves as waves  # noqa: E402
from rimos import measure  # noqa: E402

FREQUENCY = 287.3e6
STOP = 300e-9


def run(capsys, *argv):
    code = measure.main([str(word) for word in argv])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def write_tran(folder, **options):
    time = waves.time_axis(STOP, breaks=[2e-9])
    return waves.write(folder, "tran.txt", time, waves.oscillation(time, FREQUENCY, **options))


def write_startup(folder, outputs, stop=STOP):
    time = waves.time_axis(stop, breaks=[20e-9])
    columns = waves.startup(time, [output(time) for output in outputs])
    return waves.write(folder, "startup.txt", time, columns)


def full(start=60e-9, **options):
    return lambda time: waves.starting_output(time, FREQUENCY, start, **options)


def dead(time):
    return np.zeros_like(time)


# Settled oscillation
def test_square_wave_gives_frequency_duty_current(tmp_path, capsys):
    write_tran(tmp_path, duties=(47.5, 52.5, 50), current=60e-6)
    code, figures, _ = run(capsys, "tran", "--dir", tmp_path)
    assert code == 0
    assert figures["freq_mhz"] == pytest.approx(FREQUENCY / 1e6, rel=1e-3)
    assert figures["duty_pct_1"] == pytest.approx(47.5, rel=1e-3)
    assert figures["duty_pct_2"] == pytest.approx(52.5, rel=1e-3)
    assert figures["duty_pct_3"] == pytest.approx(50, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(60, rel=1e-3)
    assert figures["out_swing_v"] == pytest.approx(1.8, rel=1e-6)


@pytest.mark.parametrize("duties, worst", [((46, 50, 53), 46), ((53, 50, 46), 46), ((50, 54.5, 47), 54.5), ((47, 54.5, 50), 54.5)])
def test_worst_duty_is_farthest_from_half(tmp_path, capsys, duties, worst):
    write_tran(tmp_path, duties=duties)
    code, figures, _ = run(capsys, "tran", "--dir", tmp_path)
    assert code == 0
    assert figures["duty_pct"] == pytest.approx(worst, rel=1e-3)


@pytest.mark.parametrize("swings", [(1.6, 1.7, 1.75), (1.75, 1.7, 1.6), (1.75, 1.6, 1.7)])
def test_smallest_swing_is_taken(tmp_path, capsys, swings):
    write_tran(tmp_path, swings=swings)
    code, figures, _ = run(capsys, "tran", "--dir", tmp_path)
    assert code == 0
    assert figures["out_swing_v"] == pytest.approx(1.6, rel=1e-6)
    assert [figures[f"out_swing_v_{number}"] for number in (1, 2, 3)] == pytest.approx(swings, rel=1e-6)


def test_worst_duty_index_on_unequal_values():
    assert measure.worst_duty([49, 44, 53]) == 1
    assert measure.worst_duty([53, 44, 49]) == 1
    assert measure.worst_duty([56, 46, 50]) == 0


def test_current_mean_is_time_weighted(tmp_path, capsys):
    # Sample the current pulses 25 times finer than the rest, as ngspice does at edges
    coarse = waves.time_axis(STOP, step=50e-12, breaks=[2e-9])
    edges = np.arange(0, STOP, 1 / FREQUENCY)
    fine = (edges[:, None] + np.arange(-150e-12, 150e-12, 2e-12)[None, :]).ravel()
    time = np.union1d(coarse, fine[(fine > 0) & (fine < STOP)])
    columns = waves.oscillation(time, FREQUENCY, current=60e-6)
    duty = 100e-12 * FREQUENCY
    columns["i(vsupply)"] = -60e-6 - waves.square(time, FREQUENCY, duty, 0, 1e-3, delay=-50e-12, edge=20e-12)
    waves.write(tmp_path, "tran.txt", time, columns)
    code, figures, _ = run(capsys, "tran", "--dir", tmp_path)
    assert code == 0
    assert figures["idd_ua"] == pytest.approx(60 + 1e3 * duty, rel=1e-3)


@pytest.mark.parametrize("start_ns, enough", [(195, True), (205, False)])
def test_loop_needs_ten_periods(start_ns, enough):
    # Rises fall at every 10 ns, so the window from 195 ns holds 10 periods and from 205 ns 9
    time = waves.time_axis(305e-9)
    columns = waves.oscillation(time, 100e6) | {"time": time}
    windowed = measure.window(columns, start_ns * 1e-9)
    if enough:
        assert measure.loop_frequency(windowed, 1.8)[0] == pytest.approx(100e6, rel=1e-4)
    else:
        with pytest.raises(measure.MeasureError, match="9 whole periods"):
            measure.loop_frequency(windowed, 1.8)


@pytest.mark.parametrize("high, oscillates", [(0.19, True), (0.17, False)])
def test_loop_swing_limit(high, oscillates):
    time = waves.time_axis(STOP)
    columns = {"time": time, "v(x1.n1)": waves.square(time, FREQUENCY, 0.5, 0.0, high)}
    if oscillates:
        assert measure.loop_frequency(columns, 1.8)[0] == pytest.approx(FREQUENCY, rel=1e-3)
    else:
        with pytest.raises(measure.MeasureError, match="not oscillating"):
            measure.loop_frequency(columns, 1.8)


def test_tran_dead_output_fails(tmp_path, capsys):
    path = write_tran(tmp_path)
    lines = path.read_text().split("\n")
    # Hold OUT3 at 0 V in every row
    rows = [line.split() for line in lines[1:] if line]
    for row in rows:
        row[5] = "0.0"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    code, figures, error = run(capsys, "tran", "--dir", tmp_path)
    assert code == 1 and not figures
    assert "v(out3) has 0 whole periods" in error


# Supply pushing
@pytest.mark.parametrize("frequencies, slopes, worst", [
    ((190, 200, 204), (27.778, 11.111), 27.778),
    ((196, 200, 210), (11.111, 27.778), 27.778),
    ((210, 200, 196), (-27.778, -11.111), 27.778),
    ((204, 200, 190), (-11.111, -27.778), 27.778),
    ((196, 200, 190), (11.111, -27.778), 27.778),
])
def test_pushing_takes_larger_slope(frequencies, slopes, worst):
    found, larger = measure.pushing(frequencies, (1.62, 1.8, 1.98))
    assert found == pytest.approx(slopes, rel=1e-4)
    assert larger == pytest.approx(worst, rel=1e-4)


def write_push(folder, frequencies, supplies=(1.62, 1.8, 1.98)):
    time = waves.time_axis(200e-9, breaks=[2e-9])
    for name, frequency, level in zip(measure.PUSH_FILES, frequencies, supplies):
        waves.write(folder, name, time, waves.oscillation(time, frequency, level=level, swings=(level,) * 3))


def test_push_from_files(tmp_path, capsys):
    write_push(tmp_path, (196e6, 200e6, 210e6))
    code, figures, _ = run(capsys, "push", "--dir", tmp_path)
    assert code == 0
    assert figures["f_lo_mhz"] == pytest.approx(196, rel=1e-3)
    assert figures["f_hi_mhz"] == pytest.approx(210, rel=1e-3)
    assert figures["pushing_pct_per_v"] == pytest.approx(27.778, rel=1e-2)


def test_push_without_supply_step_fails(tmp_path, capsys):
    write_push(tmp_path, (200e6, 200e6, 200e6), supplies=(1.8, 1.8, 1.8))
    code, figures, error = run(capsys, "push", "--dir", tmp_path)
    assert code == 1 and not figures
    assert "is not 0.9 times" in error


# Start-up
def test_start_time_within_a_period(tmp_path, capsys):
    write_startup(tmp_path, [full(60e-9), full(65e-9), full(71e-9)])
    code, figures, _ = run(capsys, "startup", "--dir", tmp_path)
    assert code == 0
    period_ns = 1e9 / FREQUENCY
    for number, start_ns in enumerate((40, 45, 51), start=1):
        assert start_ns <= figures[f"t_osc_ns_{number}"] <= start_ns + period_ns
    assert figures["t_osc_ns"] == figures["t_osc_ns_3"]


def test_partial_swing_before_start_is_not_counted(tmp_path, capsys):
    early = (FREQUENCY, 0.4, 1.4)
    write_startup(tmp_path, [full(80e-9, early=early)] * 3)
    code, figures, _ = run(capsys, "startup", "--dir", tmp_path)
    assert code == 0
    assert 60 <= figures["t_osc_ns"] <= 60 + 1e9 / FREQUENCY


@pytest.mark.parametrize("offset, counted", [(1.04, True), (1.06, False)])
def test_period_tolerance(tmp_path, capsys, offset, counted):
    early = (FREQUENCY / offset, 0.0, 1.8)
    write_startup(tmp_path, [full(120e-9, early=early)] * 3)
    code, figures, _ = run(capsys, "startup", "--dir", tmp_path)
    assert code == 0
    if counted:
        assert figures["t_osc_ns"] < 5
    else:
        assert 100 <= figures["t_osc_ns"] <= 100 + 1e9 / FREQUENCY


def test_dead_output_gives_window_length(tmp_path, capsys):
    write_startup(tmp_path, [full(50e-9), full(50e-9), dead])
    code, figures, _ = run(capsys, "startup", "--dir", tmp_path)
    assert code == 0
    assert figures["t_osc_ns_3"] == pytest.approx(280, abs=1e-3)
    assert figures["t_osc_ns"] == pytest.approx(280, abs=1e-3)
    assert figures["t_osc_ns_1"] < 40


def test_every_output_dead(tmp_path, capsys):
    write_startup(tmp_path, [dead] * 3)
    code, figures, _ = run(capsys, "startup", "--dir", tmp_path)
    assert code == 0
    assert [figures[f"t_osc_ns_{number}"] for number in (1, 2, 3)] == pytest.approx([280] * 3, abs=1e-3)


def test_oscillation_that_dies_gives_window_length(tmp_path, capsys):
    write_startup(tmp_path, [full(50e-9), full(50e-9, end=200e-9), full(50e-9)])
    code, figures, _ = run(capsys, "startup", "--dir", tmp_path)
    assert code == 0
    assert figures["t_osc_ns_2"] == pytest.approx(280, abs=1e-3)


@pytest.mark.parametrize("low, high, settles", [
    (0.17, 1.8, True), (0.19, 1.8, False),
    (0.0, 1.63, True), (0.0, 1.61, False),
])
def test_full_swing_levels(tmp_path, capsys, low, high, settles):
    write_startup(tmp_path, [full(50e-9), full(50e-9, low=low, high=high), full(50e-9)])
    code, figures, _ = run(capsys, "startup", "--dir", tmp_path)
    assert code == 0
    if settles:
        assert figures["t_osc_ns_2"] < 40
    else:
        assert figures["t_osc_ns_2"] == pytest.approx(280, abs=1e-3)


@pytest.mark.parametrize("lows, worst", [((0.0, 0.27, 0.09), 2), ((0.27, 0.0, 0.09), 1), ((0.09, 0.0, 0.27), 3)])
def test_low_level_is_the_highest_of_the_three(tmp_path, capsys, lows, worst):
    write_startup(tmp_path, [full(50e-9, low=low) for low in lows])
    code, figures, _ = run(capsys, "startup", "--dir", tmp_path)
    assert code == 0
    for number, low in enumerate(lows, start=1):
        assert figures[f"low_pct_{number}"] == pytest.approx(100 * low / 1.8, abs=0.05)
    assert figures["low_pct"] == figures[f"low_pct_{worst}"]


def test_low_level_of_an_output_stuck_high(tmp_path, capsys):
    write_startup(tmp_path, [full(50e-9), full(50e-9), lambda time: np.full_like(time, 1.5)])
    code, figures, _ = run(capsys, "startup", "--dir", tmp_path)
    assert code == 0
    assert figures["low_pct"] == pytest.approx(100 * 1.5 / 1.8, abs=0.01)
    assert figures["t_osc_ns"] == pytest.approx(280, abs=1e-3)


def test_short_window_fails(tmp_path, capsys):
    write_startup(tmp_path, [full(50e-9)] * 3, stop=200e-9)
    code, figures, error = run(capsys, "startup", "--dir", tmp_path)
    assert code == 1 and not figures
    assert "shorter than 200 ns" in error


# Bad input
@pytest.mark.parametrize("bench", ["tran", "push", "startup"])
def test_missing_file_fails(tmp_path, capsys, bench):
    code, figures, error = run(capsys, bench, "--dir", tmp_path)
    assert code == 1 and not figures
    assert "no such file" in error


def test_missing_folder_setting_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, figures, error = run(capsys, "tran")
    assert code == 2 and not figures


def corrupt(path, change):
    lines = path.read_text().split("\n")
    lines = change(lines)
    path.write_text("\n".join(lines))


@pytest.mark.parametrize("change, reason", [
    (lambda lines: [lines[0].replace("i(vsupply)", "")] + lines[1:], "columns are"),
    (lambda lines: lines[:500] + [" ".join(lines[500].split()[:5])] + lines[501:], ":501: 5 columns"),
    (lambda lines: lines[:700] + [lines[700].replace("e", "x", 1)] + lines[701:], ":701: not a number"),
    (lambda lines: lines[:900] + [lines[900].replace(lines[900].split()[2], "nan", 1)] + lines[901:], "not finite"),
    (lambda lines: lines[:1] + lines[1:2000][::-1] + lines[2000:], "time does not increase"),
    (lambda lines: [], "columns are missing"),
])
@pytest.mark.parametrize("bench", ["tran", "startup"])
def test_garbled_file_fails(tmp_path, capsys, bench, change, reason):
    path = write_tran(tmp_path) if bench == "tran" else write_startup(tmp_path, [full()] * 3)
    corrupt(path, change)
    code, figures, error = run(capsys, bench, "--dir", tmp_path)
    assert code == 1 and not figures
    assert reason in error


def test_garbled_push_file_fails(tmp_path, capsys):
    write_push(tmp_path, (196e6, 200e6, 210e6))
    corrupt(tmp_path / "push_hi.txt", lambda lines: lines[:300] + ["garbage"] + lines[301:])
    code, figures, error = run(capsys, "push", "--dir", tmp_path)
    assert code == 1 and not figures
    assert "push_hi.txt:301" in error
