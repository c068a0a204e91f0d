import math
from dataclasses import dataclass

import numpy as np

from hodxo import MeasurementError
from hodxo import resonator
from hodxo.decks import fill, include_lines
from hodxo.ngspice import read_wrdata
from hodxo.regulation import DETECTED, OTA_OUTPUT, STEP, ampctl_node, number, pll_load, \
    resonator_pins, start_volts, supply_tag, uniform
from hodxo.search import interpolate_zero
from hodxo.waveform import crossings

SETTLED_FRACTION = 1 - 1 / math.e

# DETECTOR STEP
DRAIN_OHM = 800.0  # about RL of the core
STEP_FRACTION = 0.1  # of the drain amplitude
STEP_PERIODS = 80  # periods of f0 before the step
STOP_PERIODS = 160
WINDOW_PERIODS = 20  # averaged before the step and at the end
DETECTOR_STEP = 0.1e-9

# OTA
GATE_OHM = 4.7e3
OFFSET_SPAN = 0.5  # V, each way
OFFSET_STEP = 1e-3  # V
AC_START = 0.1  # Hz
AC_STOP = 1e6  # Hz
AC_POINTS = 10  # per decade
GM_FREQUENCY = 1.0  # Hz
RESISTANCE_FREQUENCY = 1.0  # Hz, Re(Y) is flat up to some 30 kHz
CAPACITANCE_FREQUENCY = 10e3  # Hz, 300 times the output pole near 30 Hz
GRID_TOLERANCE = 0.01  # relative distance of the nearest AC point

# TAIL MIRROR
MIRROR_SPAN = (0.9, 1.1)  # of the tail
MIRROR_POINTS = 21

# SUPPLY BY BLOCK
SUPPLY_STOP = 2e-6
SUPPLY_WINDOW = 1e-6  # last part of the run that is averaged
SUPPLIES = ("bias", "ampctl", "core")


@dataclass
class Detector:
    gain: float  # V/V, mean of vpk minus the set-point level per V of drain amplitude
    time_constant: float  # s, to 63% of the change after an amplitude step
    level: float  # V, vpk minus the set-point level before the step


@dataclass
class Ota:
    gm: float  # S, output current per V on inp, output held
    output_resistance: float  # ohm
    capacitance: float  # F, at the output
    input_offset: np.ndarray  # V, inp minus inn, output held at half the control voltage
    output_current: np.ndarray  # A, positive when it charges the output
    balance: float  # V, input offset for zero output current at the control voltage


# READERS
def _rising(values, what, path):
    if values.size < 2 or np.any(np.diff(values) <= 0):
        raise MeasurementError(f"{path}: {what} does not rise from row to row")


def _forward(time, path):
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")


def read_detector(path):
    trace = read_wrdata(path, ["time", "v(vpk)", "v(ibset)", "v(dp)", "v(dn)"])
    _forward(trace["time"], path)
    return trace


def read_sweep(path, sweep, current):
    data = read_wrdata(path, [sweep, current])
    _rising(data[sweep], sweep, path)
    if np.iscomplexobj(data[current]):
        raise MeasurementError(f"{path}: {current} is complex in a DC sweep")
    return data[sweep], data[current]


def read_ac(path, current):
    data = read_wrdata(path, ["frequency", current])
    _rising(data["frequency"], "frequency", path)
    if not np.iscomplexobj(data[current]):
        raise MeasurementError(f"{path}: {current} has no imaginary column")
    return data["frequency"], data[current]


def read_supplies(path):
    trace = read_wrdata(path, ["time", "v(dp)", "v(dn)"] + [f"i(v{block})" for block in SUPPLIES])
    _forward(trace["time"], path)
    return trace


# DETECTOR ARITHMETIC
def period_means(t, v, begin, periods, cycle):
    _, samples = uniform(t, v, begin, begin + periods * cycle, cycle)
    if samples.size % periods:
        raise MeasurementError(f"{samples.size} samples do not split into {periods} periods")
    centres = begin + (np.arange(periods) + 0.5) * cycle
    return centres, samples.reshape(periods, -1).mean(axis=1)


def fundamental(t, v, begin, periods, cycle):
    grid, samples = uniform(t, v, begin, begin + periods * cycle, cycle)
    return float(2 * abs(np.mean(samples * np.exp(-2j * np.pi * grid / cycle))))


