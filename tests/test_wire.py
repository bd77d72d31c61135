# Loop-node wiring estimate before layout
import csv
import re
import shutil
import subprocess

import pytest

from rimos import caps, wire
from rimos.design import ROOT

CASES = ROOT / "tests" / "cases" / "wire"
DESIGN = ROOT / "designs" / "ring3_sky130"
GDS = ROOT / "build" / "ring3_sky130" / "ring3_sky130.gds"
CAPS = ["signoff", "sim", "signoff/ring3_sky130.toml", "caps", "--corner", "tt"]
CAPS_RUN = ROOT / "build" / "signoff" / "ring3_sky130.sim.caps"

# Hold the estimate within 5 % of the extracted block. A factor of 2 on the whole, or on
# the pair's out or in (1.9 fF or more), fails by far. The loop wire (0.52 fF) is held
# by its hand sum below.
TOLERANCE = 0.05


def fresh_caps_bench():
    run = subprocess.run(CAPS, cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    with open(CAPS_RUN / "spec" / "values.csv", newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row["row"] == "loop_wiring" and row["where"] == "tt"]
    assert len(rows) == 1, "the caps bench gave no loop_wiring value at tt"
    return float(rows[0]["value"])


def restoring_nodes(netlist):
    sums = {}
    for words in caps.read_subckts(netlist)["ring3_sky130"]:
        if words[0][0].upper() == "C" and words[1] != words[2]:
            for net in words[1:3]:
                if net.endswith("_r"):
                    sums[net] = sums.get(net, 0.0) + caps.spice_value(words[3]) * 1e15
    return sums


# Compare with a fresh caps bench where the views are built, else with the block's figure
# that the table was made with
def test_estimate_matches_the_extracted_block(capsys):
    result = wire.estimate(DESIGN)
    loop = wire.total(result["loop"])
    r = wire.total(result["r"])
    if GDS.is_file() and shutil.which("signoff"):
        figure = fresh_caps_bench()
        source = " ".join(CAPS)
        nodes = restoring_nodes(CAPS_RUN / "netlists" / "ring3_sky130.spice")
    else:
        assert result["reference"], f"{result['table']} has no block_loop_max row to compare with"
        figure, source = result["reference"]
        nodes = {}
    with capsys.disabled():
        print(f"\nloop node estimate {loop:.4f} fF, block {figure:.4f} fF ({source}), "
              f"{(loop - figure) / figure * 100:+.1f} %")
        for net, value in sorted(nodes.items()):
            print(f"r estimate {r:.4f} fF, block {net} {value:.4f} fF, {(r - value) / value * 100:+.1f} %")
    assert loop == pytest.approx(figure, rel=TOLERANCE)
    for value in nodes.values():
        assert r == pytest.approx(value, rel=TOLERANCE)


def test_estimate_says_what_was_extracted_and_what_computed():
    result = wire.estimate(DESIGN)
    assert [(part.name, part.how) for part in result["loop"]] == [
        ("pair out", "extracted"), ("next pair in", "extracted"), ("loop wire", "computed")]
    assert [(part.name, part.how) for part in result["r"]] == [("pair r", "extracted")]


# Kit coefficients of the default variant, not the (hrhc) 10.7 and 42.40 or (hrlc) 7.28 and 32.39
def test_kit_metal4_coefficients():
    coefficients = wire.metal4_coefficients(wire.tech_file())
    assert coefficients == {"area": 8.42, "perimeter": 36.68, "style": "ngspice"}


# A 5.94 um wire, 0.4 um wide:
#   area      5.94 * 0.4 + 0.4 * 0.4 = 2.376 + 0.16 = 2.536 um2, * 8.42 aF/um2 = 21.353 aF
#   perimeter 2 * 5.94 + 4 * 0.4 = 11.88 + 1.6 = 13.48 um,   * 36.68 aF/um  = 494.446 aF
#   total     21.353 + 494.446 = 515.800 aF = 0.5158 fF
def test_loop_wire_hand_sum():
    coefficients = wire.metal4_coefficients(wire.tech_file())
    value = wire.wire_ff(5.94, 0.4, coefficients["area"], coefficients["perimeter"])
    print(f"loop wire of 5.94 um: {value:.4f} fF")
    assert value == pytest.approx(0.5158, abs=5e-5)


def test_command_line(capsys):
    assert wire.main([str(DESIGN)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "loop wire" in out and "computed" in out and "extracted" in out
    assert "restoring node r" in out


@pytest.mark.parametrize("table, message", [
    (CASES / "absent.csv", "absent.csv: no such file"),
    (CASES / "garbled.csv", "garbled.csv:4: in: '1.89x51' is not a number"),
    (CASES / "short_row.csv", "short_row.csv:7: 2 fields"),
    (CASES / "no_r.csv", "no_r.csv: no row for r"),
])
def test_bad_tables_fail(capsys, table, message):
    with pytest.raises(wire.WireError, match=re.escape(message)):
        wire.estimate(DESIGN, table=table)
    assert wire.main([str(DESIGN), "--table", str(table)]) == 2
    err = capsys.readouterr().err
    print(err, end="")
    assert message in err


def test_tech_without_metal4_fails(capsys):
    message = "no_metal4.tech: extract style ngspice has no defaultareacap for allm4 on metal4"
    with pytest.raises(wire.WireError, match=re.escape(message)):
        wire.metal4_coefficients(CASES / "no_metal4.tech")
    assert wire.main([str(DESIGN), "--tech", str(CASES / "no_metal4.tech")]) == 2
    err = capsys.readouterr().err
    print(err, end="")
    assert message in err
