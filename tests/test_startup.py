import math

import numpy as np
import pytest

from hodxo import MeasurementError
from hodxo import amploop, regulation, startup
from hodxo.amplitude import AmplitudeLaw, law_from_runs
from hodxo.regulation import Evaluation

REGULATED_TAIL = 20e-6
REGULATED_CONTROL = 1.5
VTOI_GAIN = 20e-6  # A/V of master tail, falling
OTA_GM = 1e-6
CAPACITANCE = 20e-12
DETECTOR_GAIN = 0.35
MIRROR = 20.0
CORE_SLOPE = 1.6e3  # V of drain amplitude per A of sink current


def first_order_rate():
    # rad/s of the loop below, an integrator with every other pole far out
    return DETECTOR_GAIN * MIRROR * CORE_SLOPE * VTOI_GAIN * OTA_GM / CAPACITANCE


def linear_system(ota_limit=None):
    loop = amploop.Loop(detector_gain=DETECTOR_GAIN, detector_time_constant=1e-9,
                        ota_gm=OTA_GM, ota_output_resistance=1e15, ota_capacitance=CAPACITANCE,
                        vtoi_gain=-VTOI_GAIN, mirror_ratio=MIRROR, core_slope=CORE_SLOPE,
                        envelope_pole=1e9)
    offsets = np.linspace(-0.5, 0.5, 1001)
    currents = OTA_GM * offsets
    if ota_limit is not None:
        currents = np.clip(currents, -ota_limit, ota_limit)
    control = np.arange(0, 3.3001, 0.005)
    tail = REGULATED_TAIL - VTOI_GAIN * (control - REGULATED_CONTROL)
    return startup.LargeSignalLoop(loop=loop, input_offset=offsets, output_current=currents,
                                   vtoi_control=control, vtoi_current=tail, tail=REGULATED_TAIL,
                                   control=REGULATED_CONTROL)


def clamped_vtoi(clamp=25e-6, knee=1.0, gain=25e-6):
    control = np.arange(0, 3.0001, 0.005)
    return control, clamp - gain * np.maximum(control - knee, 0)


# DEAD TIME
def test_dead_time_worked_by_hand():
    # 20 pF over 1 V at 100 nA
    assert startup.dead_time(20e-12, 0.1, 1.1, 100e-9) == pytest.approx(200e-6, rel=1e-12)


@pytest.mark.parametrize("level, edge", [(1.2, 1.1), (1.1, 1.1)])
def test_no_dead_time_with_the_clamp_at_or_past_the_edge(level, edge):
    assert startup.dead_time(20e-12, level, edge, 0.0) == 0.0


def test_dead_time_without_ota_current_fails():
    with pytest.raises(MeasurementError, match="never leaves 0.040 V"):
        startup.dead_time(20e-12, 0.04, 1.1, -2e-9)


def test_steering_edge_where_the_tail_has_moved_one_percent():
    # 1% of 25 uA is 0.25 uA, which 25 uA/V takes 10 mV past the knee
    assert startup.steering_edge(*clamped_vtoi(), 25e-6) == pytest.approx(1.01, abs=1e-9)


def test_steering_edge_takes_the_first_crossing():
    control, current = clamped_vtoi()
    current[-20:] = 25e-6
    assert startup.steering_edge(control, current, 25e-6) == pytest.approx(1.01, abs=1e-9)


def test_steering_edge_of_a_curve_that_stays_at_the_clamp_fails():
    control, _ = clamped_vtoi()
    with pytest.raises(MeasurementError, match="never falls below 24.750 uA"):
        startup.steering_edge(control, np.full(control.size, 25e-6), 25e-6)


def test_steering_edge_of_a_curve_short_of_the_clamp_fails():
    with pytest.raises(MeasurementError, match="already 1% under"):
        startup.steering_edge(*clamped_vtoi(clamp=24.5e-6), 25e-6)


