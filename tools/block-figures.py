# ---------------------------------------------------------------
# block-figures.py : the routed block's main figures from the flow
# ---------------------------------------------------------------

import json
import sys
from pathlib import Path

logs = Path(sys.argv[1])
try:
    report = json.loads((logs / "6_report.json").read_text())
    route = json.loads((logs / "5_2_route.json").read_text())
    figures = {
        "cells":          report["finish__design__instance__count__stdcell"],
        "cell_area_um2":  report["finish__design__instance__area__stdcell"],
        "core_area_um2":  report["finish__design__core__area"],
        "utilisation":    report["finish__design__instance__utilization"],
        "wirelength_um":  route["detailedroute__route__wirelength"],
        "fill_cells":     report["finish__design__instance__count__class:fill_cell"],
    }
except (OSError, ValueError, KeyError) as error:
    sys.exit(f"block-figures: cannot read the flow's reports in {logs}: {error}")

print("block figures: " + ", ".join(f"{name}={value:g}" for name, value in figures.items()))
