# ----------------------------------------------------------------------------------------------
# conftest.py  shared test helpers
# ----------------------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

BOX = re.compile(r"^box (-?[0-9.]+)um (-?[0-9.]+)um (-?[0-9.]+)um (-?[0-9.]+)um$")


def tcl_boxes(tcl: str):
    """(layer, x0, y0, x1, y1) in nm of every painted box of a Tcl text, in order."""
    out, pending = [], None
    for line in tcl.splitlines():
        m = BOX.match(line)
        if m:
            pending = [float(v) for v in m.groups()]
            continue
        if line.startswith("paint ") and pending is not None:
            out.append((line.split()[1], *pending))
        pending = None if not line.startswith("box") else pending
    return out
