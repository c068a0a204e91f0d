from pathlib import Path

import numpy as np
import pytest

from hodxo import MeasurementError, resonator
from hodxo.ngspice import read_wrdata
from hodxo.pulling import pulling_ppm, pushing_ppm, zc_from_ac

CASES = Path(__file__).parent / "cases"
CM = resonator.cm(resonator.Q)


# PULLING
def test_pulling_worked_by_hand():
    # omega0 Cm = 1/(Q Rm) = 1/(2000 * 200 ohm) = 2.5e-6 per ohm, half of it 1.25e-6,
    # so Im(Zc) = -400 ohm gives -(1.25e-6)(-400) = +5.0e-4 = +500 ppm.
    assert pulling_ppm(-400, resonator.F0, CM) == pytest.approx(500.0, rel=1e-3)


def test_positive_reactance_pulls_down():
    assert pulling_ppm(100, resonator.F0, CM) == pytest.approx(-125.0, rel=1e-3)


def test_de_qed_pulling_is_forty_times_larger():
    cm_bench = resonator.cm(resonator.Q_BENCH)
    assert pulling_ppm(-400, resonator.F0, cm_bench) == pytest.approx(20000.0, rel=1e-3)


# PUSHING
def test_pushing_is_a_magnitude():
    assert pushing_ppm(-300, -316, resonator.F0, CM) == pytest.approx(20.0, rel=1e-3)
    assert pushing_ppm(-316, -300, resonator.F0, CM) == pytest.approx(20.0, rel=1e-3)


# ZC FROM AC
def test_zc_interpolates_between_points():
    freq = np.array([76.0e6, 76.5e6, 77.0e6])
    zc = np.array([-700 - 380j, -710 - 390j, -720 - 400j])
    current = np.array([1e-3, 2e-3j, -1e-3])
    assert zc_from_ac(freq, zc * current, current) == pytest.approx(-716 - 396j)


def test_zc_of_a_known_port():
    # 1 kohm parallel 1 pF. ngspice counts a source current from its plus to its
    # minus pin through the source, so the current into the port is -i(vx).
    data = read_wrdata(CASES / "ac.wrdata", ["frequency", "v(xp)", "i(vx)"])
    zc = zc_from_ac(data["frequency"], data["v(xp)"], -data["i(vx)"])
    expected = 1e3 / (1 + 1j * resonator.OMEGA0 * 1e3 * 1e-12)
    assert zc == pytest.approx(expected, rel=1e-6)
    assert zc.imag == pytest.approx(-391.4, abs=0.1)


def test_zc_outside_the_sweep_fails():
    freq = np.array([70e6, 75e6])
    with pytest.raises(MeasurementError, match="outside the sweep"):
        zc_from_ac(freq, np.ones(2), np.ones(2))


def test_zc_with_no_current_fails():
    freq = np.array([76e6, 78e6])
    with pytest.raises(MeasurementError, match="port current is zero"):
        zc_from_ac(freq, np.ones(2), np.array([1e-3, 0]))
