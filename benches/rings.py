# ---------------------------------------------------------------------------
# rings.py   Deep n-well and guard ring of the central cell
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from hoatzin.layout import rulecheck  # noqa: E402

GDS  = ROOT / "build" / "gds" / "tsense_core.gds"
CELL = "tsense_core"

if __name__ == "__main__":
    sys.exit(rulecheck.main([str(GDS), CELL]))
