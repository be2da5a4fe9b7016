"""Duty cycle of the duty bench over its last four cycles."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import duty_cycle_pct, read_wrdata

PERIOD = 1 / 32768

folder = Path(os.environ["SIGNOFF_DIR"])
threshold = float(os.environ["SIGNOFF_VDD"]) / 2

wave = read_wrdata(folder / "duty.txt", ["v(clk)"])
duty = duty_cycle_pct(wave["time"], wave["v(clk)"], threshold, 3.9 * PERIOD, 7.9 * PERIOD)
print(f"duty_pct = {duty:.6g}")
