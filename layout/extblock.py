"""Add EXTBlock over every rppd body in a GDS written by Magic, in place.

Magic's output style draws the resistor's PolyRes body and GatPoly heads but no
EXTBlock, which the kit's deck needs 0.18 um around the resistor poly (Rppd.d).
"""
import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*POLY)
    body = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(ENCLOSURE_UM / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(body))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(bodies.sized(1))
        cell.shapes(extblock).insert((bodies + heads).merged().sized(grow))
        count += bodies.count()
    if count == 0:
        sys.exit(f"{path}: no rppd body found")
    layout.write(path)
    print(f"{path}: EXTBlock added over {count} rppd bodies")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py GDS")
    add_extblock(sys.argv[1])
