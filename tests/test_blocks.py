import math
from pathlib import Path

import numpy as np
import pytest

from hodxo import MeasurementError
from hodxo import blocks
from hodxo import resonator

CASES = Path(__file__).parent / "cases"
CYCLE = 1 / resonator.F0


def uneven_time(stop, points):
    rng = np.random.default_rng(11)
    return np.unique(np.concatenate([[0, stop], rng.uniform(0, stop, points)]))


# READERS
def test_detector_trace_reads():
    trace = blocks.read_detector(CASES / "detector.wrdata")
    assert len(trace["time"]) == 15
    assert trace["v(ibset)"][0] == pytest.approx(2.02525851)
    assert trace["v(dp)"][1] == pytest.approx(2.96543452)


def test_detector_trace_running_backwards_fails():
    with pytest.raises(MeasurementError, match="time runs backwards"):
        blocks.read_detector(CASES / "detector_backwards.wrdata")


def test_mirror_sweep_reads():
    master, current = blocks.read_sweep(CASES / "mirror.wrdata", "i-sweep", "i(vcore)")
    assert master.size == 21
    assert current[0] == pytest.approx(-1.15048085e-03)
    assert blocks.ratio_from_sweep(master, -current) == pytest.approx(19.58, abs=0.01)


def test_truncated_mirror_sweep_fails():
    with pytest.raises(MeasurementError, match="1 columns, header has 2"):
        blocks.read_sweep(CASES / "mirror_truncated.wrdata", "i-sweep", "i(vcore)")


def test_ota_admittance_reads():
    frequency, current = blocks.read_ac(CASES / "ota_y.wrdata", "i(vout)")
    resistance, capacitance = blocks.output_admittance(frequency, -current)
    assert resistance == pytest.approx(298.3e6, rel=1e-3)
    assert capacitance == pytest.approx(20.03e-12, rel=1e-3)


def test_ota_admittance_without_imaginary_part_fails():
    with pytest.raises(MeasurementError, match="no imaginary column"):
        blocks.read_ac(CASES / "ota_y_real.wrdata", "i(vout)")


def test_sweep_that_does_not_rise_fails(tmp_path):
    path = tmp_path / "sweep.wrdata"
    path.write_text(" v-sweep i(vout)\n 0.1 1e-7\n 0.1 2e-7\n")
    with pytest.raises(MeasurementError, match="v-sweep does not rise"):
        blocks.read_sweep(path, "v-sweep", "i(vout)")


# DETECTOR ARITHMETIC
def detector_trace(level, gain, amplitude, step_fraction, tau, step_time, stop):
    t = uneven_time(stop, 40000)
    after = t >= step_time
    envelope = amplitude * (1 + step_fraction * after * (1 - np.exp(-(t - step_time) / tau)))
    drive = amplitude * (1 + step_fraction * after)
    error = level + gain * (envelope - amplitude)

    # vpk carries a ripple at twice f0, which the period means must remove
    ripple = 0.01 * np.cos(4 * np.pi * t / CYCLE)
    sine = np.sin(2 * np.pi * t / CYCLE)
    return {"time": t, "v(vpk)": 2.0 + error + ripple, "v(ibset)": np.full_like(t, 2.0),
            "v(dp)": 2.9 + drive / 2 * sine, "v(dn)": 2.9 - drive / 2 * sine}


def test_detector_figures_of_a_first_order_step():
    step_time, stop = 80 * CYCLE, 160 * CYCLE
    trace = detector_trace(-1.5e-3, 0.36, 0.6, 0.1, 40e-9, step_time, stop)
    found = blocks.detector_figures(trace, CYCLE, step_time, 0.06)
    assert found.gain == pytest.approx(0.36, rel=2e-3)
    assert found.time_constant == pytest.approx(40e-9, rel=0.02)
    assert found.level == pytest.approx(-1.5e-3, abs=1e-5)


def test_detector_figures_of_a_step_inside_one_period():
    step_time, stop = 80 * CYCLE, 160 * CYCLE
    trace = detector_trace(0.0, 0.5, 0.6, 0.1, 2e-9, step_time, stop)
    found = blocks.detector_figures(trace, CYCLE, step_time, 0.06)
    assert 0 < found.time_constant < CYCLE


def test_detector_without_amplitude_step_fails():
    step_time, stop = 80 * CYCLE, 160 * CYCLE
    trace = detector_trace(0.0, 0.5, 0.6, 0.0, 40e-9, step_time, stop)
    with pytest.raises(MeasurementError, match="drain amplitude moves"):
        blocks.detector_figures(trace, CYCLE, step_time, 0.06)


