"""Band check of a guard slice against the kit's pad cells.

At each side edge of the slice, every tap band of the reference pads (NWell, Activ, pSD,
Metal1) must be matched: the slice's shapes on that layer, within the edge window, must
cover each of the pads' shapes in the band and stay inside the band's extent, and the
band's diffusion must carry contacts along its whole length.
"""

import argparse
import sys

import klayout.db as db

LAYERS = {"NWell": (31, 0), "Activ": (1, 0), "pSD": (14, 0), "Cont": (6, 0), "Metal1": (8, 0)}

# the bands, as the wells and implants of the pads' edges bound them: the iovdd n-tap band
# in NWell and the iovss p-tap band in pSD
BAND_LAYERS = {"ntap": "NWell", "ptap": "pSD"}

# shapes that reach this far into the cell from an edge belong to that edge
WINDOW = 0.5

# contacts along a band may be no further apart than this
CONTACT_GAP = 1.0

# the y extent of the tap bands of the pad ring; the narrow vdd and vss strips above it are
# not the guard slice's
BAND_TOP = 141.0

TOLERANCE = 0.005


class BandError(Exception):
    pass


def read_cell(gds, name):
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise BandError(f"{gds}: cannot be read: {error}")
    cell = layout.cell(name)
    if cell is None:
        raise BandError(f"{gds}: no cell {name}")
    return layout, cell


def intervals(layout, cell, layer, x0, x1):
    """Merged y intervals, in um, of a layer's shapes that overlap x0..x1 below BAND_TOP."""
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    dbu = layout.dbu
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    window = db.Region(db.Box(round(x0 / dbu), round(-10 / dbu), round(x1 / dbu), round(BAND_TOP / dbu)))
    spans = sorted((box.bottom * dbu, box.top * dbu) for box in
                   (polygon.bbox() for polygon in (region & window).each()))
    merged = []
    for low, high in spans:
        if merged and low <= merged[-1][1] + TOLERANCE:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return merged


# the pad ring's rails on Metal3 span a pad cell's whole abutment width, while its wells
# reach past it
RAIL_LAYER = (30, 0)


def abutment_width(layout, cell):
    index = layout.find_layer(*RAIL_LAYER)
    if index is None:
        raise BandError(f"cell {cell.name} has no Metal3 rails to give its width")
    box = db.Region(cell.begin_shapes_rec(index)).bbox()
    if box.empty():
        raise BandError(f"cell {cell.name} has no Metal3 rails to give its width")
    return box.right * layout.dbu


def edges(layout, cell, width=None):
    """The layers' intervals at the left and the right edge of a cell's abutment width."""
    right = width if width is not None else abutment_width(layout, cell)
    found = {}
    for side, x0, x1 in (("left", 0.0, WINDOW), ("right", right - WINDOW, right)):
        found[side] = {layer: intervals(layout, cell, layer, x0, x1) for layer in LAYERS}
    return found


# pieces of one band's well or implant closer than this are one band, as the filler
# splits its p-tap band in three
BAND_GAP = 1.0


def bands(reference):
    """Each band of a reference edge: its kind and y extent."""
    found = []
    for kind, layer in BAND_LAYERS.items():
        pieces = []
        for low, high in reference[layer]:
            if pieces and low - pieces[-1][1] <= BAND_GAP:
                pieces[-1] = (pieces[-1][0], high)
            else:
                pieces.append((low, high))
        found += [(kind, low, high) for low, high in pieces]
    if not any(kind == "ntap" for kind, _, _ in found) or not any(kind == "ptap" for kind, _, _ in found):
        raise BandError("the reference edge has no n-tap band in NWell or no p-tap band in pSD")
    return sorted(found, key=lambda band: band[1])


def inside(span, extent):
    return span[0] >= extent[0] - TOLERANCE and span[1] <= extent[1] + TOLERANCE


def covers(spans, wanted):
    return any(span[0] <= wanted[0] + TOLERANCE and span[1] >= wanted[1] - TOLERANCE for span in spans)


def compare(slice_edge, reference_edge, side, pad):
    """Misses of one slice edge against one reference edge."""
    misses = []
    for kind, low, high in bands(reference_edge):
        extent = (low, high)
        for layer in ("NWell", "Activ", "pSD", "Metal1"):
            theirs = [span for span in reference_edge[layer] if inside(span, extent)]
            ours = [span for span in slice_edge[layer] if span[1] > low and span[0] < high]
            for span in theirs:
                if not covers(ours, span):
                    misses.append(f"{side} edge, {kind} band {low:g} to {high:g}: {layer} does not cover"
                                  f" {pad}'s {span[0]:g} to {span[1]:g}")
            for span in ours:
                if not inside(span, extent):
                    misses.append(f"{side} edge, {kind} band {low:g} to {high:g}: {layer} {span[0]:g} to"
                                  f" {span[1]:g} reaches past {pad}'s band")
        diffusion = [span for span in slice_edge["Activ"] if inside(span, extent)]
        if not diffusion:
            continue
        start = min(span[0] for span in diffusion)
        stop = max(span[1] for span in diffusion)
        contacts = [span for span in slice_edge["Cont"] if inside(span, (start, stop))]
        points = [start] + [value for span in contacts for value in span] + [stop]
        gap = max(b - a for a, b in zip(points[0::2], points[1::2])) if contacts else stop - start
        if gap > CONTACT_GAP + TOLERANCE:
            misses.append(f"{side} edge, {kind} band {low:g} to {high:g}: contacts leave {gap:.2f} um of"
                          f" the diffusion bare, more than {CONTACT_GAP:g} um")
    return misses


def check(slice_gds, slice_cell, width, kit_gds, pads):
    layout, cell = read_cell(slice_gds, slice_cell)
    ours = edges(layout, cell, width)
    misses = []
    kit, _ = read_cell(kit_gds, pads[0])
    for pad in pads:
        pad_cell = kit.cell(pad)
        if pad_cell is None:
            raise BandError(f"{kit_gds}: no cell {pad}")
        theirs = edges(kit, pad_cell)
        # the slice's left edge meets a pad's right edge, and its right edge a pad's left
        misses += compare(ours["left"], theirs["right"], "left", f"{pad} (right edge)")
        misses += compare(ours["right"], theirs["left"], "right", f"{pad} (left edge)")
    return misses


def main(argv):
    parser = argparse.ArgumentParser(description="tap bands of a guard slice against the kit's pads")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("width", type=float, help="the slice's abutment width in um")
    parser.add_argument("kit_gds")
    parser.add_argument("pads", nargs="+")
    arguments = parser.parse_args(argv[1:])
    try:
        misses = check(arguments.gds, arguments.cell, arguments.width, arguments.kit_gds, arguments.pads)
    except BandError as error:
        print(f"band check: {error}", file=sys.stderr)
        return 2
    for miss in misses:
        print(f"FAIL {arguments.cell}: {miss}")
    if misses:
        return 1
    print(f"PASS {arguments.cell}: both tap bands at both edges match {', '.join(arguments.pads)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
