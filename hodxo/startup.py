import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp

from hodxo import MeasurementError
from hodxo import amploop, resonator
from hodxo.phasenoise import BOLTZMANN

EDGE_FRACTION = 0.01  # of the clamp current, moved by the steering pair at the edge
SETTLED_FRACTION = 0.01  # of the regulated tail
APPROACH_CROSSOVERS = 30  # length of the approach run, in periods of the loop's crossover
APPROACH_POINTS = 6000
PHASE_POINTS = 200  # envelope points of the growth, and of the dead time
ENVELOPE_APPROACH = 2.0  # of the approach time, kept in the envelope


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


# DEAD TIME
# The steering pair sends the whole clamp current into the tail until the control node
# reaches the edge of its steering range. The OTA charges the capacitance at its output
# there with the current that the detected error gives.
def steering_edge(vtoi_control, vtoi_current, clamp, fraction=EDGE_FRACTION):
    control = np.asarray(vtoi_control, dtype=float)
    current = np.asarray(vtoi_current, dtype=float)
    limit = (1 - fraction) * clamp
    below = np.flatnonzero(current < limit)
    if below.size == 0:
        raise MeasurementError(
            f"the V-to-I never falls below {limit * 1e6:.3f} uA, {100 * fraction:g}% under "
            f"the clamp current")
    index = below[0]
    if index == 0:
        raise MeasurementError(
            f"the V-to-I gives {current[0] * 1e6:.3f} uA at {control[0]:.3f} V, already "
            f"{100 * fraction:g}% under the clamp current of {clamp * 1e6:.3f} uA")
    share = (current[index - 1] - limit) / (current[index - 1] - current[index])
    return float(control[index - 1] + share * (control[index] - control[index - 1]))


def ota_current_at(error, input_offset, output_current):
    input_offset = np.asarray(input_offset, dtype=float)
    output_current = np.asarray(output_current, dtype=float)
    if not input_offset[0] <= error <= input_offset[-1]:
        raise MeasurementError(
            f"error of {error * 1e3:.1f} mV lies outside the OTA sweep "
            f"{input_offset[0] * 1e3:.0f} to {input_offset[-1] * 1e3:.0f} mV")
    return float(np.interp(error, input_offset, output_current))


def dead_time(capacitance, level, edge, current):
    if edge <= level:
        return 0.0
    if not current > 0:
        raise MeasurementError(
            f"the OTA gives {current * 1e9:.2f} nA, so its output never leaves {level:.3f} V")
    return capacitance * (edge - level) / current


def envelope_lag(crossing, target, duration, pole):
    # The envelope follows a change of tail through the envelope pole, so after the
    # set-point crossing it keeps heading for the amplitude of the start-up tail.
    return target + (crossing - target) * math.exp(-2 * math.pi * pole * duration)


# APPROACH
# From the edge the loop takes the tail over. The envelope follows the tail through the
# amplitude law, A - Areg = S (Itail - Ireg), with the envelope pole, and the detector
# follows the envelope with its own time constant. The OTA charges its output with its
# large-signal current at the detected error, and the measured V-to-I turns the output
# into the tail. The envelope state is the tail that the envelope has caught up with.
@dataclass
class LargeSignalLoop:
    loop: amploop.Loop  # detector, OTA output, mirror, core slope and envelope pole
    input_offset: np.ndarray  # V, OTA curve
    output_current: np.ndarray  # A
    vtoi_control: np.ndarray  # V, forced OTA output
    vtoi_current: np.ndarray  # A of master tail
    tail: float  # A, regulated
    control: float  # V, regulated OTA output

    def master(self, control):
        low, high = self.vtoi_control[0], self.vtoi_control[-1]
        if not low <= control <= high:
            raise MeasurementError(
                f"OTA output of {control:.3f} V leaves the V-to-I sweep {low:.3f} to {high:.3f} V")
        return float(np.interp(control, self.vtoi_control, self.vtoi_current))

    def ota(self, error, control):
        # The curve counts from its current at zero error, so that the regulated point rests.
        rest = np.interp(0.0, self.input_offset, self.output_current)
        return (np.interp(error, self.input_offset, self.output_current) - rest
                - (control - self.control) / self.loop.ota_output_resistance)

    def detected(self, envelope_tail):
        # error at the OTA input, detector settled
        loop = self.loop
        drain = loop.mirror_ratio * loop.core_slope * (envelope_tail - self.tail)
        return loop.detector_gain * drain


