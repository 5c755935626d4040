# ---------------------------------------------------------------------------
# extblock.py   EXTBlock over the rppd bodies that Magic writes
# ---------------------------------------------------------------------------

import sys

import klayout.db as db

POLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)
ENCLOSURE = 0.18      # um of EXTBlock around the resistor's GatPoly (Rppd.d)
JOIN = 0.16           # um, closes the gaps between the segments of one rppd (EXTB.b)


def main(path):
    layout = db.Layout()
    layout.read(path)
    poly, body, block = (layout.layer(*pair) for pair in (POLY, POLYRES, EXTBLOCK))
    grow, join = round(ENCLOSURE / layout.dbu), round(JOIN / layout.dbu)
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(body))
        if bodies.is_empty() or not cell.shapes(block).is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(bodies)
        cell.shapes(block).insert((heads + bodies).merged().sized(grow + join).sized(-join))
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
