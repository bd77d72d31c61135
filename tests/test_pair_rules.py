# Size rules of the pair cell
import importlib.util
import json
import os
import subprocess
import time
from pathlib import Path

import pytest

from rimos.cli import main as rimos_main
from rimos.design import ROOT

SIZING = ROOT / "designs" / "ring3_sky130" / "sizing.json"
SCRIPT = ROOT / "designs" / "ring3_sky130" / "layout" / "ring3_sky130.tcl"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"

STACK = "its stack node joins MPS columns 0 and 2 to MPC columns 1 and 3"
OWN_STACK = "its stack node joins MPC columns 1 and 3 to MPS columns 0 and 2"
GRID = "the device generator rounds a size to 0.01 um"
PADS = "the top gate contacts of neighbouring fingers are closer than the contact spacing"
NOT_DRAWN = "were not drawn yet"
OUT_PIN = "the drop must join the out pin's via stack on the output bus or clear it by the metal1 spacing"
BARE_COLUMNS = "its drain drop to the output bus and its source drop use columns 0 and 1 only"
MOP_CLEAR = "MOP's source drop must clear r by the metal1 spacing"

# Stage without its cascode, MPS driving out at one finger
BARE = {"MPC": None, "MPS": {"d": "out", "fingers": 1, "l": 0.15}}


def bare(changes):
    merged = {**BARE, **changes}
    merged["MPS"] = {**BARE["MPS"], **changes.get("MPS", {})}
    return merged


# Committed sizing with some sizes changed, and the devices given as None left out
def variant(changes):
    sizing = json.loads(SIZING.read_text())
    for body in sizing["cells"].values():
        devices = body.get("devices", [])
        devices[:] = [device for device in devices if changes.get(device["name"], {}) is not None]
        for device in devices:
            device.update(changes.get(device["name"], {}))
    return sizing


# Write the sizing through rimos layout-params and run the Magic script on it
def run_layout(tmp_path, changes, edit=None):
    source = tmp_path / "sizing.json"
    source.write_text(json.dumps(variant(changes), indent=2))
    sizing_tcl = tmp_path / "sizing.tcl"
    rimos_main(["layout-params", str(source), str(sizing_tcl)])
    if edit:
        sizing_tcl.write_text(edit(sizing_tcl.read_text()))

    started = time.monotonic()
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(SCRIPT)],
        cwd=ROOT, env=dict(os.environ, RING3_SIZING=str(sizing_tcl)), stdin=subprocess.DEVNULL,
        capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    gds = tmp_path / "ring3_sky130.gds"
    refusals = [line for line in log.splitlines() if "pair cell:" in line]
    print(f"magic on {changes or 'the committed sizing'}: {time.monotonic() - started:.1f} s, "
          f"{'GDS written' if gds.is_file() else 'no GDS'}" + (f", {refusals[0]}" if refusals else ""))
    return log, gds.is_file()


def expect_refusal(tmp_path, changes, message, edit=None):
    log, drawn = run_layout(tmp_path, changes, edit)
    assert message in log
    assert not drawn
    assert not list((tmp_path / "mag").glob("ring3_pair_*.mag"))


