# Predicted against simulated figures
import math
import stat

import numpy as np
import pytest

from rimos import prediction
from rimos.design import ROOT
from rimos.measure import MeasureError
from rimos.prediction import PredictionError

CONFIG = ROOT / "signoff" / "ring3_sky130.toml"
NETLIST = ROOT / "build" / "ring3_sky130" / "ring3_sky130.spice"

LEVEL = 0.69
LIMIT = 16e-3
PERIOD = 1.3e-9
RATE = 1.6e9
STEP = 1e-12
VALUES = ("row,where,value,unit,netlist\nfreq_typ,tt,197.343,MHz,layout\n"
          "supply_current,ff_hot vdd=1.98,121.306,uA,layout\n")


# Growing sine about LEVEL, one period and one rate a cycle, with a quarter cycle before the first crossing
def wave(periods, rates, start=1e-9, height=1e-6, tail=0.25):
    knots = np.concatenate([[0.0], np.cumsum(periods)])
    stop = knots[-1] + tail * periods[-1]
    time = np.arange(-0.25 * periods[0], stop, STEP) + STEP / 2
    phase = 2 * np.pi * np.interp(time, knots, np.arange(len(knots)), left=None, right=None)
    phase = np.where(time < 0, 2 * np.pi * time / periods[0], phase)
    phase = np.where(time > knots[-1], 2 * np.pi * (len(periods) + (time - knots[-1]) / periods[-1]), phase)
    growth = np.interp(time, knots, np.concatenate([[0.0], np.cumsum(np.multiply(rates, periods))]))
    growth = np.where(time < 0, rates[0] * time, growth)
    growth = np.where(time > knots[-1], growth[-1] + rates[-1] * (time - knots[-1]), growth)
    return time + start, LEVEL + height * np.exp(growth) * np.sin(phase)


def read(periods, rates, **options):
    time, values = wave(periods, rates, **options)
    return prediction.read_startup(time, values, LEVEL, LIMIT, time[0])


# Period and growth-rate readers
def test_growing_sine_gives_its_period_and_rate():
    found = read([PERIOD] * 4, [RATE] * 4)
    print(f"\nread {found.period * 1e9:.5f} ns and {found.rate * 1e-6:.2f} 1/us over {found.lobes} lobes")
    assert found.period == pytest.approx(PERIOD, rel=1e-4)
    assert found.rate == pytest.approx(RATE, rel=1e-3)
    assert found.lobes == 8


def test_decaying_sine_gives_a_negative_rate():
    found = read([PERIOD] * 4, [-RATE] * 4, height=5e-3)
    assert found.rate == pytest.approx(-RATE, rel=1e-3)


@pytest.mark.parametrize("ratio", [1.10, 1 / 1.10], ids=["longer_second", "longer_first"])
def test_unequal_first_cycles_just_inside_the_spread_pass(ratio):
    found = read([PERIOD, PERIOD * ratio], [RATE, RATE])
    assert found.period == pytest.approx(PERIOD * (1 + ratio) / 2, rel=1e-3)
    assert found.spread == pytest.approx((max(ratio, 1 / ratio) - 1) / (max(ratio, 1 / ratio) + 1), rel=1e-2)


@pytest.mark.parametrize("ratio", [1.11, 1 / 1.11], ids=["longer_second", "longer_first"])
def test_unequal_first_cycles_just_past_the_spread_fail(ratio):
    with pytest.raises(MeasureError, match="first cycles differ"):
        read([PERIOD, PERIOD * ratio], [RATE, RATE])


@pytest.mark.parametrize("ratio", [1.20, 1 / 1.20], ids=["faster_second", "faster_first"])
def test_unequal_growth_just_inside_the_spread_passes(ratio):
    found = read([PERIOD] * 2, [RATE, RATE * ratio])
    assert min(RATE, RATE * ratio) < found.rate < max(RATE, RATE * ratio)


@pytest.mark.parametrize("ratio", [1.24, 1 / 1.24], ids=["faster_second", "faster_first"])
def test_unequal_growth_just_past_the_spread_fails(ratio):
    with pytest.raises(MeasureError, match="grow at rates"):
        read([PERIOD] * 2, [RATE, RATE * ratio])


def test_two_whole_periods_are_enough():
    found = read([PERIOD] * 2, [0.0] * 2)
    assert found.lobes == 4


