import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from hodxo import MeasurementError
from hodxo.decks import fill, include_lines
from hodxo.ngspice import read_wrdata
from hodxo.regulation import MACRO_TAIL, OTA_OUTPUT, DETECTED, Simulator, ampctl_node, note, \
    number, regulated_point, sweep_deck, supply_tag, tail_from_gate

MACRO = Path("spice/hodxo.spice")
LIMIT_VARIABLE = "POWERUP_LIMIT_US"  # a shorter limit for trials only; the records keep 1 ms
LIMIT_US = 1000.0  # longest run; it ends earlier once the tail has held in the band
RECORD_STEP = 20e-9  # of the record file, and ngspice's print step
CHECKPOINT = 10e-6  # the record so far goes to PARTIAL this often
PARTIAL = "powerup.part.txt"
MAX_STEP = 0.25e-9
MASTER_SPAN = (0.2, 2.0)  # of the regulated tail, wide enough for the start-up tail
SETTLED_PCT = 1.0
HELD_FOR = 50e-6  # the tail must stay inside the band this long before the end
HELD_MARGIN = 1e-6  # the meter runs this much longer, so the record's own check agrees
TAIL_WINDOW = 50e-6  # last part of the run for the ripple figure
OPTIONS = """\
* The sign-off accuracy holds (Gear, reltol=1e-4, from signoff/hodxo.toml) with the
* 0.25 ns largest step and ngspice's default trtol and chgtol. Looser step control
* either stopped on a too small step or moved the envelope by more than 0.5 % in the
* first 20 us (doc/failure-powerup-timestep.md, doc/failure-powerup-looser-steps.md).
* More iterations per point help it. The output is interpolated onto the print step,
* which changes no step of the solution.
.option itl4=100 interp"""
ACCURACY = "Gear, reltol=1e-4, the sign-off accuracy"
RUSAGE = {"Transient analysis time": "analysis_s", "Accepted timepoints": "accepted",
          "Rejected timepoints": "rejected", "Transient iterations": "iterations"}


def gate_at(current, master):
    # The master's gate rises with its current, so its sweep inverts.
    return float(np.interp(current, master["i-sweep"], master["v(itail)"]))


def run_costs(log_text):
    costs = {}
    for label, name in RUSAGE.items():
        found = re.search(rf"^{label}\s*=\s*(\S+)", log_text, re.MULTILINE)
        if found is None:
            raise MeasurementError(f"no '{label}' in the powerup log (rusage all)")
        costs[name] = float(found.group(1))
    return costs


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    limit = float(os.environ.get(LIMIT_VARIABLE, LIMIT_US)) * 1e-6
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
    band = SETTLED_PCT / 100 * point.tail
    gate_low, gate_high = gate_at(point.tail - band, master), gate_at(point.tail + band, master)
    note(f"{supply:.2f} V: band {gate_low:.5f} to {gate_high:.5f} V at the master's gate")
    data = "powerup.txt"
    record = ["v(mean_square)", "v(gate_mean)", "v(held)", f"v({control})", f"v({detected})"]
    before = cpu_seconds()
    log = simulator.run("powerup", fill(
        "powerup.sp", includes=include_lines(simulator.includes), options=OPTIONS,
        supply=number(supply), tail_gate=MACRO_TAIL, control=control, detected=detected,
        gate_low=f"{gate_low:.7g}", gate_high=f"{gate_high:.7g}",
        held_us=number((HELD_FOR + HELD_MARGIN) * 1e6), print_step=number(RECORD_STEP),
        limit=number(limit), max_step=number(MAX_STEP), checkpoint=number(CHECKPOINT),
        partial=PARTIAL, record=" ".join(record), data=data))
    cpu = cpu_seconds() - before
    costs = run_costs(log)
    trace = read_wrdata(simulator.path(data), ["time", *record])
    t = trace["time"]
    envelope = np.sqrt(2 * np.clip(trace["v(mean_square)"], 0, None))
    gate = trace["v(gate_mean)"]

    # TAIL FROM THE MASTER'S GATE
    # Below the sweep the master carries less than a fifth of its regulated current,
    # which only happens during the ramp.
    inside = gate >= master["v(itail)"][0]
    tail = np.full_like(gate, np.nan)
    tail[inside] = tail_from_gate(gate[inside], master["i-sweep"], master["v(itail)"])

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
    print(f"accuracy: {ACCURACY}")
    print(f"held_us = {trace['v(held)'][-1]:.2f}")
    print(f"stop_us = {t[-1] * 1e6:.2f}")
    print(f"limit_us = {limit * 1e6:.0f}")

    # COST OF THE RUN
    simulated_us = t[-1] * 1e6
    steps = costs["accepted"] + costs["rejected"]
    print(f"cpu_s = {cpu:.1f}")
    print(f"ngspice_analysis_s = {costs['analysis_s']:.1f}")  # ngspice's own clock
    print(f"cpu_s_per_us = {cpu / simulated_us:.3f}")
    print(f"accepted_per_us = {costs['accepted'] / simulated_us:.0f}")
    print(f"rejected_per_us = {costs['rejected'] / simulated_us:.0f}")
    print(f"iterations_per_step = {costs['iterations'] / steps:.2f}")
    print(f"ms_per_step = {1e3 * cpu / costs['accepted']:.3f}")
    if not settled:
        raise MeasurementError(
            f"the tail is still more than {SETTLED_PCT} % from {point.tail * 1e6:.3f} uA "
            f"at {last_outside * 1e6:.1f} us of {t[-1] * 1e6:.1f} us")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as failure:
        sys.exit(f"powerup: {failure}")
