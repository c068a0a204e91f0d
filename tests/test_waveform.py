import numpy as np
import pytest

from hodxo import MeasurementError
from hodxo.waveform import WINDOW_PERIODS, crossings, duty_cycle, growth_on_fundamental, period

F0 = 76.8e6
F_LOW, F_HIGH = 1 / 14.5e-9, 1 / 11.8e-9


def uneven_time(stop, points):
    # ngspice steps unevenly, so the traces here do too.
    rng = np.random.default_rng(7)
    return np.unique(np.concatenate([[0, stop], rng.uniform(0, stop, points)]))


def pulse_train(t, frequency, duty):
    edge = 0.02
    phase = (t * frequency) % 1
    return np.interp(phase, [0, edge, duty, duty + edge, 1], [0, 1, 1, 0, 0])


# EDGES AND PERIOD
def test_crossings_interpolate_between_samples():
    t = uneven_time(100e-9, 2000)
    v = np.sin(2 * np.pi * F0 * t)
    rising = crossings(t, v, 0.5, "rising")
    falling = crossings(t, v, 0.5, "falling")
    assert rising[:3] == pytest.approx((np.arange(3) + 1 / 12) / F0, abs=5e-12)
    assert falling[:3] == pytest.approx((np.arange(3) + 5 / 12) / F0, abs=5e-12)


def test_period_of_the_reference():
    t = uneven_time(200e-9, 4000)
    assert period(t, np.sin(2 * np.pi * F0 * t), 0) == pytest.approx(1 / F0, rel=1e-4)


# DUTY CYCLE
def test_duty_reads_its_high_time():
    t = uneven_time(200e-9, 20000)
    v = pulse_train(t, 40e6, 0.30)
    assert duty_cycle(t, v, 0.5) == pytest.approx(30, abs=0.05)
    assert duty_cycle(t, 1 - v, 0.5) == pytest.approx(70, abs=0.05)


def test_duty_needs_three_whole_periods():
    t = uneven_time(70e-9, 7000)
    with pytest.raises(MeasurementError, match="need 3 whole periods"):
        duty_cycle(t, pulse_train(t, 40e6, 0.5), 0.5)


# GROWTH ON THE FUNDAMENTAL
def growing_sine(t, frequency, growth_db):
    return 1e-3 * 10 ** (growth_db / 20 * t / t[-1]) * np.sin(2 * np.pi * frequency * t)


def test_growth_of_the_reference():
    # 60 dB over 2 us, and the window centres lie one window less than 2 us apart.
    t = uneven_time(2e-6, 40000)
    span = WINDOW_PERIODS / F0
    growth = growth_on_fundamental(t, growing_sine(t, F0, 60), F_LOW, F_HIGH, 0, 2e-6)
    assert growth == pytest.approx(60 * (2e-6 - span) / 2e-6, abs=0.5)


def test_decay_reads_negative():
    t = uneven_time(2e-6, 40000)
    growth = growth_on_fundamental(t, growing_sine(t, F0, -20), F_LOW, F_HIGH, 0, 2e-6)
    assert growth == pytest.approx(-20 * (2e-6 - WINDOW_PERIODS / F0) / 2e-6, abs=0.5)


def test_flat_reference_does_not_grow():
    t = uneven_time(2e-6, 40000)
    v = 0.3 * np.sin(2 * np.pi * F0 * t) + 1.2
    assert growth_on_fundamental(t, v, F_LOW, F_HIGH, 0, 2e-6) == pytest.approx(0, abs=0.05)


def test_parasitic_mode_gives_no_figure():
    t = uneven_time(2e-6, 80000)
    with pytest.raises(MeasurementError, match="period 4.69 ns lies outside 11.80 to 14.50 ns"):
        growth_on_fundamental(t, growing_sine(t, 213e6, 60), F_LOW, F_HIGH, 0, 2e-6)


def test_flat_trace_gives_no_figure():
    t = uneven_time(2e-6, 4000)
    with pytest.raises(MeasurementError, match="0 rising crossings"):
        growth_on_fundamental(t, np.full_like(t, 1.65), F_LOW, F_HIGH, 0, 2e-6)
