import os
import sys

import numpy as np

from hodxo import MeasurementError
from hodxo import blocks, phasenoise, resonator, startup
from hodxo.ngspice import read_raw
from hodxo.regulation import Simulator, core_impedance, noise_deck, note, regulated_point, \
    supply_tag

ZC_TAILS = np.linspace(0.4, 1.0, 7)  # of the start-up tail


def main():
    simulator = Simulator.from_environment()
    supply = float(os.environ["SIGNOFF_VDD"])
    temperature = phasenoise.kelvin(float(os.environ["SIGNOFF_TEMP"]))
    point = regulated_point(simulator, supply)
    start = max(point.runs, key=lambda run: run.tail)  # the search's run at the clamp
    nearest = min(point.runs, key=lambda run: abs(run.tail - point.tail))
    level = nearest.detected - nearest.error

    # ZC AGAINST TAIL
    rows = []
    for tail in sorted({*(ZC_TAILS * start.tail), point.tail}):
        zc, _ = core_impedance(simulator, supply, tail)
        rows.append((tail * 1e6, zc.real, zc.imag))
        note(f"{supply:.2f} V: Zc {zc.real:.2f} {zc.imag:+.2f}j ohm at {tail * 1e6:.3f} uA")
    np.savetxt(simulator.path("zc_tail.csv"), rows, header="tail_ua re_ohm im_ohm",
               comments="", fmt="%.6g")
    loop_gain = -rows[-1][1] / resonator.RM

    # THERMAL LEVEL AT THE START-UP TAIL
    data = f"noise_start_{supply_tag(supply)}.raw"
    simulator.run(f"noise_start_{supply_tag(supply)}",
                  noise_deck(simulator.includes, supply, start.tail, data))
    emf = phasenoise.core_noise(*read_raw(simulator.path(data))).at(resonator.F0)
    thermal = startup.thermal_motional(emf, temperature)

    # GROWTH AND SLEWING
    ota = blocks.ota(simulator, supply, level, point.control)
    current = startup.ota_current_at(start.error, ota.input_offset, ota.output_current)
    growth = startup.growth_time(loop_gain, thermal, point.motional)
    slewing = startup.slewing_time(ota.capacitance, point.control, current)
    time, amplitude, output = startup.envelope(thermal, point.motional, start.motional,
                                               loop_gain, ota.capacitance, point.control,
                                               current)
    np.savetxt(simulator.path("envelope.csv"),
               np.column_stack([time * 1e6, amplitude * 1e6, output]),
               header="time_us motional_ua control_v", comments="", fmt="%.6g")

    print(f"startup_us = {(growth + slewing) * 1e6:.2f}")
    print(f"growth_us = {growth * 1e6:.3f}")
    print(f"slewing_us = {slewing * 1e6:.2f}")
    print(f"tau_us = {startup.growth_time_constant(loop_gain) * 1e6:.4f}")
    print(f"loop_gain = {loop_gain:.4f}")
    print(f"startup_tail_ua = {start.tail * 1e6:.4f}")
    print(f"thermal_na = {thermal * 1e9:.4f}")
    print(f"set_point_ua = {point.motional * 1e6:.2f}")
    print(f"start_error_mv = {start.error * 1e3:.3f}")
    print(f"ota_current_na = {current * 1e9:.3f}")
    print(f"ota_out_v = {point.control:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as failure:
        sys.exit(f"startmodel: {failure}")
