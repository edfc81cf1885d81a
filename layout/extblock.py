"""Add the EXTBlock layer (111/0) over every rppd body, which magic leaves out of its GDS."""

import sys

import klayout.db as db

POLY, RESISTOR, EXTBLOCK = (5, 0), (128, 0), (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*RESISTOR)))
    block = (bodies + poly.interacting(bodies)).merged().sized(180).sized(155).sized(-155)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)
    print(f"extblock: {bodies.count()} resistor bodies in {path}")


if __name__ == "__main__":
    main(sys.argv[1])
