import os
import sys
from pathlib import Path

from hodxo import MeasurementError
from hodxo.ngspice import read_wrdata
from hodxo.waveform import growth_on_fundamental

KICK = 20e-9
WINDOW = 2e-6
PERIOD_SHORTEST = 11.8e-9
PERIOD_LONGEST = 14.5e-9

trace = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "startup.txt", ["time", "vx"])
try:
    growth = growth_on_fundamental(trace["time"], trace["vx"], 1 / PERIOD_LONGEST,
                                   1 / PERIOD_SHORTEST, KICK + 1e-9, KICK + WINDOW)
except MeasurementError as error:
    sys.exit(f"startup: no growth figure, {error}")
print(f"growth_db = {growth:.3f}")
