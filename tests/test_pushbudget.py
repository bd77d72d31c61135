# Pushing budget
import re
import subprocess
import sys

import pytest

from rimos import ifpush, pushbudget, saturation
from rimos.design import ROOT

CASES = ROOT / "tests" / "cases" / "pushbudget"
SIZING = ROOT / "designs" / "ring3_sky130" / "sizing.json"
NETLIST = ROOT / "build" / "ring3_sky130" / "ring3_sky130.spice"
STAND_IN_NETLIST = ROOT / "tests" / "cases" / "ifpush" / "ring3.spice"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def budget(reference=(0.0, 0.0), stage=(0.0, 0.0), interface=(0.0, 0.0), block=3.0):
    return pushbudget.Budget("tt", block, interface, reference, stage)


def arguments(values="values.csv", interface="interface.csv", netlist=STAND_IN_NETLIST):
    return [str(SIZING), str(netlist), "--values", str(CASES / values), "--interface", str(CASES / interface)]


def fake_sweep(stage_high):
    """Sweep whose stage current at ff_hot rises by this ratio from 1.8 to 1.98 V, the reference by 0.1 %."""
    def sweep(sizing, netlist, process, temp, nominal, probes, folder, vctrl):
        reference, stage = (1.001, stage_high) if (process, temp) == ("ff", 125) else (1.001, 1.001)
        return [[4e-6, 8e-6, 1e-6], [4e-6, 8e-6, 1e-6], [4e-6 * reference, 8e-6 * stage, 1e-6]]
    return sweep


