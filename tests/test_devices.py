# Device tables
import pytest

from rimos import devices
from rimos.design import ROOT
from rimos.kits import KitError, kit
from rimos.saturation import SimulationError, parse

CASES = ROOT / "tests" / "cases" / "devices"
GM_GDS_TOLERANCE = 0.02
CAP_TOLERANCE = 0.05

# Bias points of the one-entry checks: kit, device, W, L, |Vgs|, |Vds|
POINTS = [
    ("sky130A", "nfet", 0.84, 0.15, 0.9, 0.9),
    ("sky130A", "pfet", 2.0, 0.35, 1.2, 0.6),
    ("ihp-sg13g2", "nfet", 1.0, 0.13, 0.6, 0.6),
    ("ihp-sg13g2", "pfet", 1.0, 0.35, 0.8, 0.4),
]


def point_id(point):
    return "{}-{}-w{}-l{}".format(*point[:4])


def report(capsys, lines):
    with capsys.disabled():
        print()
        for line in lines:
            print(line)


# Refusals
@pytest.mark.parametrize("kit_name, device, error, message", [
    ("nokit", "nfet", KitError, "unknown kit"),
    ("sky130A", "xfet", devices.TableError, "neither nfet nor pfet"),
])
def test_unknown_kit_or_device_refused(kit_name, device, error, message):
    with pytest.raises(error, match=message):
        devices.table(kit_name, device, 1.0)


def test_unknown_kit_refused_on_the_command_line(capsys):
    code = devices.main(["--kit", "nokit", "--type", "nfet", "--w", "1"])
    assert code == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_unreadable_quantity_refused(monkeypatch):
    names = dict(devices.QUANTITIES["sky130A"], cdd=None)
    monkeypatch.setitem(devices.QUANTITIES, "sky130A", names)
    with pytest.raises(devices.TableError, match="gives no cdd"):
        devices.model_values(kit("sky130A"), "nfet")


@pytest.mark.parametrize("vgs, vds, l, message", [
    (0.2, 0.9, 0.15, "Vgs = 0.2 is outside"),
    (0.9, 1.9, 0.15, "Vds = 1.9 is outside"),
    (0.9, 0.05, 0.15, "Vds = 0.05 is outside"),
    (0.9, 0.9, 1.5, "L = 1.5 is outside"),
])
def test_point_outside_the_grid_refused(vgs, vds, l, message):
    table = devices.table("sky130A", "nfet", 0.84)
    with pytest.raises(devices.TableError, match=message):
        devices.lookup(table, vgs, vds, l)


def test_missing_table_names_the_command():
    with pytest.raises(devices.TableError, match="no device table sky130A_nfet_w0.5_tt.csv.*--w 0.5"):
        devices.table("sky130A", "nfet", 0.5)


@pytest.mark.parametrize("case, message", [
    ("bad_number.csv", r"data row 6: gm_us is not a number \('1.2.3'\)"),
    ("missing_column.csv", "no column gds_us"),
    ("missing_row.csv", "7 rows do not fill the 8 points"),
    ("zero_value.csv", "data row 3: cgg_ff is exactly zero"),
    ("no_command.csv", "first line is not a comment"),
    ("absent.csv", "no device table"),
])
def test_garbled_table_fails(case, message):
    with pytest.raises(devices.TableError, match=message):
        devices.read(CASES / case)


# Reading and interpolation
def test_lookup_is_linear_between_points():
    table = devices.read(CASES / "grid.csv")
    values = devices.lookup(table, 0.55, 0.45, 0.25)
    assert values["id_ua"] == pytest.approx(100 * 0.55 + 10 * 0.45 + 0.25)
    assert values["gm_us"] == pytest.approx(200 * 0.55 + 1)
    assert values["cdd_total_ff"] == pytest.approx(1.45)


