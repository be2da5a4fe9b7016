"""Envelope growth of the powerup bench over 100 cycles after 3 ms of settling."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import envelope_growth_pct, read_wrdata

PERIOD = 1 / 32768
SETTLE = 3e-3

folder = Path(os.environ["SIGNOFF_DIR"])
wave = read_wrdata(folder / "powerup.txt", ["v(xin)", "v(xout)"])
growth = envelope_growth_pct(wave["time"], wave["v(xin)"] - wave["v(xout)"], SETTLE, SETTLE + 100 * PERIOD)
print(f"growth_pct = {growth:.6g}")
