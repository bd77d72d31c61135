# Charge source and bias model
import json

import numpy as np
import pytest

from rimos import saturation, source
from rimos.design import ROOT, load_sizing
from rimos.measure import MeasureError

SIZING = ROOT / "designs" / "ring3_sky130" / "sizing.json"
NETLIST = ROOT / "build" / "ring3_sky130" / "ring3_sky130.spice"
PUSHBUDGET_CASES = ROOT / "tests" / "cases" / "pushbudget"
CASES = ROOT / "tests" / "cases" / "source"

# A predicted slope must land within this fraction of the simulated one, which
# a factor of 2 either way or a wrong sign would miss.
SLOPE_TOLERANCE = 0.35


@pytest.fixture(scope="module")
def results():
    found = source.model(SIZING)
    for result in found:
        print(result.name, "stage copy", result.copy(), "reference", result.slopes("reference"))
    return found


@pytest.fixture(scope="module")
def typical():
    _, sizing_devices = source.load(SIZING)
    return source.Corner("sky130A", "tt", "tt", 27, sizing_devices, source.read_extras(source.extras_path("sky130A")))


def edited(tmp_path, change):
    sizing = json.loads(SIZING.read_text())
    change(sizing)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    return path


def device(sizing, cell, name):
    return next(entry for entry in sizing["cells"][cell]["devices"] if entry["name"] == name)


# Output resistance
def test_single_pfet_output_resistance_by_hand(typical):
    # pfet table at 2 um, L = 1 um, tt: |Vgs| = 1.2 V and |Vds| = 0.4 V is a grid
    # point with gds = 0.32363 uS a finger. MPS has three such fingers, so
    # gds = 3 x 0.32363 = 0.97089 uS and ro = 1 / 0.97089 uS = 1.0300 MOhm.
    _, gds, gmb = typical["MPS"].small_signal(1.2, 0.4)
    print(f"MPS at 1.2 V and 0.4 V: ro = {1 / gds / 1e6:.4f} MOhm")
    assert 1 / gds == pytest.approx(1.0300e6, rel=0.01)
    assert gmb == 0


def test_cascode_resistance_is_gm_ro_times_the_source():
    resistance = source.cascode(gm=50e-6, gmb=10e-6, ro_top=2e6, ro_bottom=0.5e6)
    assert resistance == pytest.approx(2e6 + 0.5e6 + 60e-6 * 2e6 * 0.5e6)


def test_pair_resistance_exceeds_the_source_by_the_cascode_gain(results):
    for result in results:
        source_ro = result.resistances["source"][0]
        pair, gain = result.resistances["pair"][0], result.resistances["pair gain"][0]
        print(f"{result.name}: MPS {source_ro / 1e6:.3f} MOhm, pair {pair / 1e6:.2f} MOhm, gm ro {gain:.1f}")
        assert pair == pytest.approx(source_ro * (gain + 1), rel=0.05)
        assert gain > 20


# Model at the five corners
def test_every_corner_is_solved(results):
    assert [result.name for result in results] == [name for name, _, _ in source.CORNERS]
    for result in results:
        nominal = result.nominal
        assert 0.6 < nominal.clamp < 1.0
        assert nominal.vbc < nominal.x < nominal.vdd
        assert nominal.stage > nominal.reference > nominal.vbc_branch > 0


def test_stage_copy_is_taken_half_by_half(results):
    for result in results:
        stage, reference = result.slopes("stage"), result.slopes("reference")
        assert result.copy() == pytest.approx((stage[0] - reference[0], stage[1] - reference[1]))


@pytest.mark.parametrize("values, slopes", [
    ((0.99, 1.0, 1.02), (100 / 18, 200 / 18)),
    ((1.02, 1.0, 0.99), (-200 / 18, -100 / 18)),
])
def test_half_slopes_in_both_orders(values, slopes):
    assert source.half_slopes(values, 1.8) == pytest.approx(slopes)


@pytest.mark.parametrize("pair, expected", [((0.2, 0.3), 0.3), ((0.3, 0.2), 0.3), ((-0.3, 0.2), -0.3),
                                            ((0.2, -0.3), -0.3), ((0.3, -0.3), 0.3), (None, None)])
def test_larger_half_in_both_orders(pair, expected):
    assert source.larger(pair) == expected


def test_charge_that_grows_with_vdd_slows_the_ring(results):
    result = source.CornerResult("tt", results[0].points, {}, {"pair": (1.0, 1.1, 1.3), "node": 20.0})
    low, high = source.charge_slopes(result, "pair")
    assert low == pytest.approx(-0.1 / 0.18 / 20 * 100)
    assert high == pytest.approx(-0.2 / 0.18 / 20 * 100)


def test_pair_charge_falls_as_vdd_rises(results):
    for result in results:
        low, nominal, high = result.charge["pair"]
        assert low > nominal > high
        assert 0 < nominal < result.charge["node"] / 5


