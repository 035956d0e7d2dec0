# ==============================================================================================
# figures.py  slack and violation figures of the flow
# ==============================================================================================
"""Figures of the rbs_seq flow run: worst setup and hold slack over the slow and fast corners
(the flow's final STA, both corners read) and the detailed router's violation count."""
import json
import sys
from pathlib import Path

logs = Path(sys.argv[1]) / "logs" / "sky130hd" / "rbs_seq" / "base"


def metric(stage, key):
    data = json.loads((logs / f"{stage}.json").read_text())
    if key not in data:
        sys.exit(f"figures: no {key} in {stage}.json")
    return float(data[key])


print(f"setup_slack_ns = {metric('6_report', 'finish__timing__setup__ws'):.3f}")
print(f"hold_slack_ns = {metric('6_report', 'finish__timing__hold__ws'):.3f}")
print(f"route_violations = {int(metric('5_2_route', 'detailedroute__route__drc_errors'))}")
