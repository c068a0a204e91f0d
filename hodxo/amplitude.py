from dataclasses import dataclass

from hodxo import MeasurementError

SPAN = 0.1  # least spread of the two runs, of the higher tail


# CURRENT-LIMITED CORE
# Above its threshold the pair switches the tail current through the resonator, so an
# amplitude rises in proportion to the tail: A = S (Itail - Ith). The law is fitted to
# two held-tail runs of the de-Qed resonator. Rm is the same at full Q, so the law holds
# there too.
@dataclass
class AmplitudeLaw:
    slope: float  # amplitude per A of master tail
    threshold: float  # A

    def at(self, tail):
        return self.slope * (tail - self.threshold)


def through(tail_low, amplitude_low, tail_high, amplitude_high):
    if not tail_high - tail_low >= SPAN * tail_high:
        raise MeasurementError(
            f"held tails {tail_low * 1e6:.3f} and {tail_high * 1e6:.3f} uA are too close "
            f"for an amplitude law")
    slope = (amplitude_high - amplitude_low) / (tail_high - tail_low)
    if not slope > 0:
        raise MeasurementError(
            f"the amplitude falls from {amplitude_low:.4g} to {amplitude_high:.4g} as the tail "
            f"rises from {tail_low * 1e6:.3f} to {tail_high * 1e6:.3f} uA")
    return AmplitudeLaw(slope=slope, threshold=tail_low - amplitude_low / slope)


def law_from_runs(runs, regulated_tail, field):
    # The law spans the loop's working range, from the regulated tail up to the start-up
    # tail, the highest run of the search.
    if not runs:
        raise MeasurementError("no held-tail runs for an amplitude law")
    nearest = min(runs, key=lambda run: abs(run.tail - regulated_tail))
    highest = max(runs, key=lambda run: run.tail)
    return through(nearest.tail, getattr(nearest, field), highest.tail, getattr(highest, field))
