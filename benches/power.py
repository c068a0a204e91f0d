import os
import sys
from pathlib import Path

from hodxo import MeasurementError
from hodxo.blocks import supply_currents
from hodxo.ngspice import read_wrdata
from hodxo.regulation import MACRO_TAIL, TAIL_DRIFT_PCT, Simulator, check_held_tail, macro_deck, \
    macro_figures, note, regulated_point

MACRO = Path("spice/hodxo.spice")
DUTY_DECK = Path("benches/duty.sp")


def main():
    simulator = Simulator.from_environment(MACRO)
    supply = float(os.environ["SIGNOFF_VDD"])
    point = regulated_point(simulator, supply)
    if os.environ.get("SIGNOFF_CORNER") == "tt":
        # duty holds the regulated tail of tt, stated in its deck
        check_held_tail(DUTY_DECK.read_text(), DUTY_DECK, point.tail)

    # WHOLE MACRO FROM THE REGULATED POINT
    data = "macro.txt"
    simulator.run("macro", macro_deck(simulator.includes, supply, point.control,
                                      point.detected, point.motional, data))
    trace = read_wrdata(simulator.path(data), ["time", "i(vdd)", f"v({MACRO_TAIL})"])
    figures = macro_figures(trace, supply, point.tail, point.master_current, point.master_gate)
    note(f"{supply:.2f} V: macro tail {figures['tail_ua']:.3f} uA against "
         f"{point.tail * 1e6:.3f} uA, drift {figures['tail_drift_pct']:.3f} %")
    if figures["tail_drift_pct"] > TAIL_DRIFT_PCT:
        raise MeasurementError(
            f"the macro's tail strays {figures['tail_drift_pct']:.3f} % from the regulated "
            f"{point.tail * 1e6:.3f} uA, more than {TAIL_DRIFT_PCT} %")

    print(f"power_mw = {figures['power_mw']:.4f}")
    print(f"tail_ua = {figures['tail_ua']:.4f}")
    print(f"tail_drift_pct = {figures['tail_drift_pct']:.4f}")
    print(f"ota_out_v = {point.control:.4f}")

    # SUPPLY CURRENT BY BLOCK
    currents = supply_currents(simulator, supply, point)
    for block, current in currents.items():
        print(f"{block}_ua = {current * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as failure:
        sys.exit(f"power: {failure}")
