import os
import sys

from hodxo import MeasurementError
from hodxo import blocks
from hodxo.amplitude import law_from_runs
from hodxo.regulation import MOTIONAL_PER_TAIL, RESTARTS, SETTLED_VOLTS, Simulator, \
    held_tail_run, note, regulated_point

# Between the regulated and the start-up tail at every corner, where the law is used;
# 3% below the regulated tail of ss_hot.
HELD_TAIL = 24e-6  # A, master


def main():
    simulator = Simulator.from_environment()
    supply = float(os.environ["SIGNOFF_VDD"])
    point = regulated_point(simulator, supply)
    law = law_from_runs(point.runs, point.tail, "motional")
    model = law.at(HELD_TAIL)

    # TRANSISTORS AT THE HELD TAIL
    # The run starts from the fixed first guess of the search, not from the model.
    evaluate = held_tail_run(simulator, supply)
    motional = MOTIONAL_PER_TAIL * HELD_TAIL
    for _ in range(1 + RESTARTS):
        transient = evaluate(HELD_TAIL, motional)
        if abs(transient.change) <= SETTLED_VOLTS:
            break
        motional = transient.motional
    else:
        raise MeasurementError(
            f"the held run at {HELD_TAIL * 1e6:.2f} uA still moves "
            f"{transient.change * 1e3:+.3f} mV after {1 + RESTARTS} runs")

    mirror = blocks.mirror_ratio(simulator, supply, HELD_TAIL)
    error = 100 * (model - transient.motional) / transient.motional
    note(f"{supply:.2f} V: law {law.slope:.3f} uA/uA above {law.threshold * 1e6:.3f} uA, "
         f"model {model * 1e6:.2f} uA, transient {transient.motional * 1e6:.2f} uA")

    print(f"amplitude_error_pct = {abs(error):.4f}")
    print(f"signed_error_pct = {error:.4f}")
    print(f"tail_ua = {HELD_TAIL * 1e6:.3f}")
    print(f"model_ua = {model * 1e6:.3f}")
    print(f"transient_ua = {transient.motional * 1e6:.3f}")
    print(f"pair_ua = {mirror * HELD_TAIL * 1e6:.3f}")
    print(f"motional_per_pair = {transient.motional / (mirror * HELD_TAIL):.4f}")
    print(f"law_slope = {law.slope:.4f}")
    print(f"law_threshold_ua = {law.threshold * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as failure:
        sys.exit(f"agreement: {failure}")
