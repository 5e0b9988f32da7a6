# ----------------------------------------------------------------------------
# plot_core.py -- PNG views of the drawn cells
# ----------------------------------------------------------------------------
"""Writes doc/ncore_layout.png, doc/pcore_layout.png and doc/inloop_layout.png
from the GDS that `make layout` builds. Run from the project root with the KLayout Python:
$PYTHON_EXE layout/plot_core.py
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keiva.layoutview import save_view  # noqa: E402

CELLS = {"keiva_ncore": "doc/ncore_layout.png", "keiva_pcore": "doc/pcore_layout.png",
         "keiva_inloop": "doc/inloop_layout.png"}

# Activ, GatPoly, Cont, Metal1-5, Via1-4, MIM, TopVia1, TopMetal1, NWell, pSD
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (19, 0), (29, 0),
         (49, 0), (66, 0), (36, 0), (125, 0), (126, 0), (31, 0), (14, 0)}

if __name__ == "__main__":
    for name, target in CELLS.items():
        save_view(f"build/layout/{name}.gds", name, target, SHOWN,
                  "$PYTHON_EXE layout/plot_core.py (the drawn layout of make layout)")
    sys.exit(0)
