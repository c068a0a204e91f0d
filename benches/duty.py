import os
from pathlib import Path

from hodxo.ngspice import read_wrdata
from hodxo.waveform import duty_cycle

trace = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "duty.txt", ["time", "v(clk)"])
vdd = float(os.environ["SIGNOFF_VDD"])
print(f"duty_pct = {duty_cycle(trace['time'], trace['v(clk)'], vdd / 2):.3f}")
