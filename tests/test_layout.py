# Loop-wire lengths of the layout
import pytest

from rimos import layout_log
from rimos.design import ROOT

CASES = ROOT / "tests" / "cases" / "layout"
LOG = ROOT / "build" / "ring3_sky130" / "layout.log"


def read_case(name):
    return (CASES / name).read_text()


def test_built_loop_wires_are_equal():
    lengths = layout_log.read_loop_wires(LOG)
    print("built loop wires: " + ", ".join(f"{node} {length:.3f} um" for node, length in lengths.items()))


def test_equal_wires_pass():
    assert layout_log.check_loop_wires(read_case("equal.txt")) == {"n1": 15.39, "n2": 15.39, "n3": 15.39}


def test_spread_at_the_limit_passes():
    lengths = layout_log.check_loop_wires(read_case("at_limit.txt"))
    assert layout_log.spread_nm(lengths) == 500


@pytest.mark.parametrize("name", ["just_past.txt", "longest_first.txt", "longest_last.txt"])
def test_spread_past_the_limit_fails(name):
    with pytest.raises(layout_log.LayoutLogError, match="differ by 0.505 um"):
        layout_log.check_loop_wires(read_case(name))


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "no loop wire line for n2"),
    ("garbled.txt", "'15.3x0' is not a number"),
])
def test_bad_logs_fail(name, message):
    with pytest.raises(layout_log.LayoutLogError, match=message):
        layout_log.check_loop_wires(read_case(name))


@pytest.mark.parametrize("line, message", [
    ("ring3: loop wire n2 15.390", "not readable"),
    ("ring3: loop wire n4 15.390 um", "unknown node 'n4'"),
    ("ring3: loop wire n1 15.390 um", "n1 given twice"),
    ("ring3: loop wire n2 nan um", "not a length"),
])
def test_bad_lines_fail(line, message):
    text = read_case("missing.txt") + line + "\n"
    with pytest.raises(layout_log.LayoutLogError, match=message):
        layout_log.check_loop_wires(text)


def test_missing_log_fails(tmp_path):
    with pytest.raises(layout_log.LayoutLogError, match="no such file"):
        layout_log.read_loop_wires(tmp_path / "layout.log")
