import os
import sys

import numpy as np

from hodxo import MeasurementError
from hodxo import amploop, blocks
from hodxo.amplitude import law_from_runs
from hodxo.regulation import Simulator, note, regulated_point

FREQUENCIES = np.logspace(0, 6, 121)  # Hz, for the Bode record


def main():
    simulator = Simulator.from_environment()
    supply = float(os.environ["SIGNOFF_VDD"])
    point = regulated_point(simulator, supply)
    nearest = min(point.runs, key=lambda run: abs(run.tail - point.tail))
    level = nearest.detected - nearest.error  # set-point level

    # BLOCK RUNS
    detector = blocks.detector(simulator, supply, nearest.drain_dc, nearest.drain)
    ota = blocks.ota(simulator, supply, level, point.control)
    mirror = blocks.mirror_ratio(simulator, supply, point.tail)
    drain_law = law_from_runs(point.runs, point.tail, "drain")

    loop = amploop.from_blocks(point, detector, ota, mirror, drain_law)
    amploop.check(loop)

    # MARGIN AND STEP
    margin = amploop.phase_margin(loop)
    crossover = amploop.crossover(loop)
    time, swing, control = amploop.step_response(loop, nearest.drain, ota.input_offset,
                                                 ota.output_current)
    overshoot = amploop.overshoot_pct(time, swing)
    settle = time[np.nonzero(np.abs(swing - swing[-1]) > 0.01 * abs(swing[-1] - swing[0]))[0][-1]]

    # The held-tail runs see the detector and core together; their slope checks the chain.
    highest = max(point.runs, key=lambda run: run.tail)
    direct = (highest.error - nearest.error) / (highest.tail - nearest.tail)
    chained = loop.detector_gain * loop.core_slope * loop.mirror_ratio
    note(f"{supply:.2f} V: error per master current {direct * 1e-3:.3f} mV/uA in the held "
         f"runs, {chained * 1e-3:.3f} mV/uA through detector, core and mirror")

    gain = loop.gain(FREQUENCIES)
    np.savetxt(simulator.path("loop.csv"),
               np.column_stack([FREQUENCIES, 20 * np.log10(np.abs(gain)), loop.phase(FREQUENCIES)]),
               header="frequency_hz magnitude_db phase_deg", comments="", fmt="%.6g")

    print(f"phase_margin_deg = {margin:.3f}")
    print(f"overshoot_pct = {overshoot:.4f}")
    print(f"crossover_hz = {crossover:.2f}")
    print(f"settle_1pct_us = {settle * 1e6:.2f}")
    print(f"envelope_pole_hz = {loop.envelope_pole:.1f}")
    print(f"dc_gain_db = {20 * np.log10(loop.dc_gain()):.2f}")
    print(f"detector_gain = {loop.detector_gain:.4f}")
    print(f"detector_tau_ns = {loop.detector_time_constant * 1e9:.2f}")
    print(f"ota_gm_us = {loop.ota_gm * 1e6:.4f}")
    print(f"ota_rout_mohm = {loop.ota_output_resistance * 1e-6:.3f}")
    print(f"ota_c_pf = {loop.ota_capacitance * 1e12:.3f}")
    print(f"vtoi_gain_ua_v = {loop.vtoi_gain * 1e6:.3f}")
    print(f"mirror_ratio = {loop.mirror_ratio:.4f}")
    print(f"core_slope_v_ma = {loop.core_slope * 1e-3:.4f}")
    print(f"error_slope_mv_ua = {direct * 1e-3:.4f}")
    print(f"chain_slope_mv_ua = {chained * 1e-3:.4f}")
    print(f"tail_ua = {point.tail * 1e6:.4f}")
    print(f"drain_v = {nearest.drain:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as failure:
        sys.exit(f"amploop: {failure}")
