import sys

from hodxo import MeasurementError
from hodxo import resonator
from hodxo.pulling import pushing_ppm
from hodxo.regulation import Simulator, core_impedance, note, regulated_point, supply_tag

SUPPLIES = (3.0, 3.6)  # V


def main():
    simulator = Simulator.from_environment()
    figures = {}
    im_zc = {}
    evaluations = 0

    # EACH SUPPLY ON ITS OWN
    # Bias, ampctl and vgb follow the supply, so the set-point's own supply
    # dependence is part of the regulated tail.
    for supply in SUPPLIES:
        point = regulated_point(simulator, supply)
        evaluations += point.evaluations
        tag = supply_tag(supply)
        figures[f"tail_ua_{tag}"] = point.tail * 1e6
        figures[f"ota_out_v_{tag}"] = point.control

        zc, vds = core_impedance(simulator, supply, point.tail)
        note(f"{supply:.2f} V: Zc {zc.real:.2f} {zc.imag:+.2f}j ohm, pair Vds {vds:.4f} V")
        im_zc[supply] = zc.imag
        figures[f"vds_pair_v_{tag}"] = vds
        figures[f"im_zc_ohm_{tag}"] = zc.imag

    # PUSHING AT FULL Q
    pushing = pushing_ppm(im_zc[SUPPLIES[0]], im_zc[SUPPLIES[1]], resonator.F0,
                          resonator.cm(resonator.Q))
    print(f"pushing_ppm = {pushing:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"evaluations = {evaluations}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as failure:
        sys.exit(f"pushing: {failure}")
