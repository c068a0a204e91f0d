import math

import numpy as np
import pytest

from hodxo import MeasurementError
from hodxo import amploop, resonator, startup
from hodxo.amplitude import AmplitudeLaw, law_from_runs, through
from hodxo.corners import worst
from hodxo.regulation import Evaluation


# ENVELOPE POLE AND GROWTH
def test_envelope_pole_at_full_q():
    assert amploop.envelope_pole(76.8e6, 2000) == pytest.approx(19.2e3, rel=1e-12)


def test_growth_time_constant_for_a_loop_gain_of_three():
    # (Q/omega0)(2/(A - 1)) with A = 3 is Q/omega0 = 2000/(2 pi 76.8 MHz) = 4.1447 us
    assert startup.growth_time_constant(3.0) == pytest.approx(4.14465e-6, rel=1e-5)


def test_growth_needs_a_loop_gain_above_one():
    with pytest.raises(MeasurementError, match="does not start"):
        startup.growth_time_constant(1.0)


def test_growth_time_counts_e_foldings():
    tau = startup.growth_time_constant(3.0)
    assert startup.growth_time(3.0, 1e-9, 1e-9 * math.e ** 10) == pytest.approx(10 * tau)


def test_thermal_level_of_the_bare_resonator():
    # with no core EMF, 1/2 Lm <i^2> = 1/2 kT
    temperature = 300.0
    peak = startup.thermal_motional(0.0, temperature)
    kt = 1.380649e-23 * temperature
    assert (peak / math.sqrt(2)) ** 2 * resonator.lm() == pytest.approx(kt, rel=1e-9)


# AMPLITUDE LAW
def run(tail, motional):
    return Evaluation(tail=tail, error=0.0, change=0.0, motional=motional, clamp=34e-6,
                      detected=2.0, drain=motional * 3e3, drain_dc=2.8)


def test_law_through_the_regulated_and_start_up_runs():
    runs = [run(10e-6, 111e-6), run(33.8e-6, 569.5e-6), run(20.97e-6, 336.3e-6),
            run(20.70e-6, 331.4e-6)]
    law = law_from_runs(runs, 20.71e-6, "motional")
    assert law.slope == pytest.approx((569.5 - 331.4) / (33.8 - 20.70))
    assert law.at(20.70e-6) == pytest.approx(331.4e-6)
    assert law.at(33.8e-6) == pytest.approx(569.5e-6)


def test_law_needs_spread_and_a_rising_amplitude():
    with pytest.raises(MeasurementError, match="too close"):
        through(20e-6, 300e-6, 21e-6, 320e-6)
    with pytest.raises(MeasurementError, match="falls"):
        through(20e-6, 300e-6, 30e-6, 290e-6)


def test_law_is_a_straight_line():
    law = AmplitudeLaw(slope=18.0, threshold=2e-6)
    assert law.at(12e-6) == pytest.approx(180e-6)


# AMPLITUDE LOOP
def second_order(zeta, rate=2 * math.pi * 19.2e3):
    # L = K/(s (1 + s/p)) with an ideal integrator, a detector far out and K = p/(4 zeta^2)
    # from omega_n^2 = K p and 2 zeta omega_n = p
    k = rate / (4 * zeta ** 2)
    return amploop.Loop(detector_gain=1.0, detector_time_constant=1e-12, ota_gm=1e-6,
                        ota_output_resistance=1e18, ota_capacitance=1e-6 / k,
                        vtoi_gain=-1.0, mirror_ratio=1.0, core_slope=1.0,
                        envelope_pole=rate / (2 * math.pi))


@pytest.mark.parametrize("zeta", [0.4, 0.5, 0.7])
def test_second_order_loop_of_known_margin_and_overshoot(zeta):
    loop = second_order(zeta)
    margin = math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4)
                                                         - 2 * zeta ** 2)))
    assert amploop.phase_margin(loop) == pytest.approx(margin, abs=1e-3)
    time, swing, _ = amploop.step_response(loop, 1.0)
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert amploop.overshoot_pct(time, swing) == pytest.approx(expected, abs=0.05)
    assert swing[-1] == pytest.approx(1.1, rel=1e-4)


def test_first_order_loop_has_no_overshoot():
    loop = second_order(5.0)
    time, swing, _ = amploop.step_response(loop, 1.0)
    assert amploop.overshoot_pct(time, swing) < 0.01
    assert amploop.phase_margin(loop) > 85


def test_limited_ota_current_slows_the_step():
    loop = second_order(0.7)
    fast = amploop.step_response(loop, 1.0)
    offsets = np.linspace(-0.5, 0.5, 101)
    slow = amploop.step_response(loop, 1.0, offsets, np.clip(1e-6 * offsets, -2e-9, 2e-9))
    assert np.argmax(slow[1] > 1.09) > np.argmax(fast[1] > 1.09)


def test_loop_with_the_wrong_steering_sign_fails():
    loop = second_order(0.7)
    loop.vtoi_gain = 1.0
    with pytest.raises(MeasurementError, match="must lower the tail"):
        amploop.step_response(loop, 1.0)


def test_loop_below_unity_gain_has_no_crossover():
    loop = second_order(0.7)
    loop.ota_output_resistance = 1e-3
    with pytest.raises(MeasurementError, match="never crosses"):
        amploop.phase_margin(loop)


# CORNERS
MARGINS = [("tt", 82.1), ("ss_hot", 79.4), ("ss_cold", 84.0), ("ff_cold", 80.2)]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_of_unequal_corners(order):
    assert worst(dict(MARGINS[::order]), "min") == ("ss_hot", 79.4)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_start_up_of_unequal_corners(order):
    times = [("tt", 180.0), ("ss_hot", 150.0), ("ss_cold", 330.0), ("ff_cold", 210.0)]
    assert worst(dict(times[::order]), "max") == ("ss_cold", 330.0)