# Limits of the tables
@pytest.mark.parametrize("vgs, vds, vsb, passes", [
    (0.3 + 1e-4, 0.4, 0.0, True), (0.3 - 1e-4, 0.4, 0.0, False),
    (1.8 - 1e-4, 0.4, 0.0, True), (1.8 + 1e-4, 0.4, 0.0, False),
    (1.0, 0.05 + 1e-4, 0.0, True), (1.0, 0.05 - 1e-4, 0.0, False),
    (1.0, 1.8 - 1e-4, 0.0, True), (1.0, 1.8 + 1e-4, 0.0, False),
    (1.0, 0.4, 0.8 - 1e-4, True), (1.0, 0.4, 0.8 + 1e-4, False),
])
def test_bias_just_inside_and_just_past_each_table_limit(typical, vgs, vds, vsb, passes):
    transistor = typical["MPC"]
    if passes:
        transistor.check(vgs, vds, vsb)
    else:
        with pytest.raises(source.SourceError, match="ring3_stage.MPC: .* outside"):
            transistor.check(vgs, vds, vsb)


@pytest.mark.parametrize("length, passes", [(4.5, True), (4.51, False)])
def test_length_just_past_the_tables_is_refused(tmp_path, length, passes):
    path = edited(tmp_path, lambda sizing: device(sizing, "ring3_bias", "MPB").update(l=length))
    if passes:
        assert source.model(path, corners=source.CORNERS[:1])
    else:
        with pytest.raises(source.SourceError, match=r"ring3_bias.MPB: L = 4.51 um is outside every pfet table"):
            source.model(path, corners=source.CORNERS[:1])


def test_width_between_tables_is_read_from_the_nearest(typical):
    assert typical["MNC"].table_w == 2.0 and typical["MNC"].scale == pytest.approx(4 * 4 / 2)
    assert typical["MRC"].table_w == 0.84 and typical["MRC"].scale == pytest.approx(2.4 / 0.84)
    assert typical["MNN"].table_w == 0.63 and typical["MPB"].table_w == 0.84


# Refused sizings
@pytest.mark.parametrize("cell, name", [("ring3_bias", "MNK"), ("ring3_stage", "MPC"), ("ring3_iface", "MRN")])
def test_sizing_without_a_needed_device_fails(tmp_path, capsys, cell, name):
    def remove(sizing):
        sizing["cells"][cell]["devices"] = [entry for entry in sizing["cells"][cell]["devices"] if entry["name"] != name]
    path = edited(tmp_path, remove)
    code = source.main([str(path)])
    error = capsys.readouterr().err
    print(error.strip())
    assert code == 2
    assert f"sizing has no device {cell}.{name}, which the model needs" in error


@pytest.mark.parametrize("change, message", [
    (lambda sizing: device(sizing, "ring3_stage", "MPS").update(w="2.O"), "ring3_stage.MPS w is '2.O'"),
    (lambda sizing: device(sizing, "ring3_stage", "MPS").update(fingers=0), "ring3_stage.MPS has a non-positive size"),
    (lambda sizing: device(sizing, "ring3_bias", "MNC").update(s="VSS"), "ring3_bias.MNC joins vbp vcn VSS"),
    (lambda sizing: device(sizing, "ring3_bias", "MPB").update(type="nfet_01v8"), "ring3_bias.MPB is of type 'nfet_01v8'"),
    (lambda sizing: sizing.pop("vctrl"), "sizing vctrl (control voltage) is None"),
    (lambda sizing: sizing["cells"].pop("ring3_iface"), "sizing has no cell ring3_iface"),
])
def test_garbled_sizing_fails(tmp_path, capsys, change, message):
    code = source.main([str(edited(tmp_path, change))])
    error = capsys.readouterr().err
    print(error.strip())
    assert code == 2
    assert message in error


def test_sizing_that_is_not_json_fails(tmp_path, capsys):
    path = tmp_path / "sizing.json"
    path.write_text(SIZING.read_text()[:-40])
    assert source.main([str(path)]) == 2
    assert "not valid JSON" in capsys.readouterr().err


def test_missing_sizing_fails(tmp_path, capsys):
    assert source.main([str(tmp_path / "none.json")]) == 2
    assert "sizing file not found" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    (None, "no body and junction table"),
    ("kind,w_um\nnfet,1\n", "first line is not a comment"),
    ("# garbled case\nkind,w_um\nnfet,1\n", "columns are kind,w_um"),
    ("# garbled case\n" + ",".join(source.EXTRAS_FIELDS) + "\nnfet,0.84,0.2,tt,27,dvth_v,0.1,0.0x\n",
     "data row 1: value is not a number"),
])
def test_garbled_body_and_junction_table_fails(tmp_path, text, message):
    path = tmp_path / "extras.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(source.SourceError, match=message):
        source.read_extras(path)


