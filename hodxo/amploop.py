import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from hodxo import MeasurementError
from hodxo import resonator

STEP = 0.1  # set-point step, of the amplitude
CROSSOVER_PERIODS = 30  # length of the time response
TIME_POINTS = 3000


def envelope_pole(f0=resonator.F0, q=resonator.Q):
    # Hz; the envelope of a resonator of quality Q follows a change of drive with the
    # time constant 2Q/omega0
    return f0 / (2 * q)


# LOOP BLOCKS
@dataclass
class Loop:
    detector_gain: float  # V of detector output per V of drain amplitude
    detector_time_constant: float  # s
    ota_gm: float  # S
    ota_output_resistance: float  # ohm
    ota_capacitance: float  # F
    vtoi_gain: float  # A of master tail per V of OTA output, negative: a higher output steers away
    mirror_ratio: float  # sink current per master current
    core_slope: float  # V of drain amplitude per A of sink current
    envelope_pole: float  # Hz

    def dc_gain(self):
        return (self.detector_gain * self.ota_gm * self.ota_output_resistance
                * abs(self.vtoi_gain) * self.mirror_ratio * self.core_slope)

    def poles(self):
        # rad/s: OTA output, envelope, detector
        return (1 / (self.ota_output_resistance * self.ota_capacitance),
                2 * math.pi * self.envelope_pole, 1 / self.detector_time_constant)

    def gain(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        response = np.full_like(s, self.dc_gain())
        for pole in self.poles():
            response = response / (1 + s / pole)
        return response

    def phase(self, frequency):
        # degrees, the sum of the pole lags, so that it never wraps
        omega = 2 * math.pi * np.asarray(frequency, dtype=float)
        return -sum(np.degrees(np.arctan(omega / pole)) for pole in self.poles())


def vtoi_gain(control, vtoi_control, vtoi_current):
    # master current per volt of OTA output at the regulated output
    slope = np.gradient(np.asarray(vtoi_current, dtype=float),
                        np.asarray(vtoi_control, dtype=float))
    return float(np.interp(control, vtoi_control, slope))


def from_blocks(point, detector, ota, mirror, drain_law):
    return Loop(detector_gain=detector.gain, detector_time_constant=detector.time_constant,
                ota_gm=ota.gm, ota_output_resistance=ota.output_resistance,
                ota_capacitance=ota.capacitance,
                vtoi_gain=vtoi_gain(point.control, point.vtoi_control, point.vtoi_current),
                mirror_ratio=mirror, core_slope=drain_law.slope / mirror,
                envelope_pole=envelope_pole())


def check(loop):
    for name, value in vars(loop).items():
        if name == "vtoi_gain":
            if not value < 0:
                raise MeasurementError(
                    f"V-to-I gain of {value:.4g} A/V: a higher OTA output must lower the tail")
        elif not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} of {value}, expected a positive value")


def crossover(loop):
    if loop.dc_gain() <= 1:
        raise MeasurementError(f"loop gain of {loop.dc_gain():.3g} at DC never crosses 1")
    low, high = 1e-3, 1e12
    return brentq(lambda f: math.log(abs(loop.gain(f))), low, high, xtol=1e-9, rtol=1e-12)


def phase_margin(loop):
    return 180 + float(loop.phase(crossover(loop)))


# TIME RESPONSE
# The set-point steps by 10% of the amplitude. The OTA gives its own large-signal current,
# so a step beyond its linear range shows. The other blocks are taken as linear about the point.
def step_response(loop, amplitude, input_offset=None, output_current=None):
    check(loop)
    if input_offset is None:
        def ota(error):
            return loop.ota_gm * error
    else:
        offsets = np.asarray(input_offset, dtype=float)
        currents = np.asarray(output_current, dtype=float)
        rest = float(np.interp(0.0, offsets, currents))

        def ota(error):
            if not offsets[0] <= error <= offsets[-1]:
                raise MeasurementError(
                    f"OTA input of {error * 1e3:.1f} mV leaves its sweep")
            return float(np.interp(error, offsets, currents)) - rest

    reference = loop.detector_gain * amplitude * STEP
    swing_per_volt = loop.vtoi_gain * loop.mirror_ratio * loop.core_slope
    envelope_rate = 2 * math.pi * loop.envelope_pole

    def derivative(_, state):
        swing, detected, control = state  # changes from the regulated point
        target = swing_per_volt * control
        error = detected - reference
        return [envelope_rate * (target - swing),
                (loop.detector_gain * swing - detected) / loop.detector_time_constant,
                (ota(error) - control / loop.ota_output_resistance) / loop.ota_capacitance]

    stop = CROSSOVER_PERIODS / crossover(loop)
    time = np.linspace(0, stop, TIME_POINTS)
    solution = solve_ivp(derivative, (0, stop), [0.0, 0.0, 0.0], method="Radau", t_eval=time,
                         rtol=1e-8, atol=[1e-9 * amplitude, 1e-9 * amplitude, 1e-9])
    if not solution.success:
        raise MeasurementError(f"the loop's time response failed: {solution.message}")
    return solution.t, amplitude + solution.y[0], solution.y[2]


def overshoot_pct(time, swing):
    start, final = swing[0], swing[-1]
    if final == start:
        raise MeasurementError("the amplitude does not move after the step")
    return 100 * max(float(np.max((swing - final) / (final - start))), 0.0)
