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


# the wiring from a band's Metal1 up to the rails, and the text layers of the rails' labels
WIRING = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0)]
LABELS = {(30, 0): (30, 25)}

# the net each band's Metal1 must be on
BAND_NETS = {"ntap": "VDDH", "ptap": "IOVSS"}


def band_nets(gds, top_name, slice_name, width, reference):
    """The net of each band of every placed guard slice, probed on its Metal1 in the
    middle of the slice, in the connectivity of the whole layout below the top cell."""
    layout, top = read_cell(gds, top_name)
    if layout.cell(slice_name) is None:
        raise BandError(f"{gds}: no cell {slice_name}")
    placements = []
    if top_name == slice_name:
        placements.append(("", db.DCplxTrans()))
    else:
        for instance in top.each_inst():
            if instance.cell.name == slice_name:
                placements.append((f"at x = {instance.dcplx_trans.disp.x:g}", instance.dcplx_trans))
    if not placements:
        raise BandError(f"{gds}: {top_name} places no {slice_name}")
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = []
    for pair in WIRING:
        index = layout.find_layer(*pair)
        if index is None:
            raise BandError(f"{gds}: no shapes on layer {pair[0]}/{pair[1]}")
        regions.append(netlist.make_layer(index, f"layer_{pair[0]}_{pair[1]}"))
    for region in regions:
        netlist.connect(region)
    for lower, upper in zip(regions, regions[1:]):
        netlist.connect(lower, upper)
    for pair, text in LABELS.items():
        index = layout.find_layer(*text)
        if index is None:
            raise BandError(f"{gds}: no labels on layer {text[0]}/{text[1]}")
        labels = netlist.make_text_layer(index, f"text_{text[0]}_{text[1]}")
        netlist.connect(regions[WIRING.index(pair)], labels)
    netlist.extract_netlist()
    found = []
    for where, trans in placements:
        for kind, low, high in bands(reference):
            point = trans * db.DPoint(width / 2.0, (low + high) / 2.0)
            net = netlist.probe_net(regions[0], point)
            name = "" if net is None else (net.name or net.expanded_name())
            found.append((where, kind, low, high, name))
    return found


def net_misses(found):
    misses = []
    for where, kind, low, high, name in found:
        if name != BAND_NETS[kind]:
            place = f" {where}" if where else ""
            misses.append(f"{kind} band {low:g} to {high:g}{place} is on {name or 'no net'}, not {BAND_NETS[kind]}")
    return misses


def main(argv):
    parser = argparse.ArgumentParser(description="tap bands of a guard slice against the kit's pads")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("width", type=float, help="the slice's abutment width in um")
    parser.add_argument("kit_gds")
    parser.add_argument("pads", nargs="+")
    parser.add_argument("--top", help="a cell of GDS that places the slice, whose bands' nets are checked instead")
    arguments = parser.parse_args(argv[1:])
    try:
        if arguments.top:
            kit, pad = read_cell(arguments.kit_gds, arguments.pads[0])
            reference = edges(kit, pad)["left"]
            found = band_nets(arguments.gds, arguments.top, arguments.cell, arguments.width, reference)
            misses = net_misses(found)
            what = f"every band of {len(found) // 2} placed {arguments.cell} on VDDH or IOVSS in {arguments.top}"
        else:
            misses = check(arguments.gds, arguments.cell, arguments.width, arguments.kit_gds, arguments.pads)
            misses += net_misses(band_nets(arguments.gds, arguments.cell, arguments.cell, arguments.width,
                                           edges(*read_cell(arguments.kit_gds, arguments.pads[0]))["left"]))
            what = f"both tap bands at both edges match {', '.join(arguments.pads)}, on VDDH and IOVSS"
    except BandError as error:
        print(f"band check: {error}", file=sys.stderr)
        return 2
    for miss in misses:
        print(f"FAIL {arguments.cell}: {miss}")
    if misses:
        return 1
    print(f"PASS {arguments.cell}: {what}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
