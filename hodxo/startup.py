import math

import numpy as np

from hodxo import MeasurementError
from hodxo import resonator
from hodxo.phasenoise import BOLTZMANN


# RESONATOR GROWTH AT FULL Q
# A loop gain A leaves a net resistance of -(A - 1) Rm in series with the motional branch,
# so the envelope grows as exp(t/tau) with tau = (Q/omega0)(2/(A - 1)).
def growth_time_constant(loop_gain, q=resonator.Q, omega0=resonator.OMEGA0):
    if not loop_gain > 1:
        raise MeasurementError(f"loop gain {loop_gain:.3f} does not start the oscillator")
    return (q / omega0) * (2 / (loop_gain - 1))


def thermal_motional(core_emf, temperature, rm=resonator.RM, lm=resonator.lm()):
    # Rm and the core drive the motional branch with 4kTRm + EMF. Its current, summed over
    # the branch's noise bandwidth, is (4kTRm + EMF)/(4 Rm Lm); the peak is sqrt(2) times
    # that rms value.
    if not core_emf >= 0 or not temperature > 0:
        raise MeasurementError(f"core EMF {core_emf} V^2/Hz at {temperature} K")
    density = 4 * BOLTZMANN * temperature * rm + core_emf
    return math.sqrt(2 * density / (4 * rm * lm))


def growth_time(loop_gain, thermal, set_point):
    if not 0 < thermal < set_point:
        raise MeasurementError(
            f"thermal level {thermal:.3g} A is not below the set-point {set_point:.3g} A")
    return growth_time_constant(loop_gain) * math.log(set_point / thermal)


# OTA SLEWING
# At power-up the compensation capacitor is discharged. Once the swing passes the set-point,
# the OTA charges it with the current that the start-up error gives, and the tail leaves
# the clamp only as the output nears its regulated level.
def ota_current_at(error, input_offset, output_current):
    input_offset = np.asarray(input_offset, dtype=float)
    output_current = np.asarray(output_current, dtype=float)
    if not input_offset[0] <= error <= input_offset[-1]:
        raise MeasurementError(
            f"start-up error {error * 1e3:.1f} mV lies outside the OTA sweep "
            f"{input_offset[0] * 1e3:.0f} to {input_offset[-1] * 1e3:.0f} mV")
    return float(np.interp(error, input_offset, output_current))


def slewing_time(capacitance, control, current):
    if not current > 0:
        raise MeasurementError(f"the OTA gives {current * 1e9:.2f} nA at the start-up error")
    return capacitance * control / current


def envelope(thermal, set_point, limit, loop_gain, capacitance, control, current, points=400):
    # Motional amplitude and OTA output against time; the amplitude stops at the start-up
    # tail's own amplitude while the OTA ramps.
    tau = growth_time_constant(loop_gain)
    grown = growth_time(loop_gain, thermal, set_point)
    ramp = slewing_time(capacitance, control, current)
    time = np.linspace(0, grown + ramp, points)
    amplitude = np.minimum(thermal * np.exp(time / tau), limit)
    output = np.clip((time - grown) * current / capacitance, 0, control)
    return time, amplitude, output
