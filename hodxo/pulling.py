import math

import numpy as np

from hodxo import MeasurementError
from hodxo import resonator


def pulling_ppm(im_zc_ohm, f0_hz, cm_farad):
    if not math.isfinite(im_zc_ohm):
        raise MeasurementError(f"Im(Zc) of {im_zc_ohm} ohm is not a finite number")
    omega0 = 2 * math.pi * f0_hz
    return -(omega0 * cm_farad / 2) * im_zc_ohm * 1e6


def pushing_ppm(im_zc_low, im_zc_high, f0_hz, cm_farad):
    return abs(pulling_ppm(im_zc_high, f0_hz, cm_farad) - pulling_ppm(im_zc_low, f0_hz, cm_farad))


def zc_from_ac(freq, vx_complex, i_complex, f0_hz=resonator.F0):
    freq = np.asarray(freq, dtype=float)
    vx_complex = np.asarray(vx_complex, dtype=complex)
    i_complex = np.asarray(i_complex, dtype=complex)
    if freq.ndim != 1 or freq.size < 2 or not freq.shape == vx_complex.shape == i_complex.shape:
        raise MeasurementError("AC sweep needs matching frequency, voltage and current vectors")
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("AC frequencies must rise")
    if not freq[0] <= f0_hz <= freq[-1]:
        raise MeasurementError(
            f"{f0_hz:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    if np.any(i_complex == 0):
        raise MeasurementError("port current is zero")

    # i_complex flows into the port, so pass minus i(vx) of the ngspice source that drives it.
    zc = vx_complex / i_complex
    if not np.all(np.isfinite(zc)):
        raise MeasurementError("Zc holds a value that is not finite")
    return complex(np.interp(f0_hz, freq, zc.real), np.interp(f0_hz, freq, zc.imag))
