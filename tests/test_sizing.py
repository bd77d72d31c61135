# Block sizing
import json
import subprocess
import math

import pytest

from rimos import models, sizing
from rimos.cli import main as rimos_main
from rimos.design import ROOT, SizingError

COMMITTED = ROOT / "designs" / "ring3_sky130" / "sizing.json"
WIRING = {"loop_ff": 6.17, "r_ff": 4.0}


@pytest.fixture(scope="module")
def generated():
    print("\nsizing ring3_sky130 with the committed inputs", flush=True)
    return sizing.size("sky130A")


def devices_of(sizing_data, cell):
    return {device["name"]: device for device in sizing_data["cells"][cell]["devices"]}


# Regeneration
def test_size_writes_the_committed_sizing_exactly(generated, tmp_path):
    path = sizing.write(generated, tmp_path / "sizing.json")
    assert path.read_text() == COMMITTED.read_text()


def test_committed_sizing_says_it_is_generated():
    data = json.loads(COMMITTED.read_text())
    assert data["origin"] == sizing.ORIGIN
    assert data["command"] == "rimos size --kit sky130A"


def test_command_line_writes_the_file(tmp_path, capsys):
    out = tmp_path / "sizing.json"
    assert rimos_main(["size", "--kit", "sky130A", "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert "chosen" in printed and "current budget" in printed
    assert out.read_text() == COMMITTED.read_text()


# Choices
def test_clamp_and_discharge_device_share_finger_and_length(generated):
    stage = devices_of(generated.sizing, "ring3_stage")
    interface = devices_of(generated.sizing, "ring3_iface")
    assert stage["MD"]["w"] == stage["MCL"]["w"] == interface["MRN"]["w"]
    assert stage["MD"]["l"] == stage["MCL"]["l"] == interface["MRN"]["l"]
    assert stage["MD"]["fingers"] == 6 * stage["MCL"]["fingers"] == interface["MRN"]["fingers"]


def test_converter_is_trimmed_to_the_target(generated):
    predicted = generated.sizing["predicted"]
    assert predicted["settled_trimmed_mhz"] == pytest.approx(200, abs=0.01)
    assert predicted["budget_ua"] < 150


# Hand calculations
def test_threshold_sigma_matches_the_hand_sum():
    # 3.356 mV um / sqrt(0.84 * 0.2) = 8.188 mV, times (0.008 * 8 / 0.2 + 0.992) = 1.312,
    # (0.035 * 7 / 0.84 + 0.965) = 1.2567 and (0.001 * 56 / 0.168 + 0.999) = 1.3323: 17.99 mV
    assert models.threshold_sigma("sky130A", "nfet", 0.84, 0.2) == pytest.approx(17.99e-3, rel=1e-3)
    assert models.threshold_sigma("sky130A", "nfet", 0.84, 0.2, 6) == pytest.approx(17.99e-3 / math.sqrt(6), rel=1e-3)


def test_loop_gain_product_is_the_cube_of_one_stage_at_the_equilibrium():
    rules = sizing.rules_of("sky130A")
    stage = sizing.Stage(rules, ("tt", 27), 11.6e-6, 6, 0.2, 6.17e-15, 1.8)

    # One finger carries a seventh of the current at the equilibrium
    finger = stage.nfet
    v = stage.equilibrium
    assert finger.current(v, v) == pytest.approx(11.6e-6 / 7, rel=1e-6)
    gm, gds = finger.gm(v, v), finger.gds(v, v)
    by_hand = (6 * gm / (gm + gds + 6 * gds)) ** 3
    nominal, sample = sizing.loop_gain_sample(stage)
    assert nominal == pytest.approx(by_hand, rel=1e-6)
    assert sample < nominal


def test_clamp_level_is_the_clamp_gate_voltage_at_the_stage_current():
    stage = sizing.Stage(sizing.rules_of("sky130A"), ("tt", 27), 11.6e-6, 6, 0.2, 6.17e-15, 1.8)
    level = stage.clamp_level
    assert stage.nfet.current(level, level) == pytest.approx(11.6e-6, rel=1e-6)

    # The trip-window table put the clamp level at 0.82 V at tt on the schematic
    assert level == pytest.approx(0.82, abs=0.02)


def test_charge_time_grows_with_wiring():
    rules = sizing.rules_of("sky130A")
    bare = sizing.Stage(rules, ("tt", 27), 11.6e-6, 6, 0.2, 0.0, 1.8)
    wired = sizing.Stage(rules, ("tt", 27), 11.6e-6, 6, 0.2, 10e-15, 1.8)
    charge_bare, _ = bare.charge_times()
    charge_wired, _ = wired.charge_times()

    # 10 fF charged to the clamp level by the stage current
    assert charge_wired - charge_bare == pytest.approx(10e-15 * bare.clamp_level / 11.6e-6, rel=1e-3)


# Limits, each just inside and just outside
def test_clamp_offset_limit_picks_the_next_length(monkeypatch):
    rules = sizing.rules_of("sky130A")
    offset = sizing.clamp_offset(rules, 0.2, 6)

    # Just inside, 0.2 um is kept
    monkeypatch.setattr(rules, "low_level_limit", offset + 1e-5)
    result = sizing.size("sky130A", wiring=WIRING)
    assert devices_of(result.sizing, "ring3_stage")["MCL"]["l"] == 0.2

    # Just outside, 0.25 um is chosen, for which the committed trim run does not hold
    monkeypatch.setattr(rules, "low_level_limit", offset - 1e-5)
    with pytest.raises(sizing.Refused, match=r"trim run .* at 0.2 um"):
        sizing.size("sky130A", wiring=WIRING)


def test_loop_gain_limit_refuses_a_short_clamp(monkeypatch):
    rules = sizing.rules_of("sky130A")
    monkeypatch.setattr(rules, "stage_lengths", (0.15,))
    monkeypatch.setattr(rules, "low_level_limit", 1.0)
    stage_products = []
    original = sizing.loop_gain_sample

    def recorded(stage):
        result = original(stage)
        stage_products.append(result[1])
        return result
    monkeypatch.setattr(sizing, "loop_gain_sample", recorded)
    with pytest.raises(sizing.Refused, match="trim run"):
        sizing.size("sky130A", wiring=WIRING)
    lowest = min(stage_products)
    monkeypatch.setattr(sizing, "LOOP_GAIN_MIN", lowest + 0.01)
    with pytest.raises(sizing.Refused, match="startup: no clamp length"):
        sizing.size("sky130A", wiring=WIRING)


def test_supply_current_limit(generated, monkeypatch):
    budget = generated.sizing["predicted"]["budget_ua"] * 1e-6
    table, _, pushing = sizing.corners(sizing.rules_of("sky130A"))
    monkeypatch.setattr(sizing, "corners", lambda rules: (table, budget - 0.02e-6, pushing))
    with pytest.raises(sizing.Refused, match="supply_current: .* against"):
        sizing.size("sky130A")
    monkeypatch.setattr(sizing, "corners", lambda rules: (table, budget + 0.02e-6, pushing))
    assert sizing.size("sky130A").sizing["predicted"]["budget_ua"] == pytest.approx(budget * 1e6)


def test_pushing_limit(generated, monkeypatch):
    worst = generated.sizing["predicted"]["pushing_pct_per_v"]
    table, current, _ = sizing.corners(sizing.rules_of("sky130A"))
    monkeypatch.setattr(sizing, "corners", lambda rules: (table, current, worst - 0.002))
    with pytest.raises(sizing.Refused, match=r"pushing: .* %/V predicted at ss_cold against"):
        sizing.size("sky130A")
    monkeypatch.setattr(sizing, "corners", lambda rules: (table, current, worst + 0.002))
    assert sizing.size("sky130A").sizing["predicted"]["pushing_pct_per_v"] == pytest.approx(worst)


def test_pushing_lines_are_printed_against_the_budget(generated):
    text = "\n".join(generated.lines)
    assert "line             1.50         1.00         1.50         0.50     6.00" in text
    assert "over its line: " in text


# The stage pair's node charge held to its own line of the pushing budget
def test_design_pair_charge_within_its_line(generated):
    rows = [line.split() for line in generated.lines if line.strip().split()[:1] and
            line.strip().split()[0] in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot") and len(line.split()) == 6]
    charge = {row[0]: abs(float(row[3])) for row in rows}
    print(f"\npair charge by corner, %/V: {charge}")
    assert len(charge) == 5
    assert max(charge.values()) <= sizing.rules_of("sky130A").pushing_lines["pair charge"]


def test_target_beyond_the_converter_is_refused():
    with pytest.raises(sizing.Refused, match="freq_typ: a stage current of .* needs a converter outside"):
        sizing.size("sky130A", target_mhz=400, wiring=WIRING)


def test_target_beyond_the_charge_time_model_is_refused():
    with pytest.raises(sizing.Refused, match="freq_typ: 2000 MHz is outside"):
        sizing.size("sky130A", target_mhz=2000, wiring=WIRING)


def test_target_beyond_the_current_cap_is_refused():
    with pytest.raises(sizing.Refused, match="supply_current"):
        sizing.size("sky130A", target_mhz=320, wiring=WIRING)


@pytest.mark.parametrize("ratio", [3, 9, 6.5])
def test_clamp_ratio_outside_four_to_eight_is_refused(ratio):
    with pytest.raises(sizing.Refused, match="startup: the clamp ratio"):
        sizing.size("sky130A", clamp_ratio=ratio, wiring=WIRING)


# Inputs
def test_unknown_kit_is_refused(capsys):
    assert rimos_main(["size", "--kit", "nokit"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_kit_without_rules_is_refused():
    with pytest.raises(sizing.Refused, match="ihp-sg13g2: the sizing has no rules"):
        sizing.size("ihp-sg13g2", wiring=WIRING)


def test_missing_trim_record_fails(monkeypatch, tmp_path):
    rules = sizing.rules_of("sky130A")
    monkeypatch.setattr(rules, "trim", str(tmp_path / "trim.json"))
    with pytest.raises(SizingError, match="trim record not found"):
        sizing.size("sky130A", wiring=WIRING)


@pytest.mark.parametrize("text, message", [("{not json", "not valid JSON"), ('{"run": "x"}', "no 'freq_mhz'")])
def test_garbled_trim_record_fails(monkeypatch, tmp_path, text, message):
    path = tmp_path / "trim.json"
    path.write_text(text)
    rules = sizing.rules_of("sky130A")
    monkeypatch.setattr(rules, "trim", str(path))
    with pytest.raises(SizingError, match=message):
        sizing.size("sky130A", wiring=WIRING)


def test_trim_of_another_stage_is_refused(monkeypatch, tmp_path):
    data = json.loads((ROOT / "designs" / "ring3_sky130" / "trim.json").read_text())
    data["stage_l"] = 0.25
    path = tmp_path / "trim.json"
    path.write_text(json.dumps(data))
    rules = sizing.rules_of("sky130A")
    monkeypatch.setattr(rules, "trim", str(path))
    with pytest.raises(sizing.Refused, match="freq_typ: the trim run"):
        sizing.size("sky130A", wiring=WIRING)


def test_trim_of_another_pair_is_refused(monkeypatch, tmp_path):
    data = json.loads((ROOT / "designs" / "ring3_sky130" / "trim.json").read_text())
    data["ruled"]["MPC"] = [1.0, 0.35, 3]
    path = tmp_path / "trim.json"
    path.write_text(json.dumps(data))
    rules = sizing.rules_of("sky130A")
    monkeypatch.setattr(rules, "trim", str(path))
    with pytest.raises(sizing.Refused, match=r"freq_typ: the trim run .* with MPC at \[1.0, 0.35, 3\], the rules give \[1.5, 0.35, 3\]"):
        sizing.size("sky130A", wiring=WIRING)


def test_trim_without_the_ruled_sizes_fails(monkeypatch, tmp_path):
    data = json.loads((ROOT / "designs" / "ring3_sky130" / "trim.json").read_text())
    del data["ruled"]
    path = tmp_path / "trim.json"
    path.write_text(json.dumps(data))
    rules = sizing.rules_of("sky130A")
    monkeypatch.setattr(rules, "trim", str(path))
    with pytest.raises(SizingError, match="no 'ruled' entry"):
        sizing.size("sky130A", wiring=WIRING)


def test_missing_limits_file_fails(monkeypatch):
    rules = sizing.rules_of("sky130A")
    monkeypatch.setattr(rules, "limits", "signoff/nokit.limits.toml")
    with pytest.raises(SizingError, match="limits file not found"):
        sizing.size("sky130A", wiring=WIRING)


def test_length_outside_the_tables_fails():
    with pytest.raises(models.ModelError, match="no nfet table at L = 0.5 um"):
        models.finger("sky130A", "nfet", 0.84, 0.5, "tt", 27)


# Netlist and saturation table of the sizing
def test_netlist_gives_each_device_its_fingers_and_diffusion():
    text = sizing.netlist(json.loads(COMMITTED.read_text()))
    line = next(line for line in text.splitlines() if line.startswith("XMD "))
    assert line == ("XMD out in VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 "
                    "ps=2.26 nrd=0.345238 nrs=0.345238 mult=6 m=6")
    assert "xs1 VDD VSS vbp vbc n3 n1 ring3_stage" in text
    assert text.count(".subckt") == text.count(".ends") == 4


@pytest.mark.ngspice
def test_saturation_table_matches_the_schematic_netlist(tmp_path):
    from rimos import saturation
    netlist = ROOT / "build" / "ring3_sky130" / "ring3_sky130.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make views first")
    data = json.loads(COMMITTED.read_text())
    own = tmp_path / "own.spice"
    own.write_text(sizing.netlist(data))
    probes = saturation.current_probes(data)
    currents = []
    for path in (own, netlist):
        folder = tmp_path / path.stem
        folder.mkdir()
        values = saturation.simulate(data, str(path.resolve()), "ss", -40, 1.62, probes, folder)
        currents.append([abs(values[probe]) for probe in probes])
    print(f"\nreference, stage and vbc currents at ss, -40 C, 1.62 V, uA: sizing's netlist "
          f"{[round(value * 1e6, 4) for value in currents[0]]}, xschem's {[round(value * 1e6, 4) for value in currents[1]]}")
    for mine, theirs in zip(*currents):
        assert mine == pytest.approx(theirs, rel=2e-3)


def test_saturation_table_refuses_a_failed_simulation(tmp_path, monkeypatch):
    from rimos import saturation
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(saturation.SimulationError, match="ngspice not found"):
        sizing.saturation_table(COMMITTED, tmp_path / "saturation.txt")


# The 3-sigma sample's loop-gain product against an ngspice operating point of three stages with
# ideal stage currents, each threshold offset applied as a source in series with the gate
@pytest.mark.ngspice
def test_three_sigma_loop_gain_matches_an_operating_point(tmp_path):
    from rimos import devices, saturation
    from rimos.kits import kit
    rules = sizing.rules_of("sky130A")
    stage = sizing.Stage(rules, ("ss", -40), 6.6e-6, 6, 0.2, 6.135e-15, 1.62)
    offsets, _ = sizing.descent(stage)
    modelled = math.exp(sizing.loop_gain(stage, offsets))
    sigma = models.threshold_sigma("sky130A", "nfet", 0.84, 0.2)
    discharge = offsets[:3] * sigma / math.sqrt(6)
    clamp = offsets[3:] * sigma

    # Three stages in a ring, each node fed by its stage current
    process = kit("sky130A")
    lines = ["* three stages at the equilibrium", *process.include_lines("ss"), ".temp -40", "Vdd VDD 0 1.62"]
    probes = []
    for index in range(3):
        node, previous = f"n{index}", f"n{(index - 1) % 3}"
        lines += [f"I{index} VDD {node} {stage.current:.6e}",
                  f"Vd{index} {previous} gd{index} {discharge[index]:.6e}",
                  f"Vc{index} {node} gc{index} {clamp[index]:.6e}",
                  process.instance(f"md{index}", "nfet", node, f"gd{index}", "0", "0", 0.84, 0.2, junctions=True)
                  + " mult=6 m=6",
                  process.instance(f"mc{index}", "nfet", node, f"gc{index}", "0", "0", 0.84, 0.2, junctions=True)
                  + " mult=1 m=1"]
        for name in (f"md{index}", f"mc{index}"):
            probes += [devices.probe(process, "nfet", name, value) for value in ("gm", "gds")]
    lines += [".control", "set num_threads=1", "op", *(f"print {probe}" for probe in probes), ".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    values = saturation.parse(done.stdout, probes)

    # The probes give each instance's whole gm and gds, its m included
    product = 1.0
    for index in range(3):
        gm_md, gds_md, gm_cl, gds_cl = (values[devices.probe(process, "nfet", name, value)]
                                        for name in (f"md{index}", f"mc{index}") for value in ("gm", "gds"))
        product *= gm_md / (gm_cl + gds_cl + gds_md)
    print(f"\n3-sigma loop-gain product at ss, -40 C: model {modelled:.3f}, ngspice {product:.3f}")
    assert modelled == pytest.approx(product, rel=0.05)