@pytest.mark.parametrize("kit_name, device, w", devices.BLOCK_TABLES)
def test_committed_table_covers_the_block(kit_name, device, w, capsys):
    vdd = kit(kit_name).vdd
    path = devices.TABLES / devices.table_name(kit_name, device, w)
    table = devices.table(kit_name, device, w)
    report(capsys, [f"{path.name}: {len(table)} rows, {path.stat().st_size / 1000:.0f} kB, {table.attrs['command']}"])
    assert path.stat().st_size < 100_000
    assert table.attrs["command"].startswith(f"python3 -m rimos.devices --kit {kit_name} --type {device}")
    assert sorted(set(table["l_um"])) == pytest.approx(devices.LENGTHS[kit_name])
    assert min(table["vgs_v"]) == pytest.approx(0.3) and max(table["vgs_v"]) == pytest.approx(vdd)
    assert min(table["vds_v"]) == pytest.approx(0.1) and max(table["vds_v"]) == pytest.approx(vdd)
    assert (table["id_ua"] > 0).all() and (table["gm_us"] > 0).all() and (table["gds_us"] > 0).all()
    assert (table["cgg_total_ff"] > table["cgg_ff"]).all()


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice not found"):
        devices.sweep("ihp-sg13g2", "nfet", 1.0, tmp_path)


# Runs of ngspice
def bench(process, device, w, l, vgs, vds, control):
    # Set each node from ground, apart from the table's own sources
    if device == "nfet":
        source, gate, drain = 0.0, vgs, vds
    else:
        source, gate, drain = process.vdd, process.vdd - vgs, process.vdd - vds
    return ["* one finger at one bias", *process.include_lines("tt"), ".temp 27",
            f"Vs s 0 {source:.4g}", f"Vg g 0 {gate:.4g}", f"Vd d 0 {drain:.4g}",
            process.instance("m1", device, "d", "g", "s", "s", w, l),
            ".control", "set num_threads=1", *control, ".endc", ".end"]


def run_bench(process, folder, name, lines, names):
    run = devices.run_deck(process, folder, name, lines, "ngspice.log")
    return parse(run.table.read_text(), names)


@pytest.mark.ngspice
@pytest.mark.parametrize("point", POINTS, ids=point_id)
def test_table_entry_matches_operating_point(point, tmp_path, capsys):
    kit_name, device, w, l, vgs, vds = point
    process = kit(kit_name)
    entry = devices.lookup(devices.table(kit_name, device, w), vgs, vds, l)

    # Read the model's own values at the same bias
    current = devices.QUANTITIES[kit_name]["id"][0]
    probes = {value: devices.probe(process, device, "m1", value) for value in (current, "gm", "gds", "cgg", "cdd")}
    printed = run_bench(process, tmp_path, "op", bench(process, device, w, l, vgs, vds,
                                                       ["op", "print " + " ".join(probes.values())]),
                        list(probes.values()))
    direct = {
        "id_ua": abs(printed[probes[current]]) * 1e6,
        "gm_us": printed[probes["gm"]] * 1e6,
        "gds_us": printed[probes["gds"]] * 1e6,
        "cgg_ff": printed[probes["cgg"]] * 1e15,
        "cdd_ff": printed[probes["cdd"]] * 1e15,
    }

    lines = [f"{kit_name} {device} W={w:g} L={l:g} um at |Vgs| {vgs:g} V, |Vds| {vds:g} V: table, op, difference"]
    for column, value in direct.items():
        lines.append(f"  {column:7s} {entry[column]:11.5g} {value:11.5g} {(entry[column] / value - 1) * 100:+7.3f} %")
    report(capsys, lines)
    for column in ("id_ua", "gm_us", "gds_us"):
        assert entry[column] == pytest.approx(direct[column], rel=GM_GDS_TOLERANCE), column
    assert entry["cgg_ff"] == pytest.approx(direct["cgg_ff"], rel=CAP_TOLERANCE)