def test_body_table_missing_for_a_device_off_its_body_fails(typical):
    transistor = source.Transistor(typical["MPC"].device, 2.0, typical["MPC"].curves)
    with pytest.raises(source.SourceError, match="ring3_stage.MPC: no body table"):
        transistor.current(1.0, 0.5, 0.3)


# Command line
def test_table_prints_every_corner(capsys):
    assert source.main([str(SIZING)]) == 0
    output = capsys.readouterr().out
    print(output)
    for name, _, _ in source.CORNERS:
        assert output.count(f"\n  {name} ") == 4
    assert "stage copy" in output and "MNC over MNV" in output


def test_pushing_prints_each_line_beside_its_measurement(capsys):
    code = source.main([str(SIZING), "--pushing", "--values", str(PUSHBUDGET_CASES / "values.csv"),
                        "--interface", str(PUSHBUDGET_CASES / "interface.csv")])
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    assert "stage pair's node charge" in output
    row = next(line for line in output.splitlines() if line.startswith("  ff_hot"))
    assert row.split()[-1] == "3.253" and row.split()[-3] == "0.279"


def test_pushing_with_a_garbled_input_fails(capsys):
    code = source.main([str(SIZING), "--pushing", "--values", str(PUSHBUDGET_CASES / "values_garbled.csv")])
    output, error = capsys.readouterr()
    assert code == 2
    assert "'2.838l3' is not a number" in error
    assert "missing" in output


# Ring decks
@pytest.fixture(scope="module")
def flat():
    return source.RingNetlist.read(CASES / "flat.spice", load_sizing(SIZING))


def test_flat_ring_without_interfaces_drops_their_devices(flat):
    lines = source.ring_lines(flat, "fixed_bare", (1.2, 1.47, 0.98))
    text = "\n".join(lines)
    print(text)
    assert flat.kind == "flat"
    assert "xi1_m" not in text and "OUT1" not in text
    assert "X4 VSS n3 n1 VSS" in text
    assert "Videal_vbp vbp VDD -1.200000" in text


def test_flat_ring_with_ideal_sources_keeps_the_bias_on_its_own_outputs(flat):
    lines = source.ring_lines(flat, "fixed", (1.2, 1.47, 0.98))
    assert "X25 vbp_bias vbp_bias VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=1" in lines
    assert "X29 VDD vbc_bias vbc_bias VDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=4.5" in lines
    assert "X13 xs3_x vbp VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1" in lines
    assert "X43 xs1_x vbc n1 VDD sky130_fd_pr__pfet_01v8 ad=0.2175 pd=1.79 as=0.435 ps=3.58 w=1.5 l=0.35" in lines
    assert "Cload_OUT1 OUT1 VSS 10f" in lines


def test_flat_ring_without_junctions_is_refused(flat):
    with pytest.raises(source.SourceError, match="needs the schematic netlist"):
        source.ring_lines(flat, "fixed_bare_nojunction", (1.2, 1.47, 0.98))


def test_unknown_ring_case_or_corner_fails(tmp_path, capsys):
    assert source.main([str(SIZING), "--ring", "block", "--corner", "tt_warm", "--netlist",
                        str(CASES / "flat.spice")]) == 2
    assert "no corner 'tt_warm'" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        source.main([str(SIZING), "--ring", "blocks"])


# Against ngspice
def require_netlist():
    if not NETLIST.is_file():
        pytest.fail(f"netlist not built: {NETLIST} (run make netlist)")


@pytest.mark.ngspice
def test_stage_copy_at_tt_matches_a_dc_sweep(results, tmp_path):
    require_netlist()
    sizing = load_sizing(SIZING)
    probes = saturation.current_probes(sizing)
    table = saturation.sweep_currents(sizing, str(NETLIST), "tt", 27, 1.8, probes, tmp_path)
    reference = saturation.slopes([row[0] for row in table], 1.8)
    stage = saturation.slopes([row[1] for row in table], 1.8)
    simulated = [s - r for s, r in zip(stage, reference)]
    predicted = results[0].copy()
    for half, model_value, value in zip(("low", "high"), predicted, simulated):
        print(f"stage copy at tt, {half} half: model {model_value:.4f} %/V, ngspice {value:.4f} %/V")
        assert abs(model_value - value) <= SLOPE_TOLERANCE * abs(value)


@pytest.mark.ngspice
def test_operating_point_at_tt_matches_ngspice(results, tmp_path):
    require_netlist()
    sizing = load_sizing(SIZING)
    probes = ["v(vbp)", "v(vbc)", "v(vcn)", "v(xs.x)"]
    values = saturation.simulate(sizing, str(NETLIST), "tt", 27, 1.8, probes, tmp_path)
    nominal = results[0].nominal
    for name, predicted in zip(probes + ["v(node)"], (nominal.vbp, nominal.vbc, nominal.vcn, nominal.x, nominal.clamp)):
        print(f"{name}: model {predicted:.4f} V, ngspice {values[name]:.4f} V")
        assert predicted == pytest.approx(values[name], abs=0.02)


