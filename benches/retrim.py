"""Figures of the retrim bench: CLK edges in every cycle through the writes, and the final envelope."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import cycle_amplitudes, read_wrdata
from measure.frequency import edges_per_cycle

PERIOD = 1 / 32768

folder = Path(os.environ["SIGNOFF_DIR"])
threshold = float(os.environ["SIGNOFF_VDD"]) / 2

wave = read_wrdata(folder / "retrim.txt", ["v(xin)", "v(xout)", "v(clk)"])
time = wave["time"]
pins = wave["v(xin)"] - wave["v(xout)"]

# every cycle after the squarer's first two, to the end of the run
counts = edges_per_cycle(time, pins, wave["v(clk)"], threshold, 2 * PERIOD, time[-1])
centres, amplitudes = cycle_amplitudes(time, pins)
final = amplitudes[centres >= time[-1] - 10 * PERIOD]
if final.size < 8:
    raise SystemExit(f"retrim: {final.size} whole cycles in the last 10 periods")

print(f"cycles = {counts.size}")
print(f"edges_least = {counts.min()}")
print(f"edges_most = {counts.max()}")
print(f"final_amplitude_v = {final.mean():.6g}")
print(f"lowest_amplitude_v = {amplitudes.min():.6g}")
print(f"highest_amplitude_v = {amplitudes.max():.6g}")