REFUSED = [
    # fingers the wiring fixes
    ({"MPS": {"fingers": 4}}, f"MPS has 4 fingers, the pair draws 3 with MPC because {STACK}"),
    ({"MPS": {"fingers": 2}}, f"MPS has 2 fingers, the pair draws 3 with MPC because {STACK}"),
    ({"MPC": {"fingers": 4}}, f"MPC has 4 fingers, the pair draws 3 because {OWN_STACK}"),
    ({"MRC": {"fingers": 2}}, "MRC has 2 fingers, the pair draws 1 because MRN's drain bus runs at the height of r"),
    ({"MRP": {"fingers": 3}}, "MRP has 3 fingers, the pair draws 2 or fewer because r is wired to MRP column 1 alone, "
                              "the drain of both fingers"),
    ({"MON": {"fingers": 2}}, "MON has 2 fingers, the pair draws 1 because MON is wired on columns 0 and 1 only"),
    ({"MOP": {"fingers": 2}}, "MOP has 2 fingers, the pair draws 1 because MOP is wired on columns 0 and 1 only"),

    # just past each numeric limit
    ({"MD": {"fingers": 9}}, "MD has 9 fingers, the pair draws 8 or fewer because more fingers were not drawn yet"),
    ({"MCL": {"fingers": 9}}, "MCL has 9 fingers, the pair draws 8 or fewer because more fingers were not drawn yet"),
    ({"MD": {"w": 0.41}}, "MD is 0.41 um wide, the pair draws 0.42 um or wider because 0.42 um is the kit's minimum width"),
    ({"MON": {"w": 4.01}}, f"MON is 4.01 um wide, the pair draws 4 um or narrower because wider devices {NOT_DRAWN}"),
    ({"MRN": {"l": 0.14}}, "MRN is 0.14 um long, the pair draws 0.15 um or longer because 0.15 um is the kit's minimum length"),
    ({"MCL": {"l": 2.01}}, f"MCL is 2.01 um long, the pair draws 2 um or shorter because longer devices {NOT_DRAWN}"),
    ({"MPS": {"l": 0.29}}, f"MPS is 0.29 um long, the pair draws 0.3 um or longer with MPC because {PADS}"),
    ({"MPC": {"l": 0.29}}, f"MPC is 0.29 um long, the pair draws 0.3 um or longer because {PADS}"),
    ({"MPS": {"l": 4.01}}, f"MPS is 4.01 um long, the pair draws 4 um or shorter because longer devices {NOT_DRAWN}"),
    ({"MRP": {"l": 0.74}}, "MRP is 0.74 um long, the pair draws 0.75 um or longer because a shorter MRP brings"),
    ({"MRP": {"l": 4.01}}, f"MRP is 4.01 um long, the pair draws 4 um or shorter because longer devices {NOT_DRAWN}"),
    ({"MD": {"w": 0.843}}, f"MD is 0.843 um wide, the pair draws multiples of 0.01 um because {GRID}"),
    ({"MD": {"l": 0.185}}, f"MD is 0.185 um long, the pair draws multiples of 0.01 um because {GRID}"),

    # just past each joint limit
    ({"MD": {"fingers": 3, "l": 0.26}},
     f"put MPC's drain drop at column 2 0.380 um left of the out pin, the pair draws offsets of -0.245 to 0.245 um, "
     f"or of 0.385 um or more because {OUT_PIN}"),
    ({"MD": {"fingers": 3}}, "MD with 3 fingers of 0.2 um and MPC 0.35 um long put MPC's drain drop at column 2 0.260 um"),
    ({"MD": {"fingers": 1}}, "MD with 1 finger of 0.2 um and MPC 0.35 um long put MPC's drain drop at column 2 -0.720 um"),
    ({"MPS": {"l": 0.3}, "MPC": {"l": 0.42}},
     "MPS is 0.3 um long and MPC 0.42 um long, the pair draws MPS at most 0.115 um shorter than MPC because "
     "the stack node bar from MPS column 0 to MPC column 3 must reach MPC column 1"),
    ({"MPS": {"l": 1.07}},
     "MPS is 1.07 um long with MD at 0.2 um and MPC at 0.35 um, the pair draws MPS up to 1.060 um long because "
     "MPS's n-well would reach past the left edge of the cell"),
    ({"MOP": {"l": 1.08}},
     "MOP 1.08 um long over MON 0.15 um long puts its source drop 0.375 um right of MRP's drain drop, which MPS "
     "pushes 0.000 um right of MRC's drain, the pair draws 0.38 um or more because "
     "MOP's source drop must clear r by the metal1 spacing"),
    ({"MPS": {"l": 1.06}, "MPC": {"l": 0.5}, "MRP": {"l": 4.0}, "MOP": {"l": 0.5}},
     "MOP 0.5 um long over MON 0.15 um long puts its source drop 0.375 um right of MRP's drain drop, which MPS "
     f"pushes 0.290 um right of MRC's drain, the pair draws 0.38 um or more because {MOP_CLEAR}"),
    ({"MRC": {"l": 1.61}},
     "MRC 1.61 um long puts MRP's vbp via stack -0.460 um from the VDD bar's, after a push of 0.000 um by MPS, "
     "the pair draws 0.47 um or more either side because the two via stacks must clear each other by the metal2 spacing"),
]


@pytest.mark.parametrize("changes, message", REFUSED, ids=[str(case[0]) for case in REFUSED])
def test_refused(tmp_path, changes, message):
    expect_refusal(tmp_path, changes, message)


