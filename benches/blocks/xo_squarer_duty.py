"""Duty cycle and rising edges of the squarer's CLK over its last four cycles."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import crossings, duty_cycle_pct, read_wrdata
from measure.series import within

PERIOD = 1 / 32768
CYCLES = 4
START = 3.9 * PERIOD
STOP = START + CYCLES * PERIOD

folder = Path(os.environ["SIGNOFF_DIR"])
threshold = float(os.environ["SIGNOFF_VDD"]) / 2

wave = read_wrdata(folder / "duty.txt", ["v(clk)"])
time, clock = wave["time"], wave["v(clk)"]

# edges first, so that a glitched clock still reports its count
edges = within(crossings(time, clock, threshold, "rising"), START, STOP).size
print(f"clk_edges = {edges}")

duty = duty_cycle_pct(time, clock, threshold, START, STOP)
print(f"duty_pct = {duty:.6g}")