def test_one_crossing_short_of_two_whole_periods_fails():
    with pytest.raises(MeasureError, match="4 crossings .* need 5"):
        read([PERIOD], [0.0], tail=0.75)


def test_swing_past_the_limit_ends_the_window():
    # Grow past LIMIT within the second cycle, so only one whole period lies below it
    with pytest.raises(MeasureError, match="before the swing passes"):
        read([PERIOD] * 4, [RATE] * 4, height=3e-3)


def test_waveform_with_no_crossing_fails():
    time = np.arange(0, 10e-9, STEP)
    with pytest.raises(MeasureError, match="0 crossings"):
        prediction.read_startup(time, LEVEL + 1e-6 * np.exp(RATE * time), LEVEL, LIMIT, 0.0)


def test_waveform_already_past_the_limit_fails():
    time, values = wave([PERIOD] * 4, [0.0] * 4, height=2 * LIMIT)
    with pytest.raises(MeasureError, match="0 crossings"):
        prediction.read_startup(time, values, LEVEL, LIMIT, time[0])


# Settled reader
def test_settled_triangle_gives_its_frequency_and_peak():
    time = np.arange(0, 300e-9, 20e-12)
    fraction = (time * 190e6) % 1
    values = 0.05 + 0.78 * np.where(fraction < 0.5, 2 * fraction, 2 - 2 * fraction)
    frequency, peak = prediction.read_settled(time, values, 1.8)
    assert frequency == pytest.approx(190e6, rel=1e-4)
    assert peak == pytest.approx(0.83, abs=2e-3)


def test_settled_reader_refuses_a_drifting_ring():
    time = np.arange(0, 300e-9, 20e-12)
    fraction = (190e6 * time * (1 + 0.05 * time / 300e-9)) % 1
    values = 0.05 + 0.78 * np.where(fraction < 0.5, 2 * fraction, 2 - 2 * fraction)
    with pytest.raises(MeasureError, match="moves by"):
        prediction.read_settled(time, values, 1.8)


