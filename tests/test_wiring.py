# Loop-node wiring capacitance split by what it couples to
import pytest

from rimos import caps, wiring
from rimos.design import ROOT

CASES = ROOT / "tests" / "cases" / "wiring"
CAPS = ROOT / "tests" / "cases" / "caps"

# Hand sums of tests/cases/wiring/split.spice, fF, in the order of wiring.COLUMNS
EXPECTED = {
    "n1": {"VSS": 2 + 1, "VDD": 0.5, "loop": 1 + 0.25, "bias": 0.4 + 0.3, "rest": 1 + 0.5 + 0.6 + 0.1},
    "n2": {"VSS": 3, "VDD": 0, "loop": 1 + 0.5, "bias": 0.75, "rest": 0.05 + 0.3 + 1.2},
    "n3": {"VSS": 4, "VDD": 0.75, "loop": 0.25 + 0.5, "bias": 0.2, "rest": 0.5},
}


def ff(values):
    return {key: value * 1e15 for key, value in values.items()}


@pytest.mark.parametrize("node", caps.LOOP_NODES)
def test_worked_case(node):
    sums, _, figure = wiring.split(CASES / "split.spice", "ring3_sky130")
    assert ff(sums[node]) == pytest.approx(EXPECTED[node])
    assert sum(sums[node].values()) == pytest.approx(figure[node])


@pytest.mark.parametrize("path", [CASES / "split.spice", CAPS / "hand.spice", CAPS / "rc.spice"])
def test_totals_equal_the_caps_bench(path):
    sums, _, _ = wiring.split(path, "ring3_sky130")
    figure = caps.loop_caps(path, "ring3_sky130")
    for node in caps.LOOP_NODES:
        assert sum(sums[node].values()) == pytest.approx(figure[node], abs=1e-21)


# n1's largest partner is first in the file, n2's last; xi1_m sums two capacitors, one on a piece
def test_largest_partners_in_either_file_order():
    _, partners, _ = wiring.split(CASES / "split.spice", "ring3_sky130")
    ranked = {node: [(net, round(value * 1e15, 9)) for net, value in wiring.largest(partners[node], 3)] for node in caps.LOOP_NODES}
    assert ranked["n1"] == [("xi1_m", 1.5), ("OUT1", 0.6), ("VCTRL", 0.1)]
    assert ranked["n2"] == [("OUT2", 1.2), ("xi2_m", 0.3), ("VCTRL", 0.05)]
    assert ranked["n3"] == [("xs3_x", 0.5)]


def test_command_line(capsys):
    assert wiring.main([str(CASES / "split.spice"), "--markdown"]) == 0
    out = capsys.readouterr().out
    assert "| n1   | 3.0000 | 0.5000 | 1.2500 | 0.7000 | 2.2000 | 7.6500 | 7.6500 |" in out
    assert "- n2: OUT2 1.2000, xi2_m 0.3000, VCTRL 0.0500\n" in out


@pytest.mark.parametrize("path, cell, message", [
    (CASES / "absent.spice", "ring3_sky130", "no such file"),
    (CASES / "split.spice", "nocell", "no subcircuit nocell"),
    (CAPS / "nonode.spice", "ring3_sky130", "loop node n3"),
    (CASES / "garbled.spice", "ring3_sky130", "too few fields"),
    (CAPS / "garbled.spice", "ring3_sky130", "not a number"),
])
def test_bad_netlists_fail(capsys, path, cell, message):
    assert wiring.main([str(path), "--cell", cell]) == 2
    err = capsys.readouterr().err
    assert message in err and err.count("\n") == 1


def test_disagreement_with_the_caps_figure_fails(capsys, monkeypatch):
    def shifted(path, cell):
        return {node: value + 2e-18 for node, value in caps.loop_caps(path, cell).items()}
    monkeypatch.setattr(wiring, "loop_caps", shifted)
    assert wiring.main([str(CASES / "split.spice")]) == 1
    assert "n1 split total 7.6500 fF differs" in capsys.readouterr().err
