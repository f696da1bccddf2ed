import sys

import klayout.db as db


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: gdscells.py GDS")
    layout = db.Layout()
    layout.read(argv[1])
    for cell in layout.each_cell():
        print(cell.name)


if __name__ == "__main__":
    main(sys.argv)
