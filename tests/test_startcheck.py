# Start-up check tests
import csv
import re
import sys
import threading
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rimos import startcheck  # noqa: E402
from rimos.startcheck import CheckError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "own"
NETLIST = ROOT / "build" / "ring3_sky130" / "ring3_sky130.spice"
REFERENCE = "@m.xbias.xmpd.msky130_fd_pr__pfet_01v8[id]"
EDGE = startcheck.FAST_RAMP + startcheck.OFF_TIME


def flat(times, value):
    times = np.array(times)
    return {"time": times, "ref": np.full(times.size, value), "bias": np.full(times.size, value)}


def grouped(name, columns):
    groups = {}
    with open(CASES / name) as handle:
        for row in csv.DictReader(handle):
            groups.setdefault(row["case"], []).append(row)
    return {case: {key: np.array([float(row[column]) * scale for row in rows])
                   for key, (column, scale) in columns.items()}
            for case, rows in groups.items()}


def fast_trace(ref_ua, bias_ua=10.0):
    trace = flat([0, 2.5e-6, 3e-6], ref_ua * 1e-6)
    trace["bias"] = np.full(3, bias_ua * 1e-6)
    return trace


# Corners and netlist
def test_corners_come_from_the_limits_file():
    corners = startcheck.load_corners()
    print("corners:", ", ".join(corner.name for corner in corners))
    assert [corner.name for corner in corners] == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert {corner.vctrl for corner in corners} == {0.75}
    assert corners[0].supplies() == (1.62, 1.8, 1.98)


def test_missing_limits_file_and_unknown_corner_fail(tmp_path):
    with pytest.raises(CheckError):
        startcheck.load_corners(tmp_path / "absent.toml")
    with pytest.raises(CheckError):
        startcheck.pick_corners(startcheck.load_corners(), ["nokit"])


def test_harness_copies_the_top_cell_with_the_loop_held():
    design = startcheck.Design.read(CASES / "ring3_min.spice")
    bias, loads = design.harness()
    print(bias, *loads, sep="\n")
    assert bias == "xbias VDDB VSS VCTRL vbp vbc vcn ring3_bias"
    assert loads[0] == "xs1 VDD VSS vbp vbc VSS n1 ring3_stage"
    assert loads[3] == "xi1 n1 OUT1 VDD VSS vbp vcn ring3_iface"
    assert len(loads) == 6
    assert design.reference_probe(design.bias_name) == REFERENCE
    assert design.block_bias_path() == "x1.xbias"
    assert startcheck.device_probe(design.bias, "xbias", "XMNC", "vds") == "@m.xbias.xmnc.msky130_fd_pr__nfet_01v8[vds]"


def test_quoted_parameters_do_not_read_as_nets():
    cells = startcheck.read_netlist(CASES / "ring3_min.spice")
    assert cells["ring3_bias"].elements["xmnv"] == ("sky130_fd_pr__nfet_01v8", ["a", "VCTRL", "VSS", "VSS"])
    assert cells["ring3_bias"].elements["xmnc"] == ("sky130_fd_pr__nfet_01v8", ["vbp", "vcn", "a", "VSS"])


@pytest.mark.parametrize("name, message", [("ring3_noport.spice", "no port vbp"),
                                           ("ring3_badpins.spice", "pins"), ("absent.spice", "no such netlist")])
def test_netlist_without_a_port_pin_or_file_fails(name, message):
    with pytest.raises(CheckError, match=message):
        startcheck.Design.read(CASES / name)


def test_bias_deck_renders_with_gear_and_ramp():
    design = startcheck.Design.read(CASES / "ring3_min.spice")
    corner = startcheck.load_corners()[1]
    run = startcheck.harness_tran(design, corner, 1.62, "slow", "/tmp")
    print(run.deck)
    assert run.deck.startswith("* ring3_bias")
    assert "option method=gear" in run.deck
    assert "pwl(0 0 0.001 1.62)" in run.deck
    assert ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss" in run.deck


# Reading
@pytest.mark.parametrize("name", ["absent.txt", "garbled.txt", "header_only.txt", "short_row.txt"])
def test_bad_simulator_output_fails(name):
    columns = startcheck.harness_probes(startcheck.Design.read(CASES / "ring3_min.spice"))
    with pytest.raises(CheckError):
        startcheck.read_trace(CASES / name, columns)


