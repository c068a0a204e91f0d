import os
import sys
from pathlib import Path

import numpy as np

from hodxo import MeasurementError
from hodxo.decks import fill, include_lines
from hodxo.ngspice import read_wrdata
from hodxo.regulation import MACRO_TAIL, OTA_OUTPUT, DETECTED, Simulator, ampctl_node, note, \
    number, regulated_point, sweep_deck, supply_tag, tail_from_gate

MACRO = Path("spice/hodxo.spice")
STOP_VARIABLE = "POWERUP_US"  # length of the run, set by make powerup
RECORD_STEP = 20e-9  # of the record file
MAX_STEP = 0.25e-9
MASTER_SPAN = (0.2, 2.0)  # of the regulated tail, wide enough for the start-up tail
SETTLED_PCT = 1.0
HELD_FOR = 50e-6  # the tail must stay inside the band this long before the end
TAIL_WINDOW = 100e-6  # last part of the run for the ripple figure


def main():
    if STOP_VARIABLE not in os.environ:
        raise MeasurementError(f"no {STOP_VARIABLE}, the length of the run in us")
    stop = float(os.environ[STOP_VARIABLE]) * 1e-6
    simulator = Simulator.from_environment(MACRO)
    supply = float(os.environ["SIGNOFF_VDD"])
    point = regulated_point(simulator, supply)

    # WIDE MASTER SWEEP
    tag = supply_tag(supply)
    simulator.run(f"wide_{tag}", sweep_deck(simulator.includes, supply, point.tail,
                                            f"vtoi_wide_{tag}.txt", f"master_wide_{tag}.txt",
                                            span=MASTER_SPAN))
    master = read_wrdata(simulator.path(f"master_wide_{tag}.txt"), ["i-sweep", "v(itail)"])

    # WHOLE MACRO FROM THE RAMP
    control = ampctl_node(OTA_OUTPUT, "xdut.xamp")
    detected = ampctl_node(DETECTED, "xdut.xamp")
    data = "powerup.txt"
    simulator.run("powerup", fill("powerup.sp", includes=include_lines(simulator.includes),
                                  supply=number(supply), tail_gate=MACRO_TAIL, control=control,
                                  detected=detected, stop=number(stop),
                                  max_step=number(MAX_STEP), data=data))
    trace = read_wrdata(simulator.path(data), ["time", "v(mean_square)", "v(gate_mean)",
                                               f"v({control})", f"v({detected})"])
    t = trace["time"]
    envelope = np.sqrt(2 * np.clip(trace["v(mean_square)"], 0, None))
    gate = trace["v(gate_mean)"]

    # TAIL FROM THE MASTER'S GATE
    # Below the sweep the master carries less than a fifth of its regulated current,
    # which only happens during the ramp.
    inside = gate >= master["v(itail)"][0]
    tail = np.full_like(gate, np.nan)
    tail[inside] = tail_from_gate(gate[inside], master["i-sweep"], master["v(itail)"])

    band = SETTLED_PCT / 100 * point.tail
    outside = ~(np.abs(tail - point.tail) <= band)
    last_outside = t[np.nonzero(outside)[0][-1]] if outside.any() else t[0]
    settled = last_outside <= t[-1] - HELD_FOR
    late = t >= t[-1] - TAIL_WINDOW
    crossings = int(np.count_nonzero(np.diff(np.sign(tail[t > t[-1] / 2] - point.tail)) != 0))

    grid = np.arange(t[0], t[-1], RECORD_STEP)
    columns = [tail * 1e6, envelope, trace[f"v({control})"], trace[f"v({detected})"]]
    np.savetxt(simulator.path("powerup.csv"),
               np.column_stack([grid * 1e6] + [np.interp(grid, t, column) for column in columns]),
               header="time_us tail_ua envelope_v control_v detected_v", comments="",
               fmt="%.6g")

    print(f"regulated_tail_ua = {point.tail * 1e6:.4f}")
    print(f"tail_end_ua = {np.mean(tail[late]) * 1e6:.4f}")
    print(f"tail_peak_ua = {np.nanmax(tail) * 1e6:.4f}")
    print(f"tail_ripple_pct = {100 * np.ptp(tail[late]) / point.tail:.4f}")
    print(f"tail_crossings = {crossings}")
    print(f"settle_us = {last_outside * 1e6:.2f}")
    print(f"envelope_peak_v = {np.max(envelope):.4f}")
    print(f"envelope_end_v = {np.mean(envelope[late]):.4f}")
    print(f"control_end_v = {np.mean(trace[f'v({control})'][late]):.4f}")
    print(f"stop_us = {t[-1] * 1e6:.1f}")
    if not settled:
        raise MeasurementError(
            f"the tail is still more than {SETTLED_PCT} % from {point.tail * 1e6:.3f} uA "
            f"at {last_outside * 1e6:.1f} us of {t[-1] * 1e6:.1f} us")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as failure:
        sys.exit(f"powerup: {failure}")