def test_detector_run_too_short_fails():
    step_time = 80 * CYCLE
    trace = detector_trace(0.0, 0.5, 0.6, 0.1, 40e-9, step_time, 100 * CYCLE)
    with pytest.raises(MeasurementError, match="after the step"):
        blocks.detector_figures(trace, CYCLE, step_time, 0.06)


def test_settling_time_interpolates_between_periods():
    centres = np.arange(10) + 0.5
    means = 1 - np.exp(-centres / 3.0)
    assert blocks.settling_time(centres, means, 0.0, 0.0, 1.0) == pytest.approx(3.0, rel=0.02)


def test_settling_time_of_a_falling_step():
    centres = (np.arange(40) + 0.5) / 4
    means = 2 - 0.5 * (1 - np.exp(-centres / 2.0))
    assert blocks.settling_time(centres, means, 0.0, 2.0, 1.5) == pytest.approx(2.0, rel=0.01)


def test_settling_time_that_never_gets_there_fails():
    centres = np.arange(5) + 0.5
    with pytest.raises(MeasurementError, match="reaches 40.0%"):
        blocks.settling_time(centres, np.full(5, 0.4), 0.0, 0.0, 1.0)


# OTA ARITHMETIC
def ac_grid():
    return 0.1 * 10 ** (np.arange(71) / 10)


def test_transconductance_at_low_frequency():
    frequency = ac_grid()
    gm = 1.2e-6 / (1 + 1j * frequency / 5e6)
    assert blocks.transconductance(frequency, gm) == pytest.approx(1.2e-6, rel=1e-6)


def test_transconductance_of_the_wrong_sign_fails():
    frequency = ac_grid()
    with pytest.raises(MeasurementError, match="does not charge"):
        blocks.transconductance(frequency, np.full(frequency.size, -1e-6 + 0j))


def test_output_resistance_and_capacitance():
    frequency = ac_grid()
    admittance = 1 / 250e6 + 2j * math.pi * frequency * 21e-12
    resistance, capacitance = blocks.output_admittance(frequency, admittance)
    assert resistance == pytest.approx(250e6, rel=1e-6)
    assert capacitance == pytest.approx(21e-12, rel=1e-6)


def test_output_admittance_off_the_grid_fails():
    frequency = np.array([0.5, 2.0, 5e3, 2e4])
    with pytest.raises(MeasurementError, match="no AC point near 1 Hz"):
        blocks.output_admittance(frequency, np.full(4, 1e-8 + 1e-8j))


def test_negative_output_conductance_fails():
    frequency = ac_grid()
    admittance = -1 / 250e6 + 2j * math.pi * frequency * 21e-12
    with pytest.raises(MeasurementError, match="not positive"):
        blocks.output_admittance(frequency, admittance)


# TAIL MIRROR AND SUPPLIES
def test_ratio_from_a_linear_sweep():
    master = np.linspace(18e-6, 22e-6, 21)
    assert blocks.ratio_from_sweep(master, 0.25e-3 + 40 * master) == pytest.approx(20.0)


def test_ratio_of_a_falling_supply_current_fails():
    master = np.linspace(18e-6, 22e-6, 21)
    with pytest.raises(MeasurementError, match="more per A"):
        blocks.ratio_from_sweep(master, 1e-3 - 40 * master)


def test_block_currents_average_whole_periods():
    t = 1e-6 + uneven_time(1e-6, 30000)
    sine = np.sin(2 * np.pi * t / CYCLE)
    trace = {"time": t, "v(dp)": 2.9 + 0.3 * sine, "v(dn)": 2.9 - 0.3 * sine,
             "i(vbias)": np.full_like(t, -120e-6),
             "i(vampctl)": -10e-6 + 5e-6 * sine,
             "i(vcore)": -1e-3 + 0.4e-3 * np.cos(4 * np.pi * t / CYCLE)}
    currents = blocks.block_currents(trace, 1e-6)
    assert currents["bias"] == pytest.approx(120e-6)
    assert currents["ampctl"] == pytest.approx(10e-6, rel=1e-3)
    assert currents["core"] == pytest.approx(1e-3, rel=1e-3)


def test_block_currents_without_oscillation_fail():
    t = np.linspace(1e-6, 2e-6, 1000)
    flat = np.full_like(t, 2.9)
    trace = {"time": t, "v(dp)": flat, "v(dn)": flat, "i(vbias)": flat, "i(vampctl)": flat,
             "i(vcore)": flat}
    with pytest.raises(MeasurementError, match="no oscillation"):
        blocks.block_currents(trace, 1e-6)