# Just past each limit of a stage without MPC
BARE_REFUSED = [
    ({"MPS": {"fingers": 2}}, f"MPS has 2 fingers, the pair draws 1 without MPC because {BARE_COLUMNS}"),
    ({"MPS": {"fingers": 3}}, f"MPS has 3 fingers, the pair draws 1 without MPC because {BARE_COLUMNS}"),
    ({"MPS": {"l": 0.14}}, "MPS is 0.14 um long, the pair draws 0.15 um or longer because 0.15 um is the kit's minimum length"),
    ({"MPS": {"l": 4.01}}, f"MPS is 4.01 um long, the pair draws 4 um or shorter because longer devices {NOT_DRAWN}"),
    ({"MPS": {"w": 0.41}}, "MPS is 0.41 um wide, the pair draws 0.42 um or wider because 0.42 um is the kit's minimum width"),
    ({"MPS": {"w": 4.01}}, f"MPS is 4.01 um wide, the pair draws 4 um or narrower because wider devices {NOT_DRAWN}"),
    ({"MPS": {"d": "x"}}, "pair cell: MPS d is on x, the pair needs out"),
    ({"MPS": {"l": 4.0}, "MRP": {"l": 3.51}, "MOP": {"l": 0.35}},
     "MOP 0.35 um long over MON 0.15 um long puts its source drop 0.370 um right of MRP's drain drop, which MPS "
     f"pushes 0.370 um right of MRC's drain, the pair draws 0.38 um or more because {MOP_CLEAR}"),
]


@pytest.mark.parametrize("changes, message", BARE_REFUSED, ids=[str(case[0]) for case in BARE_REFUSED])
def test_bare_stage_refused(tmp_path, changes, message):
    expect_refusal(tmp_path, bare(changes), message)


# Only MPC can be left out
def test_missing_clamp_refused(tmp_path):
    expect_refusal(tmp_path, {"MCL": None}, "pair cell: MCL is missing from the pair's devices")


# Garbled and missing sizes in the Tcl sizing file
@pytest.mark.parametrize("old, new, message", [
    ("w 0.84 l 0.2 fingers 6", "w 0.8x4 l 0.2 fingers 6", "MD w is '0.8x4', not a positive number"),
    ("w 0.84 l 0.2 fingers 6", "l 0.2 fingers 6", "MD has no w"),
    ("w 0.84 l 0.2 fingers 6", "w 0.84 l 0.2 fingers 2.5", "MD has '2.5' fingers, not a whole number of one or more"),
    ("w 0.84 l 0.2 fingers 6", "w 0.84 l -0.2 fingers 6", "MD l is '-0.2', not a positive number"),
])
def test_bad_sizes_refused(tmp_path, old, new, message):
    def edit(text):
        line = next(line for line in text.splitlines() if line.startswith("set device(ring3_stage,MD)"))
        assert old in line
        return text.replace(line, line.replace(old, new))
    expect_refusal(tmp_path, {}, message, edit)


# Just inside every limit, a few limits to a run
DRAWN = {
    "lower": {
        "MPS": {"w": 0.42, "l": 0.3}, "MPC": {"w": 0.42, "l": 0.3}, "MD": {"fingers": 4, "w": 0.42, "l": 0.15},
        "MCL": {"w": 0.42, "l": 0.15}, "MRN": {"fingers": 1, "w": 0.42, "l": 0.15}, "MRC": {"w": 0.42, "l": 0.15},
        "MRP": {"w": 0.42, "l": 0.75}, "MON": {"w": 0.42, "l": 0.15}, "MOP": {"w": 0.42, "l": 0.15}},
    "upper": {
        "MPS": {"w": 4.0, "l": 4.0}, "MPC": {"w": 4.0, "l": 2.0}, "MD": {"fingers": 8, "w": 4.0, "l": 2.0},
        "MCL": {"fingers": 8, "w": 4.0, "l": 2.0}, "MRN": {"fingers": 8, "w": 4.0, "l": 2.0}, "MRC": {"w": 4.0, "l": 1.6},
        "MRP": {"w": 4.0, "l": 4.0}, "MON": {"w": 4.0, "l": 2.0}, "MOP": {"w": 4.0, "l": 2.0}},
    "stack": {"MD": {"fingers": 3, "l": 0.33}, "MPC": {"l": 0.41}, "MPS": {"l": 0.3}, "MOP": {"l": 1.07}},
    "well": {"MD": {"fingers": 3, "l": 0.19}, "MPS": {"l": 1.06}},
    "merge": {"MD": {"fingers": 2, "l": 0.19}},
    "clamp": {"MCL": {"fingers": 6}},
    "clamp pair": {"MCL": {"fingers": 2}},
    "clamp push": {"MPS": {"l": 1.06}, "MPC": {"l": 0.5}, "MRP": {"l": 4.0}, "MOP": {"l": 0.5}, "MCL": {"fingers": 2}},
    "widths apart": {"MPS": {"w": 0.42}, "MRP": {"w": 4.0}},
    "one load finger": {"MRP": {"fingers": 1}},
    "bare narrow": bare({"MPS": {"w": 0.42}}),
    "bare wide": bare({"MPS": {"w": 4.0, "l": 4.0}}),
    "bare push": bare({"MPS": {"l": 4.0}, "MRP": {"l": 3.5}}),
}