def test_missing_column_fails():
    with pytest.raises(CheckError, match="no column"):
        startcheck.read_table(CASES / "fast_good.txt", ["v(x1.n1)"])


def test_good_output_reads():
    columns = startcheck.harness_probes(startcheck.Design.read(CASES / "ring3_min.spice"))
    trace = startcheck.read_trace(CASES / "fast_good.txt", columns)
    assert trace["ref"][-1] == pytest.approx(4.3e-6)
    assert trace["time"][-1] == pytest.approx(3e-6)


# Slow ramp
def ramp_cases():
    with open(CASES / "ramp_cases.csv") as handle:
        return list(csv.DictReader(handle))


@pytest.mark.parametrize("case", ramp_cases(), ids=lambda case: case["case"])
def test_ramp_limits(case):
    fast = fast_trace(float(case["fast_ref_ua"]), float(case["fast_bias_ua"]))
    slow = flat([0, 1e-3, 1.05e-3], float(case["slow_ref_ua"]) * 1e-6)
    slow["bias"] = np.full(3, float(case["slow_bias_ua"]) * 1e-6)
    dc = {"sweep": np.array([0, 0.9, 1.8]), "ref": slow["ref"], "bias": slow["bias"]}
    row = startcheck.judge_ramp("tt", 1.8, fast, slow, dc)
    print(case["case"], row.values, row.misses)
    assert row.passed == (case["expect"] == "pass")


def test_unsteady_fast_ramp_is_void():
    columns = startcheck.harness_probes(startcheck.Design.read(CASES / "ring3_min.spice"))
    fast = startcheck.read_trace(CASES / "fast_drift.txt", columns)
    slow = flat([0, 1e-3, 1.05e-3], 4.3e-6)
    dc = {"sweep": np.array([0, 1.8]), "ref": np.array([0, 4.3e-6]), "bias": np.array([0, 1e-5])}
    with pytest.raises(CheckError, match="not steady"):
        startcheck.judge_ramp("tt", 1.8, fast, slow, dc)


def test_dc_sweep_short_of_the_supply_is_void():
    dc = {"sweep": np.array([0, 1.5]), "ref": np.array([0, 4e-6]), "bias": np.array([0, 1e-5])}
    with pytest.raises(CheckError, match="DC sweep"):
        startcheck.judge_ramp("tt", 1.8, fast_trace(4.0), flat([0, 1e-3, 1.05e-3], 4e-6), dc)


# VCTRL step, bias alone
STEPS = grouped("step_cases.csv", {"time": ("time_ns", 1e-9), "ref": ("ref_ua", 1e-6)})


@pytest.mark.parametrize("case, passed, settle_ns", [("settle_999", True, 999), ("settle_1001", False, 1001),
                                                     ("overshoot", True, 230), ("never", False, None)])
def test_step_limits(case, passed, settle_ns):
    row = startcheck.judge_step("tt", 1.8, fast_trace(4.0), STEPS[case])
    print(case, row.values, row.misses)
    assert row.passed == passed
    if settle_ns is None:
        assert row.values["settle_ns"] is None
    else:
        assert row.values["settle_ns"] == pytest.approx(settle_ns, abs=1e-6)


def test_step_run_cut_short_is_void():
    trace = {key: values[:3] for key, values in STEPS["settle_999"].items()}
    with pytest.raises(CheckError, match="ends before"):
        startcheck.judge_step("tt", 1.8, fast_trace(4.0), trace)


def test_settle_time_inside_from_the_step_is_zero():
    times = np.array([0, EDGE, 2e-6, 3e-6])
    assert startcheck.settle_time(times, np.full(4, 4e-6), 4e-6, EDGE) == 0.0


# VCTRL step, whole block
BLOCKS = grouped("block_cases.csv", {"time": ("time_ns", 1e-9), "ref": ("ref_ua", 1e-6), "out1": ("out1", 1),
                                     "out2": ("out2", 1), "out3": ("out3", 1)})


@pytest.mark.parametrize("case, passed, last, swing_ns", [
    ("swing_299", True, None, 299), ("swing_301", False, None, 301),
    ("late_out1", False, "OUT1", 499), ("late_out3", False, "OUT3", 499), ("flat_out2", False, None, None),
    ("stops", False, None, None)])
