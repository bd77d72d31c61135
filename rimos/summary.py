# Schematic against extracted figures of a block
import argparse
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

BENCHES = ("tran", "push", "startup")
NETLISTS = ("schematic", "extracted")
CORNER = "tt"
RUN_TIMEOUT = 1800

ROW_LINE = re.compile(r"^row (?P<name>\w+), (?P<status>met|missed|not measured)(?P<schematic> on the schematic)?: "
                      r"(?P<detail>.+)$")
FIGURE_PAIR = re.compile(r"^(?P<name>[A-Za-z]\w*)=(?P<value>\S+)$")
SUFFIXED = re.compile(r"_\d+$")


class SummaryError(RuntimeError):
    pass


@dataclass
class Row:
    status: str
    detail: str


@dataclass
class Result:
    bench: str
    netlist: str
    code: int = 0
    figures: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)


# Configuration
def stretch_rows(config):
    config = Path(config)
    if not config.is_file():
        raise SummaryError(f"{config}: no such configuration")
    specs = []
    paths = [config]
    while paths:
        path = paths.pop()
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SummaryError(f"{path}: cannot be read ({error})") from error
        specs += data.get("spec", [])
        include = data.get("include")
        if include:
            paths += [Path(name) for name in ([include] if isinstance(include, str) else include)]
    if not specs:
        raise SummaryError(f"{config}: no [[spec]] rows in it or its includes")
    return {spec["name"] for spec in specs if spec.get("stretch")}


# Reading one run
def parse(bench, netlist, code, text, stretch):
    result = Result(bench, netlist, code)
    if code not in (0, 1):
        last = next((line for line in reversed(text.splitlines()) if line.strip()), "no output")
        result.problems.append(f"signoff sim exited {code}: {last.strip()}")
        return result

    for line in text.splitlines():
        if line.startswith("row "):
            read_row(result, line)
        elif line.startswith(f"{bench} "):
            read_figures(result, line)

    if not result.figures:
        result.problems.append("no figures printed")
    if not result.rows:
        result.problems.append("no row judged")
    for name, row in result.rows.items():
        if row.status == "not measured":
            result.problems.append(f"row {name} not measured: {row.detail}")

    # Hold the exit code to the rows it stands for
    binding = [name for name, row in result.rows.items() if row.status == "missed" and name not in stretch]
    if code == 1 and not binding and not result.problems:
        result.problems.append("signoff sim exited 1 with no binding row missed")
    if code == 0 and binding:
        result.problems.append(f"signoff sim exited 0 with {', '.join(binding)} missed")
    return result


def read_row(result, line):
    match = ROW_LINE.match(line)
    if not match:
        result.problems.append(f"unread row line: {line}")
        return
    on_schematic = bool(match["schematic"])
    if on_schematic != (result.netlist == "schematic"):
        said = "the schematic" if on_schematic else "the extracted netlist"
        result.problems.append(f"row {match['name']} was judged on {said}, not on the {result.netlist} netlist")
    result.rows[match["name"]] = Row(match["status"], match["detail"])


def read_figures(result, line):
    where, _, rest = line[len(result.bench) + 1:].partition(": ")
    pairs = [FIGURE_PAIR.match(item.strip()) for item in rest.split(",")]
    if not rest or not all(pairs):
        result.problems.append(f"run failed or unread: {line}")
        return
    for pair in pairs:
        try:
            value = float(pair["value"])
        except ValueError:
            result.problems.append(f"{pair['name']} at {where} is not a number: {pair['value']}")
            continue
        result.figures[(where, pair["name"])] = value


# Running
def simulate(config, bench, netlist, corner=CORNER, command="signoff", timeout=RUN_TIMEOUT):
    words = [command, "sim", str(config), bench, "--corner", corner, "--samples", "0"]
    if netlist == "schematic":
        words.append("--schematic")
    print(f"summary: {' '.join(words)}", flush=True)
    try:
        done = subprocess.run(words, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        return 127, f"{command} not found"
    except subprocess.TimeoutExpired:
        return 124, f"{command} sim {bench} ran past {timeout} s"
    print(done.stdout + done.stderr, end="", flush=True)
    return done.returncode, done.stdout + done.stderr


def run_all(config, benches=BENCHES, corner=CORNER, action=simulate):
    stretch = stretch_rows(config)
    results = []
    for bench in benches:
        for netlist in NETLISTS:
            code, text = action(config, bench, netlist, corner)
            results.append(parse(bench, netlist, code, text, stretch))
    return results, stretch


# Printing
def change(schematic, extracted):
    if schematic is None or extracted is None or schematic == 0:
        return ""
    return f"{(extracted / schematic - 1) * 100:+.1f} %"


def number(value):
    return "" if value is None else f"{value:.5g}"


def print_tables(results, stretch, corner=CORNER):
    by_key = {(result.bench, result.netlist): result for result in results}
    benches = list(dict.fromkeys(result.bench for result in results))

    print(f"\nsummary at {corner}: schematic against extracted netlist (signoff sim)")
    print(f"  {'figure':24s} {'where':16s} {'schematic':>10s} {'extracted':>10s} {'change':>9s}")
    for bench in benches:
        schematic = by_key.get((bench, "schematic"), Result(bench, "schematic")).figures
        extracted = by_key.get((bench, "extracted"), Result(bench, "extracted")).figures
        keys = list(dict.fromkeys(list(schematic) + list(extracted)))
        for where, name in keys:
            if SUFFIXED.search(name):
                continue
            left = schematic.get((where, name))
            right = extracted.get((where, name))
            print(f"  {bench + '.' + name:24s} {where:16s} {number(left):>10s} {number(right):>10s} "
                  f"{change(left, right):>9s}")

    print("\nrows")
    for bench in benches:
        names = []
        for netlist in NETLISTS:
            names += list(by_key.get((bench, netlist), Result(bench, netlist)).rows)
        for name in dict.fromkeys(names):
            kind = "stretch" if name in stretch else "binding"
            print(f"  {name} ({kind})")
            for netlist in NETLISTS:
                row = by_key.get((bench, netlist), Result(bench, netlist)).rows.get(name)
                if row:
                    print(f"    {netlist:10s} {row.status:7s} {row.detail}")


def verdict(results, stretch):
    problems = [f"{result.bench} on the {result.netlist} netlist: {problem}"
                for result in results for problem in result.problems]
    missed = [f"{name}{' (stretch)' if name in stretch else ''} on the {result.netlist} netlist"
              for result in results for name, row in result.rows.items() if row.status == "missed"]
    print()
    for item in missed:
        print(f"summary: missed {item}")
    for problem in problems:
        print(f"summary: FAIL, {problem}")
    if problems:
        print(f"summary: {len(problems)} steps could not run or be read")
        return 1
    print(f"summary: every step ran, {len(results)} runs, {len(missed)} rows missed")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rimos.summary")
    parser.add_argument("config", help="sign-off configuration, for example signoff/ring3_sky130.toml")
    parser.add_argument("--corner", default=CORNER, help=f"corner of the limits file (default {CORNER})")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="bench to run (repeatable; default all)")
    args = parser.parse_args(argv)

    try:
        results, stretch = run_all(args.config, args.bench or BENCHES, args.corner)
    except SummaryError as error:
        print(f"summary: {error}", file=sys.stderr)
        return 2
    print_tables(results, stretch, args.corner)
    return verdict(results, stretch)


if __name__ == "__main__":
    sys.exit(main())