def settling_time(centres, means, start, before, after):
    change = after - before
    if change == 0:
        raise MeasurementError("the averaged level does not move after the step")
    progress = (np.asarray(means) - before) / change
    reached = np.flatnonzero(progress >= SETTLED_FRACTION)
    if reached.size == 0:
        raise MeasurementError(
            f"the averaged level reaches {100 * np.max(progress):.1f}% of its change at most")

    # The level right at the step is the one before it.
    index = reached[0]
    t_low, p_low = (start, 0.0) if index == 0 else (centres[index - 1], progress[index - 1])
    t_high, p_high = centres[index], progress[index]
    crossing = t_low + (SETTLED_FRACTION - p_low) * (t_high - t_low) / (p_high - p_low)
    return float(crossing - start)


def detector_figures(trace, cycle, step_time, step):
    t = trace["time"]
    if t[0] > step_time - WINDOW_PERIODS * cycle:
        raise MeasurementError(f"detector run starts at {t[0] * 1e6:.3f} us, after the window")
    stop = t[-1]
    if stop < step_time + 2 * WINDOW_PERIODS * cycle:
        raise MeasurementError(
            f"detector run ends at {stop * 1e6:.3f} us, {(stop - step_time) * 1e9:.1f} ns "
            f"after the step")
    error = trace["v(vpk)"] - trace["v(ibset)"]
    difference = trace["v(dp)"] - trace["v(dn)"]

    # WINDOWS BEFORE THE STEP AND AT THE END
    early = step_time - WINDOW_PERIODS * cycle
    late = step_time + math.floor((stop - step_time) / cycle - WINDOW_PERIODS) * cycle
    _, before = period_means(t, error, early, WINDOW_PERIODS, cycle)
    _, after = period_means(t, error, late, WINDOW_PERIODS, cycle)
    amplitude_before = fundamental(t, difference, early, WINDOW_PERIODS, cycle)
    amplitude_after = fundamental(t, difference, late, WINDOW_PERIODS, cycle)
    if amplitude_after - amplitude_before < step / 2:
        raise MeasurementError(
            f"drain amplitude moves {(amplitude_after - amplitude_before) * 1e3:.2f} mV, "
            f"the step is {step * 1e3:.2f} mV")

    # RESPONSE AFTER THE STEP
    periods = int(round((late - step_time) / cycle))
    centres, means = period_means(t, error, step_time, periods, cycle)
    level, final = float(np.mean(before)), float(np.mean(after))
    return Detector(gain=(final - level) / (amplitude_after - amplitude_before),
                    time_constant=settling_time(centres, means, step_time, level, final),
                    level=level)


# OTA ARITHMETIC
def at_frequency(frequency, values, target):
    frequency = np.asarray(frequency, dtype=float)
    index = int(np.argmin(np.abs(np.log(frequency / target))))
    if abs(frequency[index] / target - 1) > GRID_TOLERANCE:
        raise MeasurementError(f"no AC point near {target:g} Hz, nearest {frequency[index]:g} Hz")
    return frequency[index], np.asarray(values)[index]


def transconductance(frequency, output_current):
    _, current = at_frequency(frequency, output_current, GM_FREQUENCY)
    if current.real <= 0:
        raise MeasurementError(
            f"output current {current.real:.3g} A per V on inp, the OTA does not charge "
            f"its output when inp rises")
    return float(current.real)


def output_admittance(frequency, admittance):
    _, low = at_frequency(frequency, admittance, RESISTANCE_FREQUENCY)
    high_frequency, high = at_frequency(frequency, admittance, CAPACITANCE_FREQUENCY)
    if low.real <= 0:
        raise MeasurementError(f"output conductance {low.real:.3g} S is not positive")
    if high.imag <= 0:
        raise MeasurementError(f"output susceptance {high.imag:.3g} S is not capacitive")
    return float(1 / low.real), float(high.imag / (2 * np.pi * high_frequency))


# RUNS
def detector(simulator, supply, drain_dc, drain_amplitude):
    cycle = 1 / resonator.F0
    step_time = STEP_PERIODS * cycle
    step = STEP_FRACTION * drain_amplitude
    name = f"detector_{supply_tag(supply)}"
    data = f"{name}.txt"
    simulator.run(name, fill("detector.sp", includes=include_lines(simulator.includes),
                             supply=number(supply), drain_dc=number(drain_dc),
                             half=number(drain_amplitude / 2), half_step=number(step / 2),
                             frequency=number(resonator.F0), step_time=number(step_time),
                             source_ohm=number(DRAIN_OHM), time_step=number(DETECTOR_STEP),
                             stop=number(STOP_PERIODS * cycle), data=data))
    return detector_figures(read_detector(simulator.path(data)), cycle, step_time, step)