@pytest.mark.slow
def test_ring_runs_on_the_schematic(capsys, tmp_path):
    require_netlist()
    code = source.main([str(SIZING), "--ring", "fixed_bare", "--netlist", str(NETLIST), "--keep", str(tmp_path),
                        "--csv", str(tmp_path / "ring.csv")])
    output = capsys.readouterr().out
    with capsys.disabled():
        print(output[output.index("ring runs at"):])
    assert code == 0
    row = (tmp_path / "ring.csv").read_text().splitlines()[1].split(",")
    assert row[:3] == ["tt", "fixed_bare", "schematic"]
    assert 1.0 < float(row[6]) < 4.0


# Ring frequency
def drifting_waves(drift):
    # 40 periods at 200 MHz, the second half faster by the drift
    time = np.linspace(0, 200e-9, 400001)
    frequency = np.where(time < 100e-9, 200e6, 200e6 * (1 + drift))
    phase = 2 * np.pi * np.concatenate(([0], np.cumsum(frequency[1:] * np.diff(time))))
    return {"time": time, "v(vdd)": np.full_like(time, 1.8), "v(x1.n1)": 0.45 + 0.4 * np.sin(phase - np.pi / 2)}


@pytest.mark.parametrize("drift, passes", [(15e-6, True), (-15e-6, True), (25e-6, False), (-25e-6, False)])
def test_ring_window_either_side_of_its_drift_limit(drift, passes):
    waves = drifting_waves(drift)
    if passes:
        assert source.ring_frequency(waves) == pytest.approx(200e6, rel=2e-5)
    else:
        with pytest.raises(MeasureError, match="ppm across the window"):
            source.ring_frequency(waves)


def test_ring_that_does_not_swing_fails():
    waves = drifting_waves(0.0)
    waves["v(x1.n1)"] = 0.45 + 0.01 * (waves["v(x1.n1)"] - 0.45)
    with pytest.raises(MeasureError, match="not oscillating"):
        source.ring_frequency(waves)


# Ring tables for the pushing comparison
def test_pair_charge_is_the_fixed_ring_less_the_interface(capsys):
    code = source.main([str(SIZING), "--pushing", "--interface", str(PUSHBUDGET_CASES / "interface.csv"),
                        "--ring-table", str(CASES / "ring.csv")])
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    rows = {line.split()[0]: line.split() for line in output.splitlines() if line.startswith("  ")}
    # tt: 2.037 - 0.1522 and 1.605 - 0.1376, the low half the larger
    assert rows["tt"][6] == "1.885"
    assert rows["ff_hot"][6] == f"{2.137 - 0.279:.3f}"
    assert rows["ss_cold"][6] == "missing"


def test_garbled_ring_table_fails(capsys):
    code = source.main([str(SIZING), "--pushing", "--ring-table", str(CASES / "ring_garbled.csv"),
                        str(CASES / "absent.csv")])
    error = capsys.readouterr().err
    print(error)
    assert code == 2
    assert "ring_garbled.csv, line 2: a slope is not a number" in error
    assert "ring_garbled.csv, line 3: 7 fields where the header has 8" in error
    assert "absent.csv: cannot read" in error


@pytest.mark.parametrize("case, moved, kept", [
    ("iface_vbp", ["X27 VDD vbp_iface xi2_r VDD", "Cw5 OUT1 vcn ", "Videal_iface vbp_iface VDD -1.200000"],
     ["X13 xs3_x vbp VDD VDD", "X25 vbp vbp VDD VDD"]),
    ("iface_vcn", ["X18 xi2_m vcn_iface xi2_r VSS", "Cw5 OUT1 vcn_iface", "Videal_iface vcn_iface VSS 0.980000"],
     ["X30 vbp vcn xbias_a VSS"]),
])
def test_flat_ring_moves_only_the_interfaces_to_an_ideal_pin(flat, case, moved, kept):
    text = "\n".join(source.ring_lines(flat, case, (1.2, 1.47, 0.98)))
    print(text)
    for part in moved + kept:
        assert part in text
    assert "Videal_vbp" not in text


def test_search_that_ends_on_a_bracket_is_refused(typical, monkeypatch):
    typical.vctrl = 0.75
    monkeypatch.setattr(source, "solve", lambda function, low, high: (low + high) / 2)
    with pytest.raises(source.SourceError, match="no operating point at tt, 1.8 V: MPD and MNV carry"):
        source.operating_point(typical, 1.8, 0.75)