def test_ota_current_outside_its_sweep_fails():
    with pytest.raises(MeasurementError, match="outside the OTA sweep"):
        startup.ota_current_at(0.8, [-0.5, 0.5], [-0.5e-6, 0.5e-6])


def test_envelope_lag_runs_from_the_crossing_to_the_target():
    assert startup.envelope_lag(20e-6, 25e-6, 0.0, 19.2e3) == pytest.approx(20e-6)
    one_tau = 1 / (2 * math.pi * 19.2e3)
    assert startup.envelope_lag(20e-6, 25e-6, one_tau, 19.2e3) == \
        pytest.approx(25e-6 - 5e-6 / math.e)
    assert startup.envelope_lag(20e-6, 25e-6, 1e-3, 19.2e3) == pytest.approx(25e-6)


# APPROACH
def test_first_order_estimate_worked_by_hand():
    # r = 2.2 at 3 kHz: ln(120)/(2 pi 3 kHz) = 254.0 us
    assert startup.approach_estimate(2.2, 3e3) == pytest.approx(253.98e-6, rel=1e-4)


def test_estimate_within_the_band_is_zero_and_below_one_fails():
    assert startup.approach_estimate(1.005, 3e3) == 0.0
    with pytest.raises(MeasurementError, match="0.900 times the regulated"):
        startup.approach_estimate(0.9, 3e3)


def test_linear_loop_crosses_over_at_its_rate():
    system = linear_system()
    assert amploop.crossover(system.loop) == pytest.approx(first_order_rate() / (2 * math.pi),
                                                           rel=1e-3)


@pytest.mark.parametrize("ratio", [1.25, 1.5, 2.2])
def test_integrated_first_order_loop_agrees_with_the_estimate(ratio):
    system = linear_system()
    start_tail = ratio * REGULATED_TAIL
    control = REGULATED_CONTROL - (start_tail - REGULATED_TAIL) / VTOI_GAIN
    time, _, _, tail = startup.approach(system, control, start_tail)
    settled = startup.settling_time(time, tail, REGULATED_TAIL)
    estimate = startup.approach_estimate(ratio, amploop.crossover(system.loop))
    assert estimate == pytest.approx(math.log((ratio - 1) / 0.01) / first_order_rate(), rel=1e-3)
    assert settled == pytest.approx(estimate, rel=0.01)
    assert tail[-1] == pytest.approx(REGULATED_TAIL, rel=1e-4)


def test_limited_ota_current_lengthens_the_approach():
    control = REGULATED_CONTROL - 0.5
    free = startup.approach(linear_system(), control, 30e-6)
    limited = startup.approach(linear_system(ota_limit=20e-9), control, 30e-6)
    assert startup.settling_time(limited[0], limited[3], REGULATED_TAIL) > \
        1.5 * startup.settling_time(free[0], free[3], REGULATED_TAIL)


def test_approach_that_leaves_the_vtoi_sweep_fails():
    with pytest.raises(MeasurementError, match="leaves the V-to-I sweep"):
        linear_system().master(3.4)


# SETTLING
def ringing(sign):
    time = np.linspace(0, 1e-3, 1001)
    tail = REGULATED_TAIL * (1 + sign * 0.5 * np.exp(-time / 100e-6) * np.cos(time / 50e-6))
    return time, tail


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_takes_the_last_exit_from_the_band_above_and_below(sign):
    time, tail = ringing(sign)
    settled = startup.settling_time(time, tail, REGULATED_TAIL)
    late = time > settled + 1e-6
    assert np.all(np.abs(tail[late] / REGULATED_TAIL - 1) <= 0.01)
    assert abs(np.interp(settled, time, tail) / REGULATED_TAIL - 1) == pytest.approx(0.01, rel=0.05)
    assert np.any(np.abs(tail[time < settled - 50e-6] / REGULATED_TAIL - 1) < 0.01)


