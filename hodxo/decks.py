import re
from pathlib import Path

from hodxo import MeasurementError

BENCHES = Path(__file__).resolve().parent.parent / "benches"
FIELD = re.compile(r"\{\{(\w+)\}\}")


def fill(name, **values):
    # Deck text lives in benches/NAME.sp with {{field}} where the Python puts a value.
    # Single braces stay as they are, for ngspice's own parameters.
    path = BENCHES / name
    if not path.is_file():
        raise MeasurementError(f"no deck template {path}")
    text = path.read_text()
    fields = set(FIELD.findall(text))
    missing = fields - set(values)
    unused = set(values) - fields
    if missing:
        raise MeasurementError(f"{name}: no value for {', '.join(sorted(missing))}")
    if unused:
        raise MeasurementError(f"{name}: no field {', '.join(sorted(unused))}")
    return FIELD.sub(lambda match: str(values[match.group(1)]), text)


def include_lines(paths):
    return "\n".join(f".include {path}" for path in paths)
