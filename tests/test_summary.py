# Summary of the main job
import pytest

from rimos import summary
from rimos.design import ROOT

CASES = ROOT / "tests" / "cases" / "summary"
CONFIG = ROOT / "signoff" / "ring3_sky130.toml"
STRETCH = {"duty_cycle", "ripple", "jitter"}


def case(name):
    return (CASES / name).read_text()


def parse_case(name, netlist, code, bench="tran"):
    result = summary.parse(bench, netlist, code, case(name), STRETCH)
    print(f"{name} as {netlist}, exit {code}: {result.problems or 'no problem'}")
    return result


# Runs as printed
def test_schematic_run_with_a_missed_row_reads():
    result = parse_case("tran_schematic.txt", "schematic", 1)
    assert result.problems == []
    assert result.rows["freq_typ"].status == "missed"
    assert result.rows["supply_current"].status == "met"
    assert result.figures[("tt", "freq_mhz")] == 242.25
    assert result.figures[("tt vdd=1.98", "idd_ua")] == 80.357


def test_extracted_run_with_a_stretch_miss_reads():
    result = parse_case("tran_extracted.txt", "extracted", 0)
    assert result.problems == []
    assert result.rows["freq_typ"].status == "met"
    assert result.rows["duty_cycle"].status == "missed"


@pytest.mark.parametrize("name, netlist, code, message", [
    ("tran_not_measured.txt", "schematic", 1, "row freq_typ not measured"),
    ("signoff_error.txt", "schematic", 2, "signoff sim exited 2: SIGNOFF ERROR"),
    ("tran_extracted.txt", "extracted", 1, "exited 1 with no binding row missed"),
    ("tran_schematic.txt", "schematic", 0, "exited 0 with freq_typ missed"),
    ("tran_schematic.txt", "extracted", 1, "judged on the schematic"),
    ("tran_extracted.txt", "schematic", 0, "judged on the extracted netlist"),
    ("garbled_row.txt", "schematic", 1, "unread row line"),
    ("garbled_figure.txt", "schematic", 1, "freq_mhz at tt is not a number"),
])
def test_bad_runs_fail(name, netlist, code, message):
    result = parse_case(name, netlist, code)
    assert any(message in problem for problem in result.problems)


def test_empty_output_fails():
    result = summary.parse("tran", "extracted", 0, "", STRETCH)
    assert "no figures printed" in result.problems and "no row judged" in result.problems


def test_missing_signoff_fails(capsys):
    code, text = summary.simulate(CONFIG, "tran", "extracted", command="nosuchsignoff")
    result = summary.parse("tran", "extracted", code, text, STRETCH)
    assert code == 127
    assert result.problems == ["signoff sim exited 127: nosuchsignoff not found"]


# Change from schematic to extracted
@pytest.mark.parametrize("schematic, extracted, expected", [
    (100.0, 80.0, "-20.0 %"),
    (80.0, 100.0, "+25.0 %"),
    (0.0, 1.0, ""),
    (None, 1.0, ""),
    (1.0, None, ""),
])
def test_change_in_both_directions(schematic, extracted, expected):
    assert summary.change(schematic, extracted) == expected


# Configuration
def test_stretch_rows_come_from_the_limits():
    assert summary.stretch_rows(CONFIG) == STRETCH


def test_missing_or_garbled_configuration_fails(tmp_path):
    with pytest.raises(summary.SummaryError, match="no such configuration"):
        summary.stretch_rows(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = 1\n")
    with pytest.raises(summary.SummaryError, match="cannot be read"):
        summary.stretch_rows(garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text('name = "x"\n')
    with pytest.raises(summary.SummaryError, match="no \\[\\[spec\\]\\] rows"):
        summary.stretch_rows(empty)


# Whole summary from the printed runs
def replay(overrides=None):
    def action(config, bench, netlist, corner):
        name = f"{bench}_{netlist}.txt"
        code = 1 if (bench, netlist) == ("tran", "schematic") else 0
        code, name = (overrides or {}).get((bench, netlist), (code, name))
        return code, case(name)
    return action


def test_summary_of_every_bench(capsys):
    results, stretch = summary.run_all(CONFIG, action=replay())
    summary.print_tables(results, stretch)
    code = summary.verdict(results, stretch)
    output = capsys.readouterr().out
    with capsys.disabled():
        print("\n" + output)
    assert code == 0
    assert "tran.freq_mhz            tt                   242.25     197.34   -18.5 %" in output
    assert "startup.t_osc_ns         tt vdd=1.98          26.102     39.038   +49.6 %" in output
    assert "summary: missed freq_typ on the schematic netlist" in output
    assert "summary: missed duty_cycle (stretch) on the extracted netlist" in output
    assert "every step ran, 6 runs, 3 rows missed" in output


def test_one_failed_run_fails_the_summary(capsys):
    action = replay({("push", "extracted"): (2, "signoff_error.txt")})
    results, stretch = summary.run_all(CONFIG, action=action)
    code = summary.verdict(results, stretch)
    output = capsys.readouterr().out
    print(output)
    assert code == 1
    assert "summary: FAIL, push on the extracted netlist: signoff sim exited 2" in output
