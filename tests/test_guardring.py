# Guard-ring layout check
import subprocess
import sys

import pytest

from rimos.checks import guardring
from rimos.design import ROOT

CASES = ROOT / "tests" / "cases" / "guardring"
BUILD = ROOT / "build" / "ring3_sky130"


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("guardring")
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(folder)], check=True)
    return folder


@pytest.mark.parametrize("name", ["intact", "intact_top", "edge_inside"])
def test_closed_ring_passes(layouts, name):
    passed, reason = guardring.check(layouts / f"{name}.gds", "block", "bias")
    assert passed, reason


@pytest.mark.parametrize("name, message", [
    ("gap", "no closed p+ tap ring"),
    ("noring", "no closed p+ tap ring"),
    ("inwell", "no closed p+ tap ring"),
    ("outside", "holds 2 of 3"),
    ("edge", "holds 1 of 2"),
])
def test_broken_ring_fails(layouts, name, message):
    passed, reason = guardring.check(layouts / f"{name}.gds", "block", "bias")
    assert not passed
    assert message in reason


# The fuller of two partial rings is named, whichever is drawn first
@pytest.mark.parametrize("name", ["two_fuller_first", "two_fuller_last"])
def test_fuller_ring_is_named(layouts, name):
    passed, reason = guardring.check(layouts / f"{name}.gds", "block", "bias")
    assert not passed
    assert "(19.700, 29.700) to (27.300, 38.300) um holds 3 of 4" in reason


@pytest.mark.parametrize("name, cell, bias, message", [
    ("absent", "block", "bias", "no such file"),
    ("garbled", "block", "bias", "not a readable GDS file"),
    ("nodevices", "block", "bias", "no device"),
    ("intact", "nocell", "bias", "no cell nocell"),
    ("intact", "block", "nobias", "no cell nobias"),
    ("intact", "bias", "bias", "not placed in bias"),
])
def test_unreadable_input_fails(layouts, name, cell, bias, message):
    with pytest.raises(guardring.GuardRingError, match=message):
        guardring.check(layouts / f"{name}.gds", cell, bias)


def test_unknown_kit_fails(layouts):
    with pytest.raises(guardring.GuardRingError, match="no layer table for kit nokit"):
        guardring.check(layouts / "intact.gds", "block", "bias", kit="nokit")


def test_command_line_exit_codes(layouts, capsys):
    assert guardring.main([str(layouts / "intact.gds"), "--cell", "block", "--bias", "bias"]) == 0
    assert "guardring: PASS" in capsys.readouterr().out
    assert guardring.main([str(layouts / "gap.gds"), "--cell", "block", "--bias", "bias"]) == 1
    assert "guardring: FAIL" in capsys.readouterr().out
    assert guardring.main([str(layouts / "garbled.gds"), "--cell", "block", "--bias", "bias"]) == 1
    assert "guardring: FAIL" in capsys.readouterr().out


def test_built_block_has_its_ring(capsys):
    gds = BUILD / "ring3_sky130.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is not built; run make views")
    passed, reason = guardring.check(gds, "ring3_sky130", "ring3_bias")
    assert passed, reason