# Values of signoff sim
def values_file(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_values_file_gives_its_value(tmp_path):
    assert prediction.read_values(values_file(tmp_path, VALUES), "freq_typ", "tt", "layout") == 197.343


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(PredictionError, match="signoff wrote no values"):
        prediction.read_values(tmp_path / "values.csv", "freq_typ", "tt", "layout")


@pytest.mark.parametrize("text, message", [
    ("", "no row, where"),
    ("\x00\x01garbled\n", "no row, where"),
    ("row;where;value\nfreq_typ;tt;197\n", "no row, where"),
    ("row,where,value,unit,netlist\nfreq_typ,tt,fast,MHz,layout\n", "not a number"),
    ("row,where,value,unit,netlist\nfreq_typ,tt,nan,MHz,layout\n", "is nan"),
    ("row,where,value,unit,netlist\nfreq_typ,tt,0,MHz,layout\n", "is 0"),
    ("row,where,value,unit,netlist\nfreq_typ,tt,197,MHz,schematic\n", "from the schematic netlist"),
    ("row,where,value,unit,netlist\nfreq_typ,ss_cold,197,MHz,layout\n", "0 values"),
    (VALUES + "freq_typ,tt,198,MHz,layout\n", "2 values"),
], ids=["empty", "binary", "semicolons", "word", "nan", "zero", "schematic", "other_corner", "twice"])
def test_garbled_values_file_fails(tmp_path, text, message):
    with pytest.raises(PredictionError, match=message):
        prediction.read_values(values_file(tmp_path, text), "freq_typ", "tt", "layout")


# Runs that fail
@pytest.fixture(scope="module")
def block():
    if not NETLIST.is_file():
        pytest.fail(f"netlist not built: {NETLIST} (run make netlist)")
    return prediction.read_block(CONFIG)


def fake_signoff(tmp_path, code, text, values=None):
    lines = ["#!/bin/sh", f"echo '{text}'"]
    if values is not None:
        folder = "build/signoff/ring3_sky130.sim.tran/spec"
        lines += [f"mkdir -p {folder}", f"cat > {folder}/values.csv <<'END'", values.rstrip("\n"), "END"]
    script = tmp_path / "signoff"
    script.write_text("\n".join(lines + [f"exit {code}", ""]))
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(script)


def fake_context(block, tmp_path, code, text, values=None):
    return prediction.Context(block, tmp_path / "runs", command=fake_signoff(tmp_path, code, text, values),
                              root=tmp_path)


def test_signoff_values_are_read_after_a_missed_row(block, tmp_path):
    context = fake_context(block, tmp_path, 1, "row duty_cycle, missed", VALUES)
    label, value = context.signoff("freq_typ", "tt")
    assert value == 197.343
    assert label.endswith("sim signoff/ring3_sky130.toml tran --corner tt")


def test_signoff_run_that_fails_stops_the_table(block, tmp_path):
    context = fake_context(block, tmp_path, 2, "SIGNOFF ERROR", VALUES)
    with pytest.raises(PredictionError, match="exited 2: SIGNOFF ERROR"):
        context.signoff("freq_typ", "tt")


def test_signoff_run_that_writes_no_values_fails(block, tmp_path):
    context = fake_context(block, tmp_path, 0, "tran tt: freq_mhz=200")
    with pytest.raises(PredictionError, match="signoff wrote no values"):
        context.signoff("freq_typ", "tt")


def test_values_of_an_earlier_run_are_not_read(block, tmp_path):
    stale = tmp_path / "build" / "signoff" / "ring3_sky130.sim.tran" / "spec" / "values.csv"
    stale.parent.mkdir(parents=True)
    stale.write_text(VALUES)
    context = fake_context(block, tmp_path, 0, "tran tt: freq_mhz=200")
    with pytest.raises(PredictionError, match="signoff wrote no values"):
        context.signoff("freq_typ", "tt")


def test_signoff_run_that_hangs_fails(block, tmp_path):
    script = tmp_path / "signoff"
    script.write_text("#!/bin/sh\nsleep 5\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    with pytest.raises(PredictionError, match="ran past 1 s"):
        prediction.signoff_sim(block, "tran", "tt", command=str(script), root=tmp_path, timeout=1)


def test_missing_signoff_fails(block, tmp_path):
    with pytest.raises(PredictionError, match="not found"):
        prediction.signoff_sim(block, "tran", "tt", command=str(tmp_path / "nosuch"), root=tmp_path)


@pytest.mark.ngspice
def test_ngspice_run_that_fails_stops_the_table(block, tmp_path):
    run = prediction.new_run(block, tmp_path, "broken", "* broken deck\nX1 a b nosuch\n.end\n", "kick.txt")
    with pytest.raises(PredictionError, match="broken: ngspice"):
        prediction.run_decks([run], 1)


def test_command_exits_2_and_prints_no_table(block, tmp_path, monkeypatch, capsys):
    def failed(*args, **options):
        raise PredictionError("signoff sim signoff/ring3_sky130.toml tran --corner tt exited 2: SIGNOFF ERROR")
    own = prediction.Own(0.69, prediction.Startup(PERIOD, RATE, 4, 8, 0.0), None, None, 190e6, 0.83)
    monkeypatch.setattr(prediction.Context, "own", lambda self: own)
    monkeypatch.setattr(prediction, "signoff_sim", failed)
    out = tmp_path / "table.csv"
    out.write_text("old table")
    code = prediction.main([str(CONFIG), "--csv", str(out), "--build", str(tmp_path / "runs")])
    printed = capsys.readouterr()
    print(printed.err)
    assert code == 2
    assert "SIGNOFF ERROR" in printed.err
    assert "predicted against simulated" not in printed.out
    assert not out.exists()


def test_sizing_without_predictions_fails(tmp_path):
    sizing = (ROOT / "designs" / "ring3_sky130" / "sizing.json").read_text()
    path = tmp_path / "sizing.json"
    path.write_text(sizing.replace('"predicted"', '"forecast"'))
    with pytest.raises(PredictionError, match="no predicted.startup_mhz"):
        prediction.read_block(CONFIG, path)


def test_sizing_older_than_the_netlist_fails(tmp_path):
    sizing = (ROOT / "designs" / "ring3_sky130" / "sizing.json").read_text()
    path = tmp_path / "sizing.json"
    path.write_text(sizing.replace('"name": "MD", "type": "nfet_01v8", "d": "out", "g": "in", "s": "VSS", "b": "VSS", '
                                   '"w": 0.84, "l": 0.2, "fingers": 6',
                                   '"name": "MD", "type": "nfet_01v8", "d": "out", "g": "in", "s": "VSS", "b": "VSS", '
                                   '"w": 0.84, "l": 0.2, "fingers": 5'))
    with pytest.raises(PredictionError, match="fingers is 6 in the netlist and 5 in the sizing"):
        prediction.read_block(CONFIG, path)


def test_junction_areas_are_set_to_zero(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("XM1 d g s b nfet L=0.2 W=0.84 ad='W * 0.29' as=1e-12 pd='2 * W' ps=2.1u nrd='0.29 / W'\n")
    stripped = prediction.without_junctions(netlist, tmp_path / "bare.spice").read_text()
    assert stripped == "XM1 d g s b nfet L=0.2 W=0.84 ad=0 as=0 pd=0 ps=0 nrd='0.29 / W'\n"


def test_netlist_without_junction_areas_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("XM1 d g s b nfet L=0.2 W=0.84\n")
    with pytest.raises(PredictionError, match="no drain or source areas"):
        prediction.without_junctions(netlist, tmp_path / "bare.spice")


def test_zero_figure_is_never_printed(block, tmp_path):
    def zero(context):
        return [prediction.Row("start-up frequency at tt", "MHz", 965.3, 0.0, "kick deck")]
    with pytest.raises(PredictionError, match="not a figure to compare"):
        prediction.collect(prediction.Context(block, tmp_path), [zero])


def test_csv_holds_every_row(tmp_path):
    rows = [prediction.Row("settled frequency at tt, trimmed", "MHz", 200.0, 197.343, "signoff sim")]
    prediction.write_csv(tmp_path / "table.csv", rows)
    lines = (tmp_path / "table.csv").read_text().splitlines()
    assert lines[0] == ",".join(prediction.CSV_FIELDS)
    assert lines[1] == '"settled frequency at tt, trimmed",MHz,200,197.343,-1.33,signoff sim'


# Kick deck through ngspice
@pytest.mark.ngspice
def test_kick_deck_period_lies_within_20_percent_of_the_poles(block, tmp_path):
    run = prediction.new_run(block, tmp_path, "kick", prediction.kick_deck(block), "kick.txt")
    prediction.run_decks([run], 1)
    _, loop = prediction.lumped_ring(block)
    level, startup = prediction.read_kick(block, run, loop)
    predicted = 1e-6 / block.predicted["startup_mhz"]
    deviation = startup.period / predicted - 1
    print(f"\nkick from {level:.4f} V: {startup.period * 1e9:.4f} ns over {startup.lobes} lobes, "
          f"poles {predicted * 1e9:.4f} ns ({deviation * 100:+.1f} %); growth {startup.rate * 1e-6:.1f} 1/us, "
          f"pole's real part {prediction.pole(block).real * 1e-6:.1f} 1/us")
    assert math.isfinite(startup.period)
    assert abs(deviation) <= 0.20, ("the loop node's capacitance at the equilibrium exceeds the sizing's Co "
                                    "(sizing document, section Predicted against simulated)")


# Pushing rows
def test_pushing_rows_stop_when_an_operating_point_fails(block, tmp_path, monkeypatch):
    from rimos import pushbudget

    def failed(sizing_path, netlist, corners, folder, problems):
        problems.append("tt: ngspice failed")
        return {}
    monkeypatch.setattr(pushbudget, "measure_currents", failed)
    with pytest.raises(PredictionError, match="pushing lines: tt: ngspice failed"):
        prediction.pushing_rows(prediction.Context(block, tmp_path))


def test_pushing_rows_read_the_push_bench(block, tmp_path, monkeypatch):
    from rimos import pushbudget
    monkeypatch.setattr(pushbudget, "measure_currents", lambda *args: {"tt": {"reference": (0.4, 0.2),
                                                                             "stage": (1.4, 0.8)}})
    values = "row,where,value,unit,netlist\npushing,tt,2.7446,%/V,layout\n"
    script = tmp_path / "signoff"
    folder = "build/signoff/ring3_sky130.sim.push/spec"
    script.write_text("\n".join(["#!/bin/sh", f"mkdir -p {folder}", f"cat > {folder}/values.csv <<'END'",
                                 values.rstrip("\n"), "END", "exit 0", ""]))
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    rows = prediction.pushing_rows(prediction.Context(block, tmp_path / "runs", command=str(script), root=tmp_path))
    assert [row.simulated for row in rows] == pytest.approx([0.4, 1.0, 2.7446])
    assert rows[2].run.endswith("push --corner tt")