# Lines
@pytest.mark.parametrize("name, line", sorted(pushbudget.LINES.items()))
@pytest.mark.parametrize("offset, passes", [(-1e-4, True), (1e-4, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_each_line_either_side(name, line, offset, passes, sign):
    value = sign * (line + offset)
    row = {"reference": budget(reference=(value, 0.0), stage=(value, 0.0)),
           "stage copy": budget(stage=(value, 0.0)),
           "interface": budget(interface=(0.0, value))}[name]
    found = pushbudget.misses([row])
    print(name, value, found)
    assert row.contributors()[name] == pytest.approx(value)
    assert (found == []) is passes
    if not passes:
        assert found == [("tt", name, pytest.approx(value), line)]


# Largest-magnitude pick
@pytest.mark.parametrize("low, high, expected", [
    (0.2, 0.3, 0.3), (0.3, 0.2, 0.3), (-0.3, 0.2, -0.3), (0.2, -0.3, -0.3), (-0.2, -0.3, -0.3), (0.3, -0.3, 0.3)])
def test_larger_magnitude_in_both_orders(low, high, expected):
    assert pushbudget.larger(low, high) == expected


@pytest.mark.parametrize("reference, stage, copy", [
    ((0.5, 0.0), (0.6, 0.9), 0.9),
    ((0.0, 0.5), (0.9, 0.6), 0.9),
    ((0.2, -0.4), (0.3, 0.3), 0.7),
])
def test_stage_copy_is_taken_half_by_half(reference, stage, copy):
    row = budget(reference=reference, stage=stage)
    print(reference, stage, row.copy())
    assert row.contributors()["stage copy"] == pytest.approx(copy)


def test_remainder_takes_the_larger_halves():
    row = budget(stage=(1.2, 0.8), interface=(0.2, -0.3), block=3.0)
    assert row.remainder() == pytest.approx(3.0 - 1.2 + 0.3)


# Inputs
def test_block_pushing_is_read_by_corner():
    block, netlists = pushbudget.read_block(CASES / "values.csv")
    assert list(block) == list(CORNERS)
    assert block["ff_hot"] == pytest.approx(3.25266)
    assert set(netlists.values()) == {"layout"}


def test_interface_slopes_are_read_by_corner():
    slopes, supplies = pushbudget.read_interface(CASES / "interface.csv")
    assert list(slopes) == list(CORNERS)
    assert slopes["ff_hot"] == pytest.approx((0.279, 0.2506))
    assert set(supplies.values()) == {1.8}


def test_interface_table_of_ifpush_is_read_back(tmp_path):
    rows = [ifpush.CornerResult(name, 8e-6, (99e6, 100e6, 101e6), (1.62, 1.8, 1.98), (0.1 * index, -0.05 * index))
            for index, name in enumerate(CORNERS)]
    ifpush.write_csv(tmp_path / "ifpush.csv", rows)
    slopes, supplies = pushbudget.read_interface(tmp_path / "ifpush.csv")
    assert slopes == {name: pytest.approx((0.1 * index, -0.05 * index)) for index, name in enumerate(CORNERS)}
    assert supplies == {name: 1.8 for name in CORNERS}


@pytest.mark.parametrize("values, interface, message", [
    ("absent.csv", "interface.csv", "no such file"),
    ("values.csv", "absent.csv", "no such file"),
    ("values_garbled.csv", "interface.csv", "line 5: '2.838l3' is not a number"),
    ("values_short_line.csv", "interface.csv", "line 6: 4 fields"),
    ("values.csv", "interface_garbled.csv", "line 4: 'nan' is not a finite number"),
    ("values_missing_corner.csv", "interface.csv", "no block pushing for ff_hot"),
    ("values.csv", "interface_missing_corner.csv", "no interface pushing for ss_cold"),
    ("values.csv", "interface_other_supply.csv", "ff_cold was run at 1.62 V"),
    ("interface.csv", "interface.csv", "first line is not row,where,value,unit,netlist"),
])
def test_missing_garbled_or_short_input_fails(values, interface, message, capsys, monkeypatch):
    monkeypatch.setattr(pushbudget, "sweep_currents", fake_sweep(stage_high=1.001))
    code = pushbudget.main(arguments(values, interface))
    output, error = capsys.readouterr()
    print(values, interface, code, error.strip())
    assert code == 2
    assert message in error
    assert "missing" in output
    assert "INCOMPLETE" in output


def test_missing_netlist_fails(tmp_path, capsys):
    assert pushbudget.main(arguments(netlist=tmp_path / "none.spice")) == 2
    assert "netlist not found" in capsys.readouterr().err


def test_missing_limits_file_fails(tmp_path, capsys):
    assert pushbudget.main(arguments() + ["--limits", str(tmp_path / "none.toml")]) == 2
    assert "no such file" in capsys.readouterr().err


# Whole tool on a stand-in current sweep
def test_budget_within_every_line_passes(monkeypatch, capsys):
    monkeypatch.setattr(pushbudget, "sweep_currents", fake_sweep(stage_high=1.001))
    code = pushbudget.main(arguments())
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    assert output.count("currents at") == len(CORNERS)
    assert "MISS" not in output


def test_stage_copy_past_its_line_fails(monkeypatch, capsys):
    # A 1 % rise over 0.18 V is 5.556 %/V, and the reference's 0.1 % takes 0.556 %/V off it
    monkeypatch.setattr(pushbudget, "sweep_currents", fake_sweep(stage_high=1.01))
    code = pushbudget.main(arguments())
    output = capsys.readouterr().out
    print(output)
    assert code == 1
    assert "MISS stage copy at ff_hot: 5.0000 %/V" in output
    assert output.count("MISS") == 1


def test_failed_simulation_fails(monkeypatch, capsys):
    def failing(sizing, netlist, process, temp, *args):
        if (process, temp) == ("ss", -40):
            raise saturation.SimulationError("ngspice failed at ss -40 C 1.62 V")
        return fake_sweep(stage_high=1.001)(sizing, netlist, process, temp, *args)
    monkeypatch.setattr(pushbudget, "sweep_currents", failing)
    code = pushbudget.main(arguments())
    output, error = capsys.readouterr()
    print(output)
    assert code == 2
    assert "ss_cold: ngspice failed" in error
    assert output.count("missing") == 3 * 2 + 3


def test_dead_bias_fails(monkeypatch, capsys):
    monkeypatch.setattr(pushbudget, "sweep_currents", lambda *args: [[1e-12, 1e-12, 1e-12]] * 3)
    assert pushbudget.main(arguments()) == 2
    assert "has not started" in capsys.readouterr().err


def test_miss_is_printed_beside_a_missing_input(monkeypatch, capsys):
    monkeypatch.setattr(pushbudget, "sweep_currents", fake_sweep(stage_high=1.01))
    code = pushbudget.main(arguments(values="values_missing_corner.csv"))
    output = capsys.readouterr().out
    assert code == 2
    assert "MISS stage copy at ff_hot" in output


# Whole tool through ngspice
@pytest.mark.ngspice
def test_currents_of_the_built_netlist_at_every_corner():
    if not NETLIST.is_file():
        pytest.fail(f"netlist not built: {NETLIST} (run make netlist)")
    result = subprocess.run([sys.executable, "-m", "rimos.pushbudget", *arguments(netlist=NETLIST)],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(result.stdout)
    assert result.returncode in (0, 1), result.stdout + result.stderr
    assert result.stdout.count("currents at") == len(CORNERS)
    for label in ("reference", "stage"):
        assert len(re.findall(rf"^  {label} +\d", result.stdout, re.M)) == len(CORNERS)


# Design at the corner with the largest stage copy slope
@pytest.mark.ngspice
def test_design_stage_copy_within_its_line_at_ss_cold(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"netlist not built: {NETLIST} (run make netlist)")
    corners = [corner for corner in pushbudget.load_corners(pushbudget.LIMITS_FILE) if corner.name == "ss_cold"]
    problems = []
    measured = pushbudget.measure_currents(SIZING, str(NETLIST), corners, tmp_path, problems)
    assert not problems
    budget = pushbudget.Budget("ss_cold", reference=measured["ss_cold"]["reference"],
                               stage=measured["ss_cold"]["stage"])
    copy = budget.contributors()["stage copy"]
    print(f"stage copy at ss_cold: {copy:.4f} %/V")
    assert pushbudget.within(copy, pushbudget.LINES["stage copy"])