def ota(simulator, supply, level, control):
    tag = supply_tag(supply)
    includes = include_lines(simulator.includes)

    # LARGE-SIGNAL CURVES
    curve, balance = f"ota_curve_{tag}.txt", f"ota_balance_{tag}.txt"
    simulator.run(f"ota_dc_{tag}", fill("ota.sp", includes=includes, supply=number(supply),
                                        level=number(level), gate_ohm=number(GATE_OHM),
                                        held=number(control / 2), control=number(control),
                                        low=number(-OFFSET_SPAN), high=number(OFFSET_SPAN),
                                        sweep_step=number(OFFSET_STEP), curve=curve,
                                        balance=balance))
    input_offset, output_current = read_sweep(simulator.path(curve), "v-sweep", "i(vout)")
    offset = interpolate_zero(*read_sweep(simulator.path(balance), "v-sweep", "i(vout)"))

    # SMALL SIGNAL AT THE BALANCED INPUT
    transconductance_data, admittance_data = f"ota_gm_{tag}.txt", f"ota_y_{tag}.txt"
    simulator.run(f"ota_ac_{tag}", fill("ota_ac.sp", includes=includes, supply=number(supply),
                                        level=number(level), offset=number(offset),
                                        gate_ohm=number(GATE_OHM), control=number(control),
                                        points=AC_POINTS, start=number(AC_START),
                                        stop=number(AC_STOP),
                                        transconductance=transconductance_data,
                                        admittance=admittance_data))
    gm = transconductance(*read_ac(simulator.path(transconductance_data), "i(vout)"))

    # The held source takes what the OTA pushes out, and i(vout) runs from out into it.
    frequency, current = read_ac(simulator.path(admittance_data), "i(vout)")
    resistance, capacitance = output_admittance(frequency, -current)
    return Ota(gm=gm, output_resistance=resistance, capacitance=capacitance,
               input_offset=input_offset, output_current=output_current, balance=offset)


def mirror_ratio(simulator, supply, tail):
    low, high = (factor * tail for factor in MIRROR_SPAN)
    name = f"mirror_{supply_tag(supply)}"
    data = f"{name}.txt"
    simulator.run(name, fill("mirror.sp", includes=include_lines(simulator.includes),
                             supply=number(supply), tail=number(tail), pins=resonator_pins(),
                             pll=pll_load(), low=number(low), high=number(high),
                             step=number((high - low) / (MIRROR_POINTS - 1)), data=data))
    master, current = read_sweep(simulator.path(data), "i-sweep", "i(vcore)")
    return ratio_from_sweep(master, -current)


def ratio_from_sweep(master, supply_current):
    master = np.asarray(master, dtype=float)
    if master.size < 2 or np.ptp(master) == 0:
        raise MeasurementError("the master sweep holds fewer than two currents")
    slope = np.polyfit(master, np.asarray(supply_current, dtype=float), 1)[0]
    if slope <= 0:
        raise MeasurementError(f"the core draws {slope:.3g} A more per A of master current")
    return float(slope / 2)


def block_currents(trace, window):
    t = trace["time"]
    if t[-1] - t[0] < 0.99 * window:
        raise MeasurementError(f"supply run holds {(t[-1] - t[0]) * 1e6:.3f} us, "
                               f"need {window * 1e6:.3f} us")

    # WHOLE PERIODS OF THE DRAIN SWING
    rising = crossings(t, trace["v(dp)"] - trace["v(dn)"], 0.0, "rising")
    rising = rising[rising >= t[-1] - window]
    if rising.size < 2:
        raise MeasurementError(f"{rising.size} drain periods in the last "
                               f"{window * 1e6:.3f} us (no oscillation?)")
    cycle = (rising[-1] - rising[0]) / (rising.size - 1)

    # ngspice counts a source's current into its positive node, so a supply reads negative.
    currents = {}
    for block in SUPPLIES:
        _, samples = uniform(t, trace[f"i(v{block})"], rising[0], rising[-1], cycle)
        currents[block] = -float(np.mean(samples))
    return currents


def supply_currents(simulator, supply, point):
    name = f"supplies_{supply_tag(supply)}"
    data = f"{name}.txt"
    simulator.run(name, fill("supplies.sp", includes=include_lines(simulator.includes),
                             supply=number(supply),
                             pins=resonator_pins(start_volts(point.motional)), pll=pll_load(),
                             control_node=ampctl_node(OTA_OUTPUT, "xamp"),
                             control=number(point.control),
                             detected_node=ampctl_node(DETECTED, "xamp"),
                             detected=number(point.detected), time_step=number(STEP),
                             stop=number(SUPPLY_STOP),
                             record_from=number(SUPPLY_STOP - SUPPLY_WINDOW), data=data))
    return block_currents(read_supplies(simulator.path(data)), SUPPLY_WINDOW)
