import math

import pytest

from hodxo import MeasurementError
from hodxo.corners import worst

LOOP_GAIN = [("tt", 3.4), ("ss_hot", 2.6), ("ss_cold", 2.9), ("ff_cold", 3.8)]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_lower_bound_is_the_smallest(order):
    assert worst(dict(LOOP_GAIN[::order]), "min") == ("ss_hot", 2.6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_an_upper_bound_is_the_largest(order):
    assert worst(dict(LOOP_GAIN[::order]), "max") == ("ff_cold", 3.8)


def test_no_results_fail():
    with pytest.raises(MeasurementError, match="no corner results"):
        worst({}, "min")


def test_nan_fails():
    with pytest.raises(MeasurementError, match="ss_cold gives NaN"):
        worst({"tt": 3.4, "ss_cold": math.nan}, "max")


def test_unknown_sense_fails():
    with pytest.raises(ValueError):
        worst(dict(LOOP_GAIN), "typ")
