# Saturation table
import os
import subprocess
import sys

import pytest

from rimos import saturation
from rimos.design import ROOT, load_sizing

CASES = ROOT / "tests" / "cases" / "saturation"
SIZING = ROOT / "designs" / "ring3_sky130" / "sizing.json"
NETLIST = ROOT / "build" / "ring3_sky130" / "ring3_sky130.spice"


def sample_values(margins_mv):
    sizing = load_sizing(SIZING)
    devices = saturation.checked_devices(sizing)
    values = {}
    for (cell, device), margin in zip(devices, margins_mv):
        values[saturation.probe(cell, device, "vds")] = 0.3 + margin / 1000
        values[saturation.probe(cell, device, "vdsat")] = 0.3
    return devices, values


def test_switches_are_left_out():
    names = [device["name"] for _, device in saturation.checked_devices(load_sizing(SIZING))]
    assert "MPD" in names and "MPS" in names and "MRP" in names
    assert not set(names) & set(saturation.SWITCHES)
    assert "MSR" not in names


@pytest.mark.parametrize("margin_mv, passes", [(49, False), (51, True)])
def test_margin_either_side_of_the_limit(margin_mv, passes):
    devices, values = sample_values([200] * 30)
    cell, device = devices[3]
    values[saturation.probe(cell, device, "vds")] = 0.3 + margin_mv / 1000
    rows = saturation.margins(values, devices)
    assert (rows[3][4] >= saturation.MARGIN_V) is passes


def test_pfet_values_are_taken_as_magnitudes():
    devices, values = sample_values([100] * 30)
    cell, device = next((c, d) for c, d in devices if d["type"].startswith("pfet"))
    values[saturation.probe(cell, device, "vds")] = -0.4
    values[saturation.probe(cell, device, "vdsat")] = -0.2
    row = next(r for r in saturation.margins(values, devices) if r[1] == device["name"] and r[0] == cell)
    assert row[4] == pytest.approx(0.2)


@pytest.mark.parametrize("currents, low, high", [
    ((0.99, 1.0, 1.02), 5.556, 11.111),
    ((0.98, 1.0, 1.01), 11.111, 5.556),
    ((1.01, 1.0, 0.98), -5.556, -11.111),
])
def test_half_range_slopes_in_both_orders(currents, low, high):
    slopes = saturation.slopes(currents, 1.8)
    assert slopes == pytest.approx((low, high), abs=1e-3)


def test_missing_value_fails():
    with pytest.raises(saturation.SimulationError, match="no value"):
        saturation.parse("v(node) = 0.8\n", ["v(node)", "@m.xb.xmnv.msky130_fd_pr__nfet_01v8[vds]"])


def test_garbled_value_fails():
    text = (CASES / "garbled.out").read_text()
    with pytest.raises(saturation.SimulationError, match="cannot read"):
        saturation.parse(text, ["v(node)"])


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "rimos.saturation", str(SIZING), str(tmp_path / "none.spice")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "not found" in result.stderr


def test_block_is_in_saturation_at_both_corners():
    if not NETLIST.is_file():
        pytest.fail(f"netlist not built: {NETLIST} (run make netlist)")
    result = subprocess.run([sys.executable, "-m", "rimos.saturation", str(SIZING), str(NETLIST)],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.count("saturation at") == 2


def test_models_come_from_pdk_root(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"netlist not built: {NETLIST} (run make netlist)")
    environment = dict(os.environ, PDK_ROOT=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "rimos.saturation", str(SIZING), str(NETLIST)],
                            cwd=ROOT, capture_output=True, text=True, env=environment)
    assert result.returncode == 2
    assert f"model library not found: {tmp_path}" in result.stderr
