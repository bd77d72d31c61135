# Supply current split
import re

import numpy as np
import pytest

from rimos import measure, split
from rimos.design import ROOT

CASES = ROOT / "tests" / "cases" / "split"
LOADS = 30e-15

# Group and far end of every meter of tiny.spice
EXPECTED = {
    "vmeter_x0_d": ("stage", "xs1_x"),
    "vmeter_x0_b": ("other", ""),
    "vmeter_x1_s": ("stage", "xs2_x"),
    "vmeter_x1_b": ("other", ""),
    "vmeter_x2_b": ("other", ""),
    "vmeter_x3_s": ("iface_load", "xi1_r"),
    "vmeter_x3_b": ("other", ""),
    "vmeter_x4_d": ("iface_load", "xi2_q"),
    "vmeter_x4_b": ("other", ""),
    "vmeter_x5_s": ("out_inv", "out1"),
    "vmeter_x5_b": ("other", ""),
    "vsink_x6_d": ("out_inv", "out1"),
    "vmeter_x7_s": ("bias", "vbp"),
    "vmeter_x7_b": ("other", ""),
    "vmeter_x8_d": ("bias", "xbias_su"),
    "vmeter_x8_b": ("other", ""),
    "vmeter_cw0_2": ("other", ""),
    "vmeter_cw1_1": ("other", ""),
}


def tiny_meters():
    return split.rewrite(CASES / "tiny.spice", "ring3_sky130")[1]


def figures_of(name):
    meters = tiny_meters()
    columns = [*measure.COLUMNS, *(meter.column("x1") for meter in meters)]
    waves = split.read_waves(CASES / name, columns)
    return split.split_figures(waves, meters, "x1", LOADS, 100e-9)


# Netlist
def test_every_meter_of_the_tiny_netlist_is_placed():
    meters = tiny_meters()
    found = {meter.name: (meter.group, meter.net) for meter in meters}
    print(f"\n{len(found)} meters: " + ", ".join(f"{name} {group}" for name, (group, _) in found.items()))
    assert found == EXPECTED
    assert [meter.name for meter in meters if meter.ground] == ["vsink_x6_d"]


def test_nothing_but_meters_stays_on_vdd():
    text, meters = split.rewrite(CASES / "tiny.spice", "ring3_sky130")
    body = text[text.lower().index(".subckt ring3_sky130"):].splitlines()[1:-1]
    on_supply = [line.split()[0].lower() for line in body if "vdd" in (word.lower() for word in line.split()[1:])]
    assert sorted(on_supply) == sorted(meter.name for meter in meters if not meter.ground)

    # Each moved node joins its meter to one element terminal
    for meter in meters:
        node = split.moved_node(meter)
        users = [line.split()[0].lower() for line in body if node in line.lower().split()]
        assert users == [meter.name, meter.element.lower()], node


def test_device_on_vdd_that_no_rule_places_fails():
    with pytest.raises(split.SplitError, match=r"X0 .* matches no rule"):
        split.rewrite(CASES / "nomatch.spice", "ring3_sky130")


def test_mos_capacitor_is_placed_by_its_gate():
    meters = split.rewrite(CASES / "capacitor.spice", "ring3_sky130")[1]
    found = {meter.name: (meter.group, meter.net) for meter in meters}
    assert found == {
        "vmeter_x0_d": ("bias", "xbias_su"), "vmeter_x0_s": ("bias", "xbias_su"), "vmeter_x0_b": ("other", ""),
        "vmeter_x1_d": ("bias", "xbias_su"), "vmeter_x1_s": ("bias", "xbias_su"), "vmeter_x1_b": ("other", ""),
        "vmeter_x2_s": ("bias", "vbp"), "vmeter_x2_b": ("other", ""),
    }


def test_mos_capacitor_on_no_bias_net_fails():
    with pytest.raises(split.SplitError, match=r"X0 .* matches no rule"):
        split.rewrite(CASES / "capacitor_nomatch.spice", "ring3_sky130")


@pytest.mark.parametrize("name, message", [
    ("garbled.spice", "X9: cannot read parameter 'ps='"),
    ("absent.spice", "no such file"),
])
def test_bad_netlists_fail(name, message):
    with pytest.raises(split.SplitError, match=message):
        split.rewrite(CASES / name, "ring3_sky130")


@pytest.mark.parametrize("line, message", [
    ("X1 a b c sky130_fd_pr__pfet_01v8 w=1 l=1", "3 nets"),
    ("X1 a b c d nosuch w=1 l=1", "not a fet"),
    ("C1 a b 1x", "not a number"),
    ("V1 a b 0", "type V"),
])
def test_unreadable_elements_fail(line, message):
    with pytest.raises(split.SplitError, match=message):
        split.parse_element(line.split(), set())


def test_instance_of_a_subcircuit_fails():
    with pytest.raises(split.SplitError, match="flat netlist"):
        split.parse_element("X1 VDD VSS ring3_stage".split(), {"ring3_stage"})


