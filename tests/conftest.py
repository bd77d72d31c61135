# Shared pytest set-up
import time
from pathlib import Path

import pytest

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"
PREFIX = "rimos:miss:"


def listed_misses(path=PENDING):
    if not path.is_file():
        raise pytest.UsageError(f"pending list not found: {path}")
    misses = {}
    for line in path.read_text().splitlines():
        fields = line.split(None, 1)
        if fields and fields[0].startswith(PREFIX):
            name = fields[0][len(PREFIX):]
            if not name or name == "*":
                continue
            misses[name] = fields[1] if len(fields) > 1 else ""
    return misses


def pytest_configure(config):
    config.addinivalue_line("markers", "slow: end-to-end run of an own check through ngspice")
    config.addinivalue_line("markers", "ngspice: a few seconds of ngspice on one device")


# Run every listed miss as a strict expected failure, so that it neither
# fails the suite nor passes unseen once it is fixed.
def pytest_collection_modifyitems(config, items):
    misses = listed_misses()
    found = set()
    for item in items:
        name = item.name.split("[")[0]
        for key in (item.name, name):
            if key in misses:
                item.add_marker(pytest.mark.xfail(reason=f"listed miss: {misses[key]}", strict=True))
                found.add(key)
                break
    # Hold the list to the tests only when the whole suite was collected
    chosen = [arg for arg in config.args if ".py" in arg]
    unknown = sorted(set(misses) - found)
    if unknown and not chosen and not config.getoption("keyword") and not config.getoption("markexpr"):
        raise pytest.UsageError("pending list names misses with no test: " + ", ".join(unknown))


# Run an own check's command and show its tables
@pytest.fixture
def run_check(capsys):
    def run(main, args, label, first_table):
        started = time.monotonic()
        code = main(args)
        output = capsys.readouterr().out
        with capsys.disabled():
            print(f"\n{label}: exit {code} in {time.monotonic() - started:.0f} s")
            print(output[output.index(first_table):])
        return code, output
    return run
