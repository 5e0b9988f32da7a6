# ----------------------------------------------------------------------------
# extblock.py -- EXTBlock over every rppd body of a Magic GDS
# ----------------------------------------------------------------------------
"""Magic writes rppd without the EXTBlock layer (111/0) that the kit's decks
need to see a resistor. This copies every PolyRes (128/0) shape onto EXTBlock,
in place: python3 layout/extblock.py CELL.gds ..."""

import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    source = layout.find_layer(*POLYRES)
    if source is None:
        return 0
    target = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        for shape in cell.shapes(source).each():
            cell.shapes(target).insert(shape)
            count += 1
    layout.write(path)
    return count


if __name__ == "__main__":
    if len(sys.argv) < 2:
        print("usage: python3 layout/extblock.py CELL.gds ...", file=sys.stderr)
        sys.exit(2)
    for gds in sys.argv[1:]:
        print(f"{gds}: EXTBlock over {add_extblock(gds)} rppd bodies")
