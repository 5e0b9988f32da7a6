# ----------------------------------------------------------------------------
# kitrules_layouts.py -- small layouts of known LU.b and spacing answers
# ----------------------------------------------------------------------------

import klayout.db as kdb

from keiva.kitrules import LAYERS

# Contacted tie at the origin, N+ beside it, and a narrow Metal1 strip far off,
# so that every case holds the devices and wiring a core cell must have.
TIE   = (0.0, 0.0, 2.0, 2.0)
BASE  = [
    ("Activ",  TIE),
    ("pSD",    TIE),
    ("Cont",   (0.92, 0.92, 1.08, 1.08)),
    ("Activ",  (3.0, 0.5, 4.0, 1.5)),
    ("Metal1", (-40.0, -40.0, -39.84, -39.0)),
]

NARROW = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20,
          "Metal5": 0.20, "TopMetal2": 2.0}


def write(path, boxes, base=True, cell="probe"):
    """GDS file of one cell holding boxes given as (layer name, (x0, y0, x1, y1)) in um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, box in (BASE if base else []) + list(boxes):
        top.shapes(layout.layer(*LAYERS[name])).insert(kdb.DBox(*box))
    layout.write(str(path))
    return path


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def nplus_at(distances):
    """1 um N+ squares right of the tie, each with its far edge at a distance (um)."""
    return [("Activ", (TIE[2] + far - 1.0, 0.5, TIE[2] + far, 1.5)) for far in distances]


def nplus_strip(near, far):
    """N+ strip reaching from near to far (um) right of the tie."""
    return [("Activ", (TIE[2] + near, 0.5, TIE[2] + far, 1.5))]


def nplus_diagonal(corner):
    """2 um N+ square up and right of the tie, its far corner at corner (um) in x and y."""
    x, y = TIE[2] + corner, TIE[3] + corner
    return [("Activ", (x - 2.0, y - 2.0, x, y))]


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

def wide_line(layer, width, length, spaces, run, x=100.0):
    """A wide line with narrow neighbours at the given spaces, alternating right and left.

    Every neighbour faces the line over the run, centred on its length.
    """
    boxes = [(layer, (x, 0.0, x + width, length))]
    bottom = (length - run) / 2
    for index, space in enumerate(spaces):
        if index % 2 == 0:
            left = x + width + space
        else:
            left = x - space - NARROW[layer]
        boxes.append((layer, (left, bottom, left + NARROW[layer], bottom + run)))
    return boxes


def wide_pair(layer, width, length, space, x=100.0):
    """Two wide lines side by side at a space."""
    return [(layer, (x, 0.0, x + width, length)),
            (layer, (x + width + space, 0.0, x + 2 * width + space, length))]
