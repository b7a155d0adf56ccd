"""Tests of the datasheet table's worst figures and its input checks."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

from datasheet_table import read_values, worst  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet_table"


def test_worst_follows_the_bound_in_both_orders():
    assert worst([1.5, -0.5], {"min": -6}) == -0.5
    assert worst([-0.5, 1.5], {"min": -6}) == -0.5
    assert worst([1.78, 0.2], {"max": 2}) == 1.78
    assert worst([0.2, 1.78], {"max": 2}) == 1.78


def test_read_values_keeps_every_sample():
    values = read_values([CASES / "values.csv"])
    assert [value for _, value, _ in values["gain_26"]] == [1.5, -0.5]


def test_read_values_refuses_garbled_and_missing_runs():
    with pytest.raises(SystemExit):
        read_values([CASES / "garbled.csv"])
    with pytest.raises(SystemExit):
        read_values([CASES / "missing.csv"])