@pytest.mark.ngspice
@pytest.mark.parametrize("point", POINTS[0::2], ids=point_id)
def test_total_caps_match_small_signal(point, tmp_path, capsys):
    kit_name, device, w, l, vgs, vds = point
    process = kit(kit_name)
    entry = devices.lookup(devices.table(kit_name, device, w), vgs, vds, l)

    # Drive the gate, then the drain, with the other nodes held
    control = ["alter Vg acmag=1", "ac lin 1 1e5 1e5", "let gate = abs(imag(i(Vg))) / (2 * pi * 1e5)", "print gate",
               "alter Vg acmag=0", "alter Vd acmag=1", "ac lin 1 1e5 1e5",
               "let drain = abs(imag(i(Vd))) / (2 * pi * 1e5)", "print drain"]
    measured = run_bench(process, tmp_path, "ac", bench(process, device, w, l, vgs, vds, control), ["gate", "drain"])
    gate, drain = measured["gate"] * 1e15, measured["drain"] * 1e15

    report(capsys, [f"{kit_name} {device} W={w:g} L={l:g} um at |Vgs| {vgs:g} V, |Vds| {vds:g} V, table and AC, fF:",
                    f"  gate  {entry['cgg_total_ff']:.4g} {gate:.4g} ({(entry['cgg_total_ff'] / gate - 1) * 100:+.1f} %),"
                    f" model cgg alone {entry['cgg_ff']:.4g}",
                    f"  drain {entry['cdd_total_ff']:.4g} {drain:.4g} ({(entry['cdd_total_ff'] / drain - 1) * 100:+.1f} %),"
                    f" model cdd alone {entry['cdd_ff']:.3g}"])
    assert entry["cgg_total_ff"] == pytest.approx(gate, rel=CAP_TOLERANCE)
    assert entry["cdd_total_ff"] == pytest.approx(drain, rel=CAP_TOLERANCE)


@pytest.mark.ngspice
def test_committed_table_matches_a_fresh_run(capsys):
    code = devices.main(["--kit", "ihp-sg13g2", "--type", "pfet", "--w", "1", "--check"])
    report(capsys, capsys.readouterr().out.splitlines())
    assert code == 0


# Tables of the sizing
SIZING_ENTRIES = [(kit_name, device, w, lengths, corner, temperature)
                  for kit_name, entries in devices.SIZING_TABLES.items() for device, w, lengths in entries
                  for corner, temperature in devices.SIZING_CORNERS]


@pytest.mark.parametrize("kit_name, device, w, lengths, corner, temperature", SIZING_ENTRIES)
def test_sizing_table_covers_its_lengths(kit_name, device, w, lengths, corner, temperature):
    table = devices.sizing_table(kit_name, device, w, corner, temperature)
    assert sorted(set(table["l_um"])) == pytest.approx(lengths)
    assert f"--corner {corner} --temp {temperature:g} --junctions" in table.attrs["command"]
    assert (table["id_ua"] > 0).all()


def test_sizing_table_of_another_width_is_refused():
    with pytest.raises(devices.TableError, match="no nfet table at W = 0.42 um"):
        devices.sizing_table("sky130A", "nfet", 0.42, "tt", 27)


def test_sizing_table_of_an_unknown_kit_is_refused():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        devices.sizing_table("nokit", "nfet", 0.84, "tt", 27)


def test_sizing_table_holds_the_drain_junction():
    # 0.84 um finger at 0.2 um, Vgs 0.7 V, Vds 0.7 V: the schematic's drain diffusion adds about
    # 0.3 fF to the bare finger's 0.13 fF junction (ngspice operating point, capbd 0.427 and 0.130 fF)
    bare = devices.lookup(devices.table("sky130A", "nfet", 0.84), 0.7, 0.7, 0.15)
    sized = devices.lookup(devices.sizing_table("sky130A", "nfet", 0.84, "tt", 27), 0.7, 0.7, 0.15)
    assert sized["cdd_total_ff"] - bare["cdd_total_ff"] > 0.2
    assert sized["cgdo_ff"] == pytest.approx(bare["cgdo_ff"], rel=1e-3)
