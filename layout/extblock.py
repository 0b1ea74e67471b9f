"""EXTBlock over rppd bodies"""
import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.2


def add_extblock(path):
    # Magic's rppd generator leaves out EXTBlock, which the kit's own rppd cell draws over the
    # body and heads and its decks read. Cover the body and the poly of its heads, grown by the
    # kit's SalBlock overlap of 0.2 um (Sal.c), which also covers its pSD overlap of 0.18 um.
    layout = db.Layout()
    layout.read(path)
    polyres = layout.layer(*POLYRES)
    gatpoly = layout.layer(*GATPOLY)
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(GROW_UM / layout.dbu))
    added = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        poly = db.Region(cell.shapes(gatpoly)).interacting(bodies)
        for piece in (poly + bodies).merged().each():
            cell.shapes(extblock).insert(piece.bbox().enlarged(grow, grow))
            added += 1
    if added == 0:
        sys.exit(f"extblock.py: no rppd body (PolyRes 128/0) in {path}")
    layout.write(path)
    return added


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: $PYTHON_EXE layout/extblock.py GDS")
    print(f"extblock.py: {add_extblock(sys.argv[1])} EXTBlock shapes in {sys.argv[1]}")
