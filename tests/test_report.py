import math

import pytest

from gabbro.synthesis import report


def test_worst_in_both_orders():
    low, high = {"sndr_db": 61.0}, {"sndr_db": 64.0}
    assert report.worst([low, high]) is low
    assert report.worst([high, low]) is low


def test_diverged_is_the_worst():
    diverged = {"sndr_db": None, "diverged": True}
    assert report.worst([{"sndr_db": 40.0}, diverged]) is diverged
    assert report.worst([diverged, {"sndr_db": 40.0}]) is diverged
    assert report.label(diverged) == "diverged"
    assert report.label({"sndr_db": 63.64}) == "63.6"


@pytest.mark.parametrize("run", [{}, {"sndr_db": None}, {"sndr_db": math.nan}, {"sndr_db": "63"}])
def test_garbled_run(run):
    with pytest.raises(ValueError):
        report.worst([{"sndr_db": 60.0}, run])


def test_no_runs():
    with pytest.raises(ValueError):
        report.worst([])


def test_greatest_in_both_orders():
    assert report.greatest({"tt": 0.187, "ff_cold": 0.210}) == ("ff_cold", 0.210)
    assert report.greatest({"ff_cold": 0.210, "tt": 0.187}) == ("ff_cold", 0.210)


@pytest.mark.parametrize("values", [{}, {"tt": math.nan}, {"tt": None}, {"tt": 1.0, "ss_hot": "2"}])
def test_greatest_garbled(values):
    with pytest.raises(ValueError):
        report.greatest(values)
