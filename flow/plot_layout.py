# ----------------------------------------------------------------------------
# plot_layout.py -- PNG view of the routed sequencer
# ----------------------------------------------------------------------------
"""Writes doc/blocks/keiva_selftest_layout.png from the GDS of `make flow`.
Run from the project root with the KLayout Python: $PYTHON_EXE flow/plot_layout.py
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keiva.layoutview import save_view  # noqa: E402

GDS  = "build/flow/results/ihp-sg13g2/keiva_selftest/base/6_final.gds"
PNG  = "doc/blocks/keiva_selftest_layout.png"
CELL = "keiva_selftest"

# Activ, GatPoly, Metal1-5, TopMetal1-2
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)}

if __name__ == "__main__":
    if not os.path.isfile(GDS):
        print(f"no {GDS}: run make flow first", file=sys.stderr)
        sys.exit(1)
    save_view(GDS, CELL, PNG, SHOWN, "$PYTHON_EXE flow/plot_layout.py (the final layout of make flow)",
              texts=False)
    sys.exit(0)
