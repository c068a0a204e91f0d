import numpy as np

from hodxo import MeasurementError

MINIMUM_PERIODS = 3
WINDOW_PERIODS = 8  # growth windows, in periods of the fundamental
POINTS_PER_PERIOD = 64


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasurementError(
            f"trace needs matching time and value vectors, got {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("trace holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("trace time runs backwards")
    return t, v


def crossings(t, v, level, direction):
    t, v = _trace(t, v)
    high = v >= level
    if direction == "rising":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif direction == "falling":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise ValueError(f"direction must be 'rising' or 'falling', not {direction!r}")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _rising_edges(t, v, level):
    rising = crossings(t, v, level, "rising")
    if rising.size < MINIMUM_PERIODS + 1:
        raise MeasurementError(
            f"{rising.size} rising crossings of {level:g}, need {MINIMUM_PERIODS} whole periods")
    return rising


def period(t, v, level):
    rising = _rising_edges(t, v, level)
    return float((rising[-1] - rising[0]) / (rising.size - 1))


def duty_cycle(t, v, level):
    rising = _rising_edges(t, v, level)
    falling = crossings(t, v, level, "falling")

    # Edges alternate because both directions use the same threshold, so the
    # first falling edge after each rising edge ends that high time.
    first = np.searchsorted(falling, rising[0])
    count = rising.size - 1
    high_time = falling[first:first + count] - rising[:-1]
    return float(100 * np.sum(high_time) / (rising[-1] - rising[0]))


def _fundamental(t, v, begin, cycle):
    grid = begin + np.arange(WINDOW_PERIODS * POINTS_PER_PERIOD) * cycle / POINTS_PER_PERIOD
    samples = np.interp(grid, t, v)
    return 2 * np.abs(np.mean(samples * np.exp(-2j * np.pi * grid / cycle)))


def growth_on_fundamental(t, v, f_low, f_high, t_start, t_end):
    t, v = _trace(t, v)
    if not t[0] <= t_start < t_end <= t[-1]:
        raise MeasurementError(f"window {t_start:g} to {t_end:g} s lies outside the trace")

    # PERIOD IN THE LATE WINDOW
    late = (t >= t_end - WINDOW_PERIODS / f_low) & (t <= t_end)
    cycle = period(t[late], v[late], np.mean(v[late]))
    if not 1 / f_high <= cycle <= 1 / f_low:
        raise MeasurementError(
            f"period {cycle * 1e9:.2f} ns lies outside {1e9 / f_high:.2f} to {1e9 / f_low:.2f} ns")

    # AMPLITUDE OF THE FUNDAMENTAL
    span = WINDOW_PERIODS * cycle
    if t_start + span > t_end - span:
        raise MeasurementError(f"{t_end - t_start:g} s holds no two windows of {span:g} s")
    early_amplitude = _fundamental(t, v, t_start, cycle)
    late_amplitude = _fundamental(t, v, t_end - span, cycle)
    if early_amplitude == 0:
        raise MeasurementError("no fundamental in the early window")
    return float(20 * np.log10(late_amplitude / early_amplitude))