def test_settling_of_a_tail_already_in_the_band_is_immediate():
    time = np.linspace(0, 1e-3, 11)
    assert startup.settling_time(time, np.full(11, 1.005 * REGULATED_TAIL), REGULATED_TAIL) == 0


def test_settling_of_a_tail_that_never_arrives_fails():
    time = np.linspace(0, 1e-3, 11)
    with pytest.raises(MeasurementError, match="still 5.00% from"):
        startup.settling_time(time, np.full(11, 1.05 * REGULATED_TAIL), REGULATED_TAIL)


# LAW THROUGH THE SEARCH, IN EITHER ORDER
def run(tail, drain):
    return Evaluation(tail=tail, error=0.0, change=0.0, motional=drain / 3e3, clamp=25e-6,
                      detected=2.0, drain=drain, drain_dc=2.8)


@pytest.mark.parametrize("order", [1, -1])
def test_law_picks_the_nearest_and_the_highest_runs_in_either_order(order):
    runs = [run(7.5e-6, 0.2), run(24.97e-6, 1.14), run(21.32e-6, 0.96), run(21.20e-6, 0.955)]
    law = law_from_runs(runs[::order], 21.23e-6, "drain")
    assert law.slope == pytest.approx((1.14 - 0.955) / (24.97e-6 - 21.20e-6))


# ENVELOPE
def test_envelope_through_the_three_phases():
    system = linear_system()
    level, edge = 0.04, 1.0
    start_tail = system.master(level)
    approach_run = startup.approach(system, edge, start_tail)
    law = AmplitudeLaw(slope=16.6, threshold=2e-6)
    settled = startup.settling_time(approach_run[0], approach_run[3], REGULATED_TAIL)
    time, motional, control, tail = startup.envelope(1e-9, 4.6, 25e-6, 100e-6, level, edge,
                                                     system, approach_run, law, settled)
    assert np.all(np.diff(time) > 0)
    assert motional[0] == pytest.approx(1e-9)
    assert control[0] == level and tail[0] == pytest.approx(start_tail)
    assert np.max(control[time < 125e-6]) < edge
    assert time[-1] == pytest.approx(125e-6 + 2 * settled, abs=approach_run[0][1])
    assert abs(tail[-1] / REGULATED_TAIL - 1) < 1e-3
    assert abs(motional[-1] / law.at(REGULATED_TAIL) - 1) < 1e-3


# ZERO-SWING RUN
class LogSimulator:
    includes = ["cells.spice"]

    def __init__(self, text):
        self.text = text

    def run(self, name, deck):
        return self.text


def test_clamp_deck_prints_the_ota_output():
    lines = regulation.clamp_deck(["cells.spice"], 3.0).splitlines()
    assert "save vclamp#branch vtail#branch xamp.vctl" in lines
    assert "let control_v = v(xamp.vctl)" in lines


def test_zero_swing_reads_clamp_and_ota_output():
    text = "clamp_ua = 24.9687\nstartup_ua = 24.9687\ncontrol_v = 0.0390066\n"
    clamp, level = regulation.zero_swing(LogSimulator(text), 3.0)
    assert clamp == pytest.approx(24.9687e-6)
    assert level == pytest.approx(0.0390066)


@pytest.mark.parametrize("text, message", [
    ("clamp_ua = 24.9687\nstartup_ua = 24.9687\n", "no figure control_v"),
    ("clamp_ua = 24.9687\nstartup_ua = 24.9687\ncontrol_v = 0.03x\n", "'0.03x' is not a number"),
    ("clamp_ua = 24.9687\nstartup_ua = 24.9687\ncontrol_v = nan\n", "not a finite number"),
    ("clamp_ua = 24.9687\nstartup_ua = 24.9687\ncontrol_v =\n", "holds nothing"),
])
def test_missing_or_garbled_zero_swing_figures_fail(text, message):
    with pytest.raises(MeasurementError, match=message):
        regulation.zero_swing(LogSimulator(text), 3.0)