def test_block_limits(case, passed, last, swing_ns):
    row = startcheck.judge_block("tt", 1.8, fast_trace(4.0), BLOCKS[case])
    print(case, row.values, row.misses)
    assert row.passed == passed
    assert row.values["settle_ns"] == pytest.approx(80)
    if last:
        assert row.values["last"] == last
    if swing_ns is None:
        assert row.values["swing_ns"] is None
        assert ("OUT1, OUT2, OUT3" if case == "stops" else "OUT2") in row.misses[0]
    else:
        assert row.values["swing_ns"] == pytest.approx(swing_ns, abs=1e-6)


def test_latest_picks_the_worst_in_either_order():
    assert startcheck.latest([1e-6, 2e-6]) == 2e-6
    assert startcheck.latest([2e-6, 1e-6]) == 2e-6
    assert startcheck.latest([None, 1e-6]) is None
    assert startcheck.latest([1e-6, None]) is None


# Runs that fail
def test_missing_garbled_or_failed_run_fails(tmp_path):
    design = startcheck.Design.read(CASES / "ring3_min.spice")
    corner = startcheck.load_corners()[0]
    points = [(corner, 1.8)]

    def run(kind, output, error=""):
        return startcheck.Run(kind, CASES, "", output, error=error)

    cases = {
        "missing": run("step", "absent.txt"),
        "garbled": run("step", "garbled.txt"),
        "failed": run("step", "fast_good.txt", error="ngspice exit 1"),
    }
    for label, step in cases.items():
        runs = {("fast", "tt", 1.8): run("fast", "fast_good.txt"), ("step", "tt", 1.8): step}
        rows = startcheck.evaluate(design, points, runs)
        print(label, rows[0].misses)
        assert len(rows) == 1
        assert not rows[0].passed
        assert rows[0].misses[0].startswith("void")


# Runs at a time
@pytest.mark.parametrize("jobs", [1, 3, 5])
def test_jobs_are_honoured(jobs, capsys):
    lock = threading.Lock()
    state = {"running": 0, "most": 0}

    def action(run):
        with lock:
            state["running"] += 1
            state["most"] = max(state["most"], state["running"])
        time.sleep(0.05)
        with lock:
            state["running"] -= 1
        return run

    runs = [startcheck.Run(f"run{index}", CASES, "", "none.txt") for index in range(2 * jobs)]
    assert len(startcheck.run_all(runs, jobs, action=action)) == 2 * jobs
    print(f"--jobs {jobs}: {state['most']} at once")
    assert state["most"] == jobs
    assert f"{jobs} at a time" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["0", "-2", "two", "1.5"])
def test_bad_job_counts_are_refused(text, capsys):
    with pytest.raises(SystemExit) as stop:
        startcheck.main(["ring3.spice", "--jobs", text])
    assert stop.value.code == 2
    error = capsys.readouterr().err
    print(error.strip().splitlines()[-1])
    assert "--jobs" in error


@pytest.mark.parametrize("jobs", [0, -1, 2.0])
def test_run_all_refuses_a_bad_job_count(jobs):
    with pytest.raises(CheckError, match="runs at a time"):
        startcheck.run_all([], jobs)


def test_command_fails_without_a_netlist(tmp_path, capsys):
    assert startcheck.main([str(tmp_path / "absent.spice")]) != 0
    assert "no such netlist" in capsys.readouterr().err


# End to end
@pytest.mark.slow
def test_end_to_end_at_tt(tmp_path, run_check):
    code, output = run_check(startcheck.main, [str(NETLIST), "--corner", "tt", "--vdd", "1.8", "--build", str(tmp_path)],
                             "startcheck at tt, 1.8 V", "slow ramp")

    # Check that every run ran and every case was judged
    assert "void" not in output
    assert len(re.findall(r"^  \S+\s+\d+\.\d s  ok ", output, re.M)) == 5
    summary = re.search(r"startcheck: (\d+) passed, (\d+) failed", output)
    assert summary and int(summary[1]) + int(summary[2]) == 3
    assert code == (0 if summary[2] == "0" else 1)


def test_models_come_from_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CheckError, match=f"model library not found: {tmp_path}"):
        startcheck.render("bias_dc.sp.j2")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(CheckError, match="PDK_ROOT is not set"):
        startcheck.render("bias_dc.sp.j2")
