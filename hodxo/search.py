import math

import numpy as np

from hodxo import MeasurementError


def _evaluate(f, x):
    value = float(f(x))
    if not math.isfinite(value):
        raise MeasurementError(f"f({x:g}) is not a finite number")
    return value


def find_root(f, x_low, x_high, rel_tol, max_evaluations):
    f_low = _evaluate(f, x_low)
    f_high = _evaluate(f, x_high)
    evaluations = 2
    if f_low == 0:
        return x_low
    if f_high == 0:
        return x_high
    if (f_low < 0) == (f_high < 0):
        raise MeasurementError(
            f"no sign change between {x_low:g} and {x_high:g} (no regulated point)")

    # Illinois rule: an end kept twice in a row has its value halved, so that
    # plain regula falsi does not creep towards the root from one side only.
    kept = None
    while True:
        x = x_high - f_high * (x_high - x_low) / (f_high - f_low)
        if x_high - x_low <= rel_tol * max(abs(x_low), abs(x_high)):
            return x
        if evaluations >= max_evaluations:
            raise MeasurementError(
                f"root not within {rel_tol:g} after {evaluations} evaluations, "
                f"bracket {x_low:g} to {x_high:g}")

        f_x = _evaluate(f, x)
        evaluations += 1
        if f_x == 0:
            return x
        if (f_x < 0) == (f_low < 0):
            x_low, f_low = x, f_x
            if kept == "high":
                f_high /= 2
            kept = "high"
        else:
            x_high, f_high = x, f_x
            if kept == "low":
                f_low /= 2
            kept = "low"


def interpolate_zero(xs, ys):
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    if xs.ndim != 1 or xs.shape != ys.shape or xs.size < 2:
        raise MeasurementError(f"need matching sample vectors, got {xs.shape} and {ys.shape}")
    if not (np.all(np.isfinite(xs)) and np.all(np.isfinite(ys))):
        raise MeasurementError("samples hold a value that is not finite")
    if np.any(np.diff(xs) <= 0):
        raise MeasurementError("sample positions must rise")

    exact = np.flatnonzero(ys == 0)
    if exact.size:
        return float(xs[exact[0]])
    change = np.flatnonzero(np.sign(ys[:-1]) != np.sign(ys[1:]))
    if change.size == 0:
        raise MeasurementError(
            f"no sign change from {xs[0]:g} to {xs[-1]:g} (no regulated point)")
    if change.size > 1:
        raise MeasurementError(f"{change.size} sign changes, samples are not monotonic")

    i = change[0]
    return float(xs[i] - ys[i] * (xs[i + 1] - xs[i]) / (ys[i + 1] - ys[i]))
