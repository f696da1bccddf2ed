"""Bounding box of one cell of a GDS file, in um, as x0 y0 x1 y1."""

import sys

import klayout.db as db


def bbox(gds, cell):
    layout = db.Layout()
    layout.read(gds)
    found = layout.cell(cell)
    if found is None:
        raise SystemExit(f"{gds}: no cell {cell}")
    box = found.dbbox()
    if box.empty():
        raise SystemExit(f"{gds}: cell {cell} is empty")
    return box.left, box.bottom, box.right, box.top


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: bbox.py GDS CELL")
    print(" ".join(f"{value:.3f}" for value in bbox(argv[1], argv[2])))


if __name__ == "__main__":
    main(sys.argv)
