# ----------------------------------------------------------------------------
# kitrules.py -- LU.b and wide-metal spacing on the core cells
# ----------------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import numpy as np

# ----------------------------------------------------------------------------
# Kit layers and rules
# ----------------------------------------------------------------------------

# Layer numbers from libs.tech/klayout/tech/sg13g2.lyp. Rule values from the
# deck's sg13g2_tech_default.json, and derivations from ihp-sg13g2.drc,
# feol/7_2_latchup.drc, beol/5_16_metal1.drc, 5_17_metaln.drc, 5_25_topmetal2.drc.
LAYERS = {
    "Activ":       (1, 0),
    "Cont":        (6, 0),
    "nSD.block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Metal4":      (50, 0),
    "DigiSub":     (60, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

# Derived layers and tests (um)
#   PWell = cell extent - NWell - PWell.block
#   N+    = (Activ - pSD - nSD.block) & PWell            kit nact_fet
#   tie   = (Activ & pSD) & PWell, overlapping Cont      kit ptap, contacted
#   LU.b  : max over N+ points p of dist(p, tie) <= LU_B_REACH
#   wide  = (metal sized by -width/2) sized by +width/2  kept where wider than width
#   space : metal edges facing wide edges, Euclidean distance < space,
#           projection of one edge on the other >= run + 0.001
LU_B_REACH = 20.0

#   rule      layer          width    run   space
WIDE_RULES = (
    ("M1.e",   "Metal1",      0.30,   1.0,   0.22),
    ("M1.f",   "Metal1",     10.0,   10.0,   0.60),
    ("M2.e",   "Metal2",      0.39,   1.0,   0.24),
    ("M2.f",   "Metal2",     10.0,   10.0,   0.60),
    ("M3.e",   "Metal3",      0.39,   1.0,   0.24),
    ("M3.f",   "Metal3",     10.0,   10.0,   0.60),
    ("M4.e",   "Metal4",      0.39,   1.0,   0.24),
    ("M4.f",   "Metal4",     10.0,   10.0,   0.60),
    ("M5.e",   "Metal5",      0.39,   1.0,   0.24),
    ("M5.f",   "Metal5",     10.0,   10.0,   0.60),
    ("TM2.bR", "TopMetal2",   5.0,   50.0,   5.00),
)

# The kit's deck flags only N+ shapes that miss the tie sized by 20 um
# altogether (not_interacting), although its rule text reads "any portion of
# N+Activ". The rule text is followed here, so every point of N+ is measured.
# The deck takes any pSD Activ in PWell as a tie, and a tie must also carry a
# contact here. Those two points make this check the stricter one.

# The wide part of a line is found as the kit finds it, by an opening with half
# the width. A line of exactly the rule width therefore is not wide, and only
# the stretch of a line that is wider counts. The run is the kit's projection
# of one facing edge on the other, and the rule applies from run + 1 nm.
# TM2.bR is a recommended rule of the kit, and lines inside IND are not wide.
# Shielding is switched off, unlike in the deck. There a wide line is both in
# the metal and in its own wide part, so it shields itself, and two wide lines
# that face each other are not flagged. The rule text ("at least one line is
# wider") covers that case.

FARTHEST_TOLERANCE = 0.0005   # um, bound on the LU.b figure reading low
FIRST_STEP         = 1.0      # um, first grid of the LU.b search
WORST_WINDOW       = 20.0     # spaces up to this multiple of the rule value are measured
PLACES_SHOWN       = 10


class KitRuleError(Exception):
    """A layout that cannot be read or checked."""


@dataclass
class Finding:
    rule: str
    violations: int
    worst: float | None
    note: str = ""
    places: list = field(default_factory=list)

    def line(self, cell):
        if self.worst is None:
            worst = "none"
        elif math.isinf(self.worst):
            worst = "inf"
        else:
            worst = f"{self.worst:.3f}"
        text = f"{cell} {self.rule} violations={self.violations} worst={worst}"
        return f"{text} ({self.note})" if self.note else text


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def load(path):
    """Read a GDS or OASIS file and return its layout and single top cell."""
    path = Path(path)
    if not path.is_file():
        raise KitRuleError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0]
        raise KitRuleError(f"{path}: not a readable layout ({reason})") from None
    tops = layout.top_cells()
    if not tops:
        raise KitRuleError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise KitRuleError(f"{path}: {len(tops)} top cells ({names}), expected one")
    return layout, tops[0]


def shapes(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def tie_distance(points, segments):
    """Distance of each point (n, 2) to the nearest segment (m, 4), in um."""
    start, stop = segments[:, :2], segments[:, 2:]
    along = stop - start
    length2 = (along ** 2).sum(axis=1)
    nearest = np.empty(len(points))
    chunk = max(1, 2_000_000 // len(segments))
    for first in range(0, len(points), chunk):
        block = points[first:first + chunk, None, :]
        t = np.clip(((block - start) * along).sum(axis=2) / length2, 0.0, 1.0)
        foot = start + t[..., None] * along
        nearest[first:first + chunk] = np.sqrt(((block - foot) ** 2).sum(axis=2)).min(axis=1)
    return nearest


def trapezoids(polygon, dbu):
    """Horizontal trapezoids of a polygon as rows (y0, height, xl0, dxl, w0, dw) in um."""
    rows = []
    for piece in polygon.decompose_trapezoids():
        points = [(point.x * dbu, point.y * dbu) for point in piece.each_point()]
        low = min(y for _, y in points)
        high = max(y for _, y in points)
        bottom = [x for x, y in points if y == low]
        top = [x for x, y in points if y == high]
        rows.append((low, high - low, min(bottom), min(top) - min(bottom),
                     max(bottom) - min(bottom),
                     (max(top) - min(top)) - (max(bottom) - min(bottom))))
    return np.array(rows)


def farthest(polygon, segments, dbu):
    """Largest distance of a point of the polygon to the ties, and that point.

    Branch and bound over boxes in the unit square of each trapezoid. A box
    maps to a convex quadrilateral, and the distance is 1-Lipschitz, so the
    distance at its centre plus its radius bounds every point in it.
    """
    pieces = trapezoids(polygon, dbu)
    steps_u = np.maximum(1, np.ceil(np.maximum(pieces[:, 4], pieces[:, 4] + pieces[:, 5]) / FIRST_STEP))
    steps_v = np.maximum(1, np.ceil(pieces[:, 1] / FIRST_STEP))
    owner, u, v, du, dv = [], [], [], [], []
    for index, (count_u, count_v) in enumerate(zip(steps_u.astype(int), steps_v.astype(int))):
        grid_u, grid_v = np.meshgrid(np.arange(count_u) / count_u, np.arange(count_v) / count_v)
        owner.append(np.full(grid_u.size, index))
        u.append(grid_u.ravel())
        v.append(grid_v.ravel())
        du.append(np.full(grid_u.size, 1.0 / count_u))
        dv.append(np.full(grid_u.size, 1.0 / count_v))
    owner, u, v, du, dv = (np.concatenate(part) for part in (owner, u, v, du, dv))

    def place(rows, at_u, at_v):
        y0, height, xl0, dxl, w0, dw = rows.T
        return np.column_stack((xl0 + at_v * dxl + at_u * (w0 + at_v * dw), y0 + at_v * height))

    best, where = -1.0, None
    while owner.size:
        rows = pieces[owner]
        centre = place(rows, u + du / 2, v + dv / 2)
        corners = [place(rows, u + su * du, v + sv * dv) for su in (0, 1) for sv in (0, 1)]
        radius = np.max([np.hypot(*(corner - centre).T) for corner in corners], axis=0)
        candidates = np.vstack([centre] + corners)
        reach = tie_distance(candidates, segments)
        if reach.max() > best:
            best, where = float(reach.max()), tuple(candidates[reach.argmax()])
        keep = reach[:owner.size] + radius > best + FARTHEST_TOLERANCE
        owner, u, v, du, dv = owner[keep], u[keep], v[keep], du[keep] / 2, dv[keep] / 2
        owner = np.tile(owner, 4)
        u = np.concatenate([u, u + du, u, u + du])
        v = np.concatenate([v, v, v + dv, v + dv])
        du, dv = np.tile(du, 4), np.tile(dv, 4)
    return best, where


def latchup(layout, cell):
    dbu = layout.dbu
    activ = shapes(layout, cell, "Activ")
    psd = shapes(layout, cell, "pSD")
    pwell = kdb.Region(cell.bbox()) - shapes(layout, cell, "NWell") - shapes(layout, cell, "PWell.block")
    nplus = list(((activ - psd - shapes(layout, cell, "nSD.block")) & pwell).each_merged())
    ties = ((activ & psd) & pwell).overlapping(shapes(layout, cell, "Cont"))

    if not nplus:
        return Finding("LU.b", 0, None, "no N+ outside NWell")
    if ties.is_empty():
        places = [(polygon.bbox().center().x * dbu, polygon.bbox().center().y * dbu) for polygon in nplus]
        return Finding("LU.b", len(nplus), math.inf, "no contacted substrate tie", places)

    # Farthest point of each N+ shape
    segments = np.array([(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)
                         for edge in ties.edges().each()], dtype=float) * dbu
    worst, places = 0.0, []
    for polygon in nplus:
        distance, where = farthest(polygon, segments, dbu)
        worst = max(worst, distance)
        if distance > LU_B_REACH:
            places.append(where)
    return Finding("LU.b", len(places), worst, "", places)


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

def wide_spacing(layout, cell, rule, layer, width, run, space):
    dbu = layout.dbu
    metal = shapes(layout, cell, layer)
    lines = metal - shapes(layout, cell, "IND") if layer == "TopMetal2" else metal
    half = round(width / 2 / dbu)
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return Finding(rule, 0, None, f"no {layer} line wider than {width:g} um")

    min_run = round((run + 0.001) / dbu)

    def facing(limit):
        return metal.separation_check(wide, round(limit / dbu), False, kdb.Metrics.Euclidian,
                                      None, min_run, None, False)

    hits = list(facing(space).each())
    near = list(facing(WORST_WINDOW * space).each())
    spaces = [pair.distance() * dbu for pair in hits + near]
    places = [(pair.bbox().center().x * dbu, pair.bbox().center().y * dbu) for pair in hits]
    if not spaces:
        return Finding(rule, 0, None, f"no neighbour within {WORST_WINDOW * space:g} um "
                                      f"of a wide {layer} line over a run above {run:g} um")
    return Finding(rule, len(hits), min(spaces), "", places)


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def check(path):
    """Cell name and findings of every rule for one layout file."""
    layout, cell = load(path)
    for name in ("Activ", "Metal1"):
        if shapes(layout, cell, name).is_empty():
            layer, datatype = LAYERS[name]
            raise KitRuleError(f"{path}: cell {cell.name} holds no {name} ({layer}/{datatype}), "
                               f"so a core cell has nothing to measure")
    # The kit's PWell leaves a 1 nm gap along DigiSub edges, which is not derived here.
    if not shapes(layout, cell, "DigiSub").is_empty():
        raise KitRuleError(f"{path}: cell {cell.name} draws DigiSub, which this check does not model")

    findings = [latchup(layout, cell)]
    for rule, layer, width, run, space in WIDE_RULES:
        findings.append(wide_spacing(layout, cell, rule, layer, width, run, space))
    return cell.name, findings


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("usage: python3 -m keiva.kitrules LAYOUT.gds ...", file=sys.stderr)
        return 2

    status = 0
    for path in paths:
        try:
            name, findings = check(path)
        except KitRuleError as error:
            print(f"kitrules: {error}", file=sys.stderr)
            status = 2
            continue
        for finding in findings:
            print(finding.line(name))
            for x, y in finding.places[:PLACES_SHOWN]:
                print(f"    at x={x:.3f} y={y:.3f} um")
            if len(finding.places) > PLACES_SHOWN:
                print(f"    and {len(finding.places) - PLACES_SHOWN} more")
            if finding.violations:
                status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
