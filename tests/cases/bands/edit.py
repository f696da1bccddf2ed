"""A copy of a guard slice's GDS with its bands changed, for the band check's tests.

    edit.py IN OUT CELL contacts   no contact in the p-tap band
    edit.py IN OUT CELL shift      every band shape 1 um higher
    edit.py IN OUT CELL vias       no Via1 over the n-tap band, so it reaches no rail
"""

import sys

import klayout.db as db

BAND_LAYERS = ((31, 0), (1, 0), (14, 0), (6, 0), (8, 0))


def main(argv):
    source, target, name, change = argv[1:5]
    layout = db.Layout()
    layout.read(source)
    cell = layout.cell(name)
    dbu = layout.dbu
    if change == "contacts":
        index = layout.find_layer(6, 0)
        band = db.Box(round(-1 / dbu), round(64 / dbu), round(11 / dbu), round(141 / dbu))
        doomed = [shape for shape in cell.shapes(index).each() if shape.bbox().inside(band)]
        for shape in doomed:
            cell.shapes(index).erase(shape)
    elif change == "shift":
        up = db.Trans(0, round(1 / dbu))
        band = db.Box(round(-1 / dbu), round(-1 / dbu), round(11 / dbu), round(141 / dbu))
        for pair in BAND_LAYERS:
            index = layout.find_layer(*pair)
            if index is None:
                continue
            for shape in list(cell.shapes(index).each()):
                if shape.bbox().inside(band):
                    shape.transform(up)
    elif change == "vias":
        index = layout.find_layer(19, 0)
        band = db.Box(round(-1 / dbu), round(-1 / dbu), round(11 / dbu), round(62 / dbu))
        doomed = [shape for shape in cell.shapes(index).each() if shape.bbox().inside(band)]
        for shape in doomed:
            cell.shapes(index).erase(shape)
    else:
        raise SystemExit(f"unknown change {change}")
    layout.write(target)


if __name__ == "__main__":
    main(sys.argv)