@pytest.mark.parametrize("name", DRAWN)
def test_drawn_inside_limits(tmp_path, name):
    log, drawn = run_layout(tmp_path, DRAWN[name])
    assert "pair cell:" not in log
    assert drawn


def test_committed_sizing_drawn(tmp_path):
    log, drawn = run_layout(tmp_path, {})
    assert "pair cell:" not in log
    assert drawn


# Size table as the sweep script reads it
def sweep_module():
    spec = importlib.util.spec_from_file_location("sweep_pair", ROOT / "designs" / "ring3_sky130" / "layout" / "sweep_pair.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_sweep_reads_the_size_table():
    sweep = sweep_module()
    rules = sweep.read_rules()
    bare_names = sweep.ALL_DEVICES - {"MPC"}
    assert ("MPS", "fingers", "is", "1", ("without", "MPC")) in rules
    assert sweep.bounds(rules, "MPS", "l") == (0.3, 4.0)
    assert sweep.bounds(rules, "MPS", "l", bare_names) == (0.15, 4.0)
    assert sweep.bounds(rules, "MPS", "fingers", bare_names) == (1.0, 1.0)
    assert sweep.bounds(rules, "MD", "fingers") == (1.0, 8.0)
    assert sweep.bounds(rules, "MCL", "fingers") == (1.0, 8.0)


@pytest.mark.parametrize("table, message", [
    ("set pair_sizes {\n    MPS fingers is 3 {reason}\n    MPS l maximum 4 {reason}\n}\n", "rule line not readable"),
    ("set pair_sizes {\n    MPS unless MPC fingers is 1 {reason}\n}\n", "rule line not readable"),
    ("set pair_sizes {\n    MPS fingers is 3 {reason}\n", "no closing brace"),
    ("set pair_topology {\n    MPS {d x}\n}\n", "no pair_sizes table"),
])
def test_sweep_refuses_a_garbled_table(tmp_path, table, message):
    sweep = sweep_module()
    path = tmp_path / "pair.tcl"
    path.write_text(table)
    with pytest.raises(sweep.SweepError, match=message):
        sweep.read_rules(path)


def test_sweep_refuses_a_garbled_variant():
    sweep = sweep_module()
    with pytest.raises(sweep.SweepError, match="not DEVICE.SIZE=VALUE"):
        sweep.given_variant(json.loads(SIZING.read_text()), "MPS.l=0.5,MXX.w=1")


# Dropping MPC puts MPS's drain on out, and a device between two ports cannot be dropped
def test_sweep_drops_the_cascode():
    sweep = sweep_module()
    sizing = sweep.given_variant(json.loads(SIZING.read_text()), "MPC=none,MPS.fingers=1,MPS.l=0.15")
    devices = sweep.pair_devices(sizing, complete=False)
    assert "MPC" not in devices
    assert (devices["MPS"]["d"], devices["MPS"]["fingers"], devices["MPS"]["l"]) == ("out", 1, 0.15)
    with pytest.raises(sweep.SweepError, match="would join out and VSS"):
        sweep.given_variant(json.loads(SIZING.read_text()), "MCL=none")
    with pytest.raises(sweep.SweepError, match="does not name a pair device"):
        sweep.given_variant(json.loads(SIZING.read_text()), "MXX=none")
