import math

import numpy as np
import pytest

from hodxo import MeasurementError
from hodxo.search import find_root, interpolate_zero


# ROOT SEARCH
def test_linear_root():
    assert find_root(lambda x: 3 - 2 * x, 0, 5, 1e-6, 10) == pytest.approx(1.5, rel=1e-6)


def test_quadratic_root():
    evaluations = []

    def f(x):
        evaluations.append(x)
        return x * x - 2

    assert find_root(f, 0.5, 3, 3e-3, 12) == pytest.approx(math.sqrt(2), rel=3e-3)
    assert len(evaluations) <= 12


def test_root_without_sign_change_fails():
    with pytest.raises(MeasurementError, match="no regulated point"):
        find_root(lambda x: x * x + 1, -1, 2, 1e-3, 20)


def test_root_out_of_evaluations_fails():
    with pytest.raises(MeasurementError, match="after 3 evaluations"):
        find_root(lambda x: x ** 3 - 2, 0.1, 10, 1e-9, 3)


# SAMPLED ZERO
def test_zero_between_samples():
    xs = np.array([100e-6, 200e-6, 300e-6, 400e-6])
    ys = np.array([-0.30, -0.10, 0.30, 0.50])
    assert interpolate_zero(xs, ys) == pytest.approx(225e-6)
    assert interpolate_zero(xs, -ys) == pytest.approx(225e-6)


def test_zero_without_sign_change_fails():
    with pytest.raises(MeasurementError, match="no regulated point"):
        interpolate_zero([1, 2, 3], [0.4, 0.2, 0.1])
