# Loop-node capacitance sums
import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from rimos import caps
from rimos.design import ROOT

CASES = ROOT / "tests" / "cases" / "caps"
BUILD = ROOT / "build" / "ring3_sky130"


def test_worked_case():
    sums = caps.loop_caps(CASES / "hand.spice", "ring3_sky130")
    assert sums["n1"] == pytest.approx(5e-15)
    assert sums["n2"] == pytest.approx(5e-15)
    assert sums["n3"] == pytest.approx(6e-15)
    assert caps.spread_pct(sums) == pytest.approx(20)


def test_resistor_pieces_count_on_their_node():
    sums = caps.loop_caps(CASES / "rc.spice", "ring3_sky130")
    assert [sums[node] for node in caps.LOOP_NODES] == pytest.approx([2.5e-15] * 3)


@pytest.mark.parametrize("order", [(4.0, 5.0, 4.4), (5.0, 4.0, 4.4), (4.4, 4.0, 5.0), (4.4, 5.0, 4.0)])
def test_spread_takes_largest_and_smallest_in_any_order(order):
    sums = dict(zip(caps.LOOP_NODES, order))
    assert caps.spread_pct(sums) == pytest.approx(25)


@pytest.mark.parametrize("order", [(8.01, 7.9, 7.95), (7.9, 7.95, 8.01)])
def test_largest_node_in_any_order(order):
    sums = dict(zip(caps.LOOP_NODES, (value * 1e-15 for value in order)))
    assert caps.largest_ff(sums) == pytest.approx(8.01)


def test_largest_just_past_the_wiring_limit():
    # 8 fF is the limit of loop_wiring; 8.005 fF must not round down to it
    sums = {"n1": 7.5e-15, "n2": 8.005e-15, "n3": 7.9e-15}
    assert caps.largest_ff(sums) > 8


def test_spread_just_past_the_limit():
    # 5 % is the limit of cap_balance; 5.01 % must come out above it
    sums = {"n1": 100.0, "n2": 105.01, "n3": 102.0}
    assert caps.spread_pct(sums) > 5


def test_spread_just_inside_the_limit():
    sums = {"n1": 104.99, "n2": 100.0, "n3": 102.0}
    assert caps.spread_pct(sums) < 5


@pytest.mark.parametrize("name, message", [
    ("garbled.spice", "not a number"),
    ("nonode.spice", "loop node n3"),
    ("hier.spice", "flat netlist"),
    ("absent.spice", "no such file"),
])
def test_bad_netlists_fail(name, message):
    with pytest.raises(caps.CapsError, match=message):
        caps.loop_caps(CASES / name, "ring3_sky130")


def test_wrong_cell_fails():
    with pytest.raises(caps.CapsError, match="no subcircuit nocell"):
        caps.loop_caps(CASES / "hand.spice", "nocell")


def test_command_line(capsys):
    assert caps.main(["--netlist", str(CASES / "hand.spice")]) == 0
    out = capsys.readouterr().out
    assert "loop_cap_ff_3 = 6\n" in out
    assert "loop_cap_ff_max = 6\n" in out
    assert "loop_cap_spread_pct = 20\n" in out
    assert caps.main(["--netlist", str(CASES / "garbled.spice")]) == 1
    assert caps.main(["--netlist", ""]) == 2


# Second method: extract the built layout flat with Magic, then let ngspice find
# each loop node's capacitance from an AC run of the capacitors alone, with the
# node driven and every other net grounded, and compare with the sums.
EXTRACT = """\
path search [concat {mag} [path search]]
load ring3_sky130
flatten flat
load flat
select top cell
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract all
ext2spice -p {mag} -o {out}/flat.spice
quit -noprompt
"""


def ac_capacitance(netlist, node, folder):
    lines = []
    for words in caps.read_subckts(netlist)["flat"]:
        if words[0][0].upper() != "C":
            continue
        a, b = (("drive" if net == node else "0") for net in words[1:3])
        if a != b:
            lines.append(f"{words[0]} {a} {b} {words[3]}")
    deck = folder / f"{node}.sp"
    deck.write_text("* capacitance of one node\n" + "\n".join(lines) + "\nVdrive drive 0 dc 0 ac 1\n"
                    ".control\nset num_threads=1\nac lin 1 1meg 1meg\nprint imag(i(vdrive))\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=folder)
    assert run.returncode == 0, run.stderr
    values = [line.split("=")[1] for line in run.stdout.splitlines() if line.startswith("imag(i(vdrive)) =")]
    assert len(values) == 1, run.stdout
    return abs(float(values[0])) / (2 * math.pi * 1e6)


@pytest.mark.slow
def test_sums_agree_with_ngspice_on_the_built_layout(tmp_path):
    assert (BUILD / "mag" / "ring3_sky130.mag").is_file(), "build the layout first (make layout)"
    # Magic writes the flat cell's extraction beside the cells it read, so it reads a copy
    mag = tmp_path / "mag"
    shutil.copytree(BUILD / "mag", mag)
    script = tmp_path / "extract.tcl"
    script.write_text(EXTRACT.format(mag=mag, out=tmp_path))
    magicrc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)],
                         stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300, cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    netlist = tmp_path / "flat.spice"
    sums = caps.loop_caps(netlist, "flat")
    for node in caps.LOOP_NODES:
        assert ac_capacitance(netlist, node, tmp_path) == pytest.approx(sums[node], rel=0.005)
