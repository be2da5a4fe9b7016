import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from measure import envelope_decay_pct, error_ppm, frequency_hz, read_wrdata

DECK = Path(__file__).resolve().parent / "cases" / "bare_crystal.sp"
PERIOD = 1 / 32768

# crystal and load, as in the deck
MOTIONAL_L = 7866.7
MOTIONAL_C = 3e-15
MOTIONAL_R = 70e3
SHUNT_C = 1.5e-12
LOAD_C = 6e-12


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the PATH")

    folder = tmp_path_factory.mktemp("bare_crystal")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(
        [ngspice, "-b", str(DECK)], cwd=folder, capture_output=True, text=True, timeout=120
    )
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)

    # ngspice -b can exit with 0 after an error in the control block
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        pytest.fail(f"ngspice failed with exit code {result.returncode}:\n{log[-3000:]}")
    return folder


def differential(path):
    waves = read_wrdata(path, ["v(xin)", "v(xout)"])
    return waves["time"], waves["v(xin)"] - waves["v(xout)"]


def test_passive_decay_over_100_cycles(run_folder):
    # exactly 100 (1 - exp(-Rm / (2 Lm) 100 T)) = 1.349%
    expected = 100 * -math.expm1(-MOTIONAL_R / (2 * MOTIONAL_L) * 100 * PERIOD)
    time, signal = differential(run_folder / "bare_crystal_decay.txt")

    decay = envelope_decay_pct(time, signal, 0, 100 * PERIOD)

    assert expected == pytest.approx(1.349, abs=1e-3)
    assert decay == pytest.approx(1.35, abs=0.1)


def test_frequency_matches_elements(run_folder):
    series_c = 1 / (1 / MOTIONAL_C + 1 / (SHUNT_C + LOAD_C))
    expected = 1 / (2 * math.pi * math.sqrt(MOTIONAL_L * series_c))
    time, signal = differential(run_folder / "bare_crystal_frequency.txt")

    frequency = frequency_hz(time, signal)

    assert abs(error_ppm(frequency, expected)) <= 2
