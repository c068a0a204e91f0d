import math

from hodxo import MeasurementError


def worst(results, sense):
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be 'min' or 'max', not {sense!r}")
    if not results:
        raise MeasurementError("no corner results")
    for corner, value in results.items():
        if math.isnan(value):
            raise MeasurementError(f"corner {corner} gives NaN")

    # Ties go to the first corner name, so the order of the results never matters.
    if sense == "min":
        return min(results.items(), key=lambda item: (item[1], item[0]))
    return min(results.items(), key=lambda item: (-item[1], item[0]))
