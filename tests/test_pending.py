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


def test_project_list_names_only_tests_that_exist(request):
    names = {item.name.split("[")[0] for item in request.session.items}
    assert set(listed_misses()) <= names
