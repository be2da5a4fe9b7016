"""Run the whole macro on transistors from a 50 mV kick to its settled amplitude, and write doc/startup_transistor.md."""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import runs

SCRIPT = "startup_transistor"
BUILD = runs.ROOT / "build" / "startup_transistor"
RUN = BUILD / "run"
RECORD = BUILD / "run.json"
CORNER = "tt"

# The run lasts about an hour on one core, past signoff's default limit of 30 minutes.
BENCH = """
[[bench]]
name = "startup_transistor"
deck = "benches/startup_transistor.sp"
minutes = 180
"""


def run():
    config = runs.derived_config(BUILD / "startup.toml", BENCH)
    record = runs.revision()
    command, _ = runs.simulate(SCRIPT, config, ["startup_transistor"], [CORNER], RUN)
    record.update(command=command, corner=CORNER, drawn=runs.drawn_blocks())
    RECORD.write_text(json.dumps(record, indent=1) + "\n")


def report():
    raise SystemExit(f"{SCRIPT}: report not written yet")


if __name__ == "__main__":
    steps = sys.argv[1:] or ["run", "report"]
    for step in steps:
        {"run": run, "report": report}[step]()
