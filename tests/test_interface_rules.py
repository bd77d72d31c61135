# Interface rules of the sizing file
import pytest

from rimos.design import ROOT, load_sizing

SIZING = load_sizing(ROOT / "designs" / "ring3_sky130" / "sizing.json")
CELLS = SIZING["cells"]

# Nets of each cell that are loop nodes once the cell is placed in the ring
LOOP_PORTS = {"ring3_stage": ("in", "out"), "ring3_iface": ("in",)}


def gated_by_loop(cell):
    return [device for device in CELLS[cell]["devices"] if device["g"] in LOOP_PORTS[cell]]


def gate_area(devices):
    return sum(device["w"] * device["l"] * device["fingers"] for device in devices)


@pytest.mark.parametrize("cell", sorted(LOOP_PORTS))
def test_loop_nodes_gate_only_nfets_on_vss(cell):
    devices = gated_by_loop(cell)
    assert devices, f"{cell}: no device is gated by a loop node"
    for device in devices:
        print(f"{cell}.{device['name']}: {device['type']}, source on {device['s']}")
        assert device["type"].startswith("nfet") and device["s"] == "VSS"


def test_interface_gate_area_at_most_one_discharge_device():
    interface = gate_area(gated_by_loop("ring3_iface"))
    discharge = gate_area([device for device in CELLS["ring3_stage"]["devices"] if device["name"] == "MD"])
    print(f"interface gate on the loop node {interface:.3f} um2, discharge device {discharge:.3f} um2")
    assert discharge > 0
    assert interface <= discharge + 1e-9
