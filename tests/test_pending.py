# Listed misses
import pytest

from conftest import listed_misses
from rimos.design import ROOT

CASES = ROOT / "tests" / "cases" / "pending"


def test_rows_with_names_are_read():
    misses = listed_misses(CASES / "listed.txt")
    assert misses == {"test_alpha": "figure 3 of 5", "test_beta": ""}


def test_missing_list_fails(tmp_path):
    with pytest.raises(pytest.UsageError, match="not found"):
        listed_misses(tmp_path / "pending")


def test_project_list_names_only_tests_that_exist():
    # Read the test files, so that the check holds when only part of the suite runs
    sources = "".join(path.read_text() for path in sorted((ROOT / "tests").glob("test_*.py")))
    missing = [name for name in listed_misses() if f"def {name}(" not in sources]
    print(f"{len(listed_misses())} listed misses, without a test: {missing or 'none'}")
    assert not missing
