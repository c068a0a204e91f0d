import os
import sys

import numpy as np

from hodxo import MeasurementError
from hodxo import amploop, blocks, phasenoise, resonator, startup
from hodxo.amplitude import law_from_runs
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

    # LOOP BLOCKS
    detector = blocks.detector(simulator, supply, nearest.drain_dc, nearest.drain)
    ota = blocks.ota(simulator, supply, level, point.control)
    mirror = blocks.mirror_ratio(simulator, supply, point.tail)
    loop = amploop.from_blocks(point, detector, ota, mirror,
                               law_from_runs(point.runs, point.tail, "drain"))
    amploop.check(loop)
    system = startup.LargeSignalLoop(loop=loop, input_offset=ota.input_offset,
                                     output_current=ota.output_current,
                                     vtoi_control=point.vtoi_control,
                                     vtoi_current=point.vtoi_current, tail=point.tail,
                                     control=point.control)

    # GROWTH
    growth = startup.growth_time(loop_gain, thermal, point.motional)

    # DEAD TIME
    clamp_level = point.clamp_control
    edge = startup.steering_edge(point.vtoi_control, point.vtoi_current, point.clamp)
    current = startup.ota_current_at(start.error, ota.input_offset, ota.output_current)
    dead = startup.dead_time(ota.capacitance, clamp_level, edge, current)

    # APPROACH
    start_tail = system.master(clamp_level)
    followed = startup.envelope_lag(point.tail, start_tail, dead, loop.envelope_pole)
    run = startup.approach(system, max(clamp_level, edge), followed)
    approach = startup.settling_time(run[0], run[3], point.tail)
    crossover = amploop.crossover(loop)
    estimate = startup.approach_estimate(start_tail / point.tail, crossover)

    time, motional, control, tail = startup.envelope(
        thermal, loop_gain, growth, dead, clamp_level, edge, system, run,
        law_from_runs(point.runs, point.tail, "motional"), approach)
    np.savetxt(simulator.path("envelope.csv"),
               np.column_stack([time * 1e6, motional * 1e6, control, tail * 1e6]),
               header="time_us motional_ua control_v tail_ua", comments="", fmt="%.6g")

    print(f"startup_us = {(growth + dead + approach) * 1e6:.2f}")
    print(f"growth_us = {growth * 1e6:.3f}")
    print(f"dead_us = {dead * 1e6:.2f}")
    print(f"approach_us = {approach * 1e6:.2f}")
    print(f"approach_estimate_us = {estimate * 1e6:.2f}")
    print(f"tail_ratio = {start_tail / point.tail:.4f}")
    print(f"clamp_v = {clamp_level:.4f}")
    print(f"edge_v = {edge:.4f}")
    print(f"crossover_hz = {crossover:.2f}")
    print(f"tau_us = {startup.growth_time_constant(loop_gain) * 1e6:.4f}")
    print(f"loop_gain = {loop_gain:.4f}")
    print(f"startup_tail_ua = {start_tail * 1e6:.4f}")
    print(f"regulated_tail_ua = {point.tail * 1e6:.4f}")
    print(f"thermal_na = {thermal * 1e9:.4f}")
    print(f"set_point_ua = {point.motional * 1e6:.2f}")
    print(f"start_error_mv = {start.error * 1e3:.3f}")
    print(f"ota_current_na = {current * 1e9:.3f}")
    print(f"ota_c_pf = {ota.capacitance * 1e12:.3f}")
    print(f"ota_out_v = {point.control:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as failure:
        sys.exit(f"startmodel: {failure}")