def test_command_line_fails_before_ngspice(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    for name in ("absent.spice", "garbled.spice", "nomatch.spice"):
        code = split.main(["--netlist", str(CASES / name), "--header", str(header), "--dir", str(tmp_path)])
        assert code == 1, name
    assert split.main(["--netlist", "", "--header", str(header), "--dir", str(tmp_path)]) == 2
    assert "split: failed" in capsys.readouterr().err


# Deck
def test_deck_takes_the_tran_stimulus_and_adds_the_meters():
    meters = tiny_meters()
    deck, instance, loads = split.tran_deck(ROOT / "benches" / "tran.sp", "ring3_sky130", "header.spice", "cells.spice", meters)
    assert instance == "x1"
    assert loads == pytest.approx(LOADS)
    assert "tran 20p 300n" in deck
    assert "Vsupply VDD 0 pwl(0 0 2n {vdd})" in deck
    written = re.search(r"^wrdata split.txt (.*)$", deck, re.MULTILINE).group(1).split()
    assert written == [*measure.COLUMNS[1:], *(meter.column("x1") for meter in meters)]


def test_operating_point_holds_the_supply():
    deck, _ = split.op_deck(ROOT / "benches" / "tran.sp", "ring3_sky130", "header.spice", "cells.spice", tiny_meters())
    assert "Vsupply VDD 0 {vdd}" in deck
    assert "pwl" not in deck
    assert "print i(v.x1.vmeter_x0_d)" in deck


def test_operating_point_figures_by_stage():
    log = "i(v.x1.vmeter_x0_d) = 7.000000e-06\n  i(v.x1.vmeter_x1_s) = 8.000000e-06\n"
    assert split.op_figures(log, tiny_meters(), "x1") == pytest.approx(
        {"stage_op_ua": 15, "stage_op_ua_1": 7, "stage_op_ua_2": 8})
    with pytest.raises(split.SplitError, match="vmeter_x1_s"):
        split.op_figures(log.splitlines()[0], tiny_meters(), "x1")


# Waveforms, with the expected means written out from the four samples of a period
def test_group_means_over_whole_periods():
    figures = figures_of("waves.txt")
    assert figures["freq_mhz"] == pytest.approx(100)
    assert figures["stage_ua"] == pytest.approx(10 + 12)
    assert figures["iface_load_ua"] == pytest.approx(7 + 7)
    assert figures["out_inv_ua"] == pytest.approx((20 + 5 + 5 + 20) / 4)
    assert figures["out_load_ua"] == pytest.approx(30e-15 * 1.8 * 100e6 * 1e6)
    assert figures["out_crowbar_ua"] == pytest.approx(5)
    assert figures["out_own_ua"] == pytest.approx(12.5 - 5.4 - 5)
    assert figures["bias_ua"] == pytest.approx(5 + 1)
    assert figures["other_ua"] == pytest.approx(0.01)
    assert figures["total_ua"] == pytest.approx(54.51)
    assert figures["idd_ua"] == pytest.approx(54.51)


@pytest.mark.parametrize("pfet, nfet", [(2.0, 5.0), (5.0, 2.0)])
def test_crowbar_takes_the_smaller_half(pfet, nfet):
    # Both halves swing by 1 uA in opposite senses, so the smaller one stays smaller
    time = np.linspace(0, 40e-9, 401)
    swing = np.sin(2 * np.pi * time / 10e-9)
    pull_up, pull_down = pfet + swing, -(nfet - swing)
    assert split.crowbar(time, pull_up, pull_down, 0, 40e-9) == pytest.approx(2, rel=1e-3)


@pytest.mark.parametrize("pfet, nfet, expected", [
    ([1, 3, 1, 3], [2, 2, 2, 2], 1.5),
    ([2, 2, 2, 2], [1, 3, 1, 3], 1.5),
    ([1, 1, 1, 1], [4, 4, 4, 4], 1.0),
    ([4, 4, 4, 4], [1, 1, 1, 1], 1.0),
])
def test_crowbar_by_hand(pfet, nfet, expected):
    # Samples 2 ns apart over 6 ns; min per sample is then averaged by the trapezoidal rule
    time = np.array([0, 2, 4, 6]) * 1e-9
    assert split.crowbar(time, np.array(pfet, float), -np.array(nfet, float), 0, 6e-9) == pytest.approx(expected)


@pytest.mark.parametrize("name, fits", [("waves_inside.txt", True), ("waves_outside.txt", False)])
def test_sum_against_supply_from_files(name, fits):
    if fits:
        assert figures_of(name)["idd_ua"] == pytest.approx(54.51 * 1.0009)
    else:
        with pytest.raises(split.SplitError, match="add up to"):
            figures_of(name)


@pytest.mark.parametrize("total, fits", [(100.0999, True), (99.9001, True), (100.1001, False), (99.8999, False)])
def test_sum_tolerance(total, fits):
    # 0.1 % of the supply's 100 uA
    if fits:
        split.check_sum(total, 100.0)
    else:
        with pytest.raises(split.SplitError, match="add up to"):
            split.check_sum(total, 100.0)


def test_missing_meter_column_fails():
    with pytest.raises(split.SplitError, match=r"no column i\(v.x1.vmeter_x8_d\)"):
        figures_of("waves_nometer.txt")


def test_too_few_periods_fail():
    with pytest.raises(split.SplitError, match="2 whole periods"):
        figures_of("waves_short.txt")


def test_missing_pull_down_fails():
    meters = [meter for meter in tiny_meters() if not meter.ground]
    columns = [*measure.COLUMNS, *(meter.column("x1") for meter in meters)]
    waves = split.read_waves(CASES / "waves.txt", columns)
    with pytest.raises(split.SplitError, match="out1 has no metered pull-down"):
        split.split_figures(waves, meters, "x1", LOADS, 100e-9)


@pytest.mark.ngspice
def test_ngspice_failure_is_an_error(tmp_path):
    with pytest.raises(split.SplitError, match="ngspice"):
        split.run_ngspice(tmp_path, "* broken deck\nX1 a b nosuch\n.control\nop\n.endc\n.end\n", "broken")