def approach(system, control, envelope_tail):
    loop = system.loop
    envelope_rate = 2 * math.pi * loop.envelope_pole

    # The solver tries points off the path, where both curves hold their end values.
    # The path itself must stay inside both sweeps, which is checked after the run.
    def derivative(_, state):
        followed, detected, output = state
        tail = np.interp(output, system.vtoi_control, system.vtoi_current)
        return [envelope_rate * (tail - followed),
                (system.detected(followed) - detected) / loop.detector_time_constant,
                system.ota(detected, output) / loop.ota_capacitance]

    stop = APPROACH_CROSSOVERS / amploop.crossover(loop)
    time = np.linspace(0, stop, APPROACH_POINTS)
    start = [envelope_tail, system.detected(envelope_tail), control]
    solution = solve_ivp(derivative, (0, stop), start, method="Radau", t_eval=time, rtol=1e-8,
                         atol=[1e-9 * system.tail, 1e-9, 1e-9])
    if not solution.success:
        raise MeasurementError(f"the approach run failed: {solution.message}")
    followed, detected, output = solution.y
    for error in (np.min(detected), np.max(detected)):
        ota_current_at(error, system.input_offset, system.output_current)
    tail = np.array([system.master(value) for value in output])
    return solution.t, followed, output, tail


def settling_time(time, tail, regulated, fraction=SETTLED_FRACTION):
    distance = np.abs(np.asarray(tail, dtype=float) - regulated) - fraction * regulated
    outside = np.flatnonzero(distance > 0)
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == distance.size - 1:
        raise MeasurementError(
            f"the tail is still {100 * (distance[-1] / regulated + fraction):.2f}% from its "
            f"regulated {regulated * 1e6:.3f} uA at the end of the run")
    share = distance[last] / (distance[last] - distance[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]))


def approach_estimate(ratio, crossover, fraction=SETTLED_FRACTION):
    # a first-order loop: the tail's distance from regulation falls as exp(-2 pi fc t)
    if not ratio > 1:
        raise MeasurementError(f"start-up tail {ratio:.3f} times the regulated one")
    if ratio - 1 <= fraction:
        return 0.0
    return math.log((ratio - 1) / fraction) / (2 * math.pi * crossover)


# ENVELOPE
# Motional amplitude, OTA output and tail through the three phases. During the dead time
# the OTA output ramps with a constant current, and the envelope heads for the amplitude
# of the start-up tail. The approach run goes on for many crossover periods, so only its
# start is kept.
def envelope(thermal, loop_gain, grown, dead, level, edge, system, approach_run, motional_law,
             approach_time):
    start_tail = system.master(level)
    time = np.linspace(0, grown, PHASE_POINTS, endpoint=False)
    parts = [(time, thermal * np.exp(time / growth_time_constant(loop_gain)),
              np.full(time.size, level), np.full(time.size, start_tail))]

    if dead > 0:
        elapsed = np.linspace(0, dead, PHASE_POINTS, endpoint=False)
        followed = np.array([envelope_lag(system.tail, start_tail, value, system.loop.envelope_pole)
                             for value in elapsed])
        control = level + (edge - level) * elapsed / dead
        parts.append((grown + elapsed, motional_law.at(followed), control,
                      np.array([system.master(value) for value in control])))

    time, followed, control, tail = approach_run
    kept = time <= max(ENVELOPE_APPROACH * approach_time, time[PHASE_POINTS])
    parts.append((grown + dead + time[kept], motional_law.at(followed[kept]), control[kept],
                  tail[kept]))
    return tuple(np.concatenate(column) for column in zip(*parts))
