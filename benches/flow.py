"""Figures of the flow bench from the router's log and DRC report and the two timing logs."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.flow import route_violations, worst_slack_ns

route_log, drc_report, slow_log, fast_log = (Path(name) for name in sys.argv[1:5])

violations = route_violations(route_log.read_text(), drc_report.read_text())
print(f"route_violations = {violations}")
for corner, log in (("slow", slow_log), ("fast", fast_log)):
    text = log.read_text()
    print(f"setup_slack_{corner}_ns = {worst_slack_ns(text, 'max'):.4f}")
    print(f"hold_slack_{corner}_ns = {worst_slack_ns(text, 'min'):.4f}")
