import sys

import gdstk

from parts import (LAYER, TAP, IMPLANT_OVER_DIFF, box, centre, cuts, gate_bar, label, mos, mos_width, ptap,
                   resistor, snap, via)

FINGER = 3.2
LENGTH = 0.15
DIFF_SPACE = 0.27
TRACK = 0.26
GATE_GAP = 0.3
PIN_CLEAR = 0.3

# met2 bars and tracks under the fingers, bottom to top
LOWER_BAR = (0.7, 1.3)
UPPER_BAR = (1.6, 2.2)
BOTTOM_OUTER = (UPPER_BAR[1] + PIN_CLEAR, UPPER_BAR[1] + PIN_CLEAR + TRACK)
BOTTOM_INNER = (BOTTOM_OUTER[1] + GATE_GAP, BOTTOM_OUTER[1] + GATE_GAP + TRACK)
BOTTOM_BAR_Y = (BOTTOM_INNER[0] + BOTTOM_INNER[1]) / 2 - 0.165
DIFF_Y0 = BOTTOM_BAR_Y + 0.46
DIFF_Y1 = DIFF_Y0 + FINGER

# drain tracks just over the gate ends, a micron apart so that IOP and ION see little of each
# other, with IOP's bridge between them; the upper one keeps clear of the strip for the same reason
DRAIN_LOWER = (DIFF_Y1 + 0.2, DIFF_Y1 + 0.2 + TRACK)
BRIDGE = (DRAIN_LOWER[1] + 0.4, DRAIN_LOWER[1] + 0.72)
DRAIN_UPPER = (BRIDGE[1] + 0.28, BRIDGE[1] + 0.28 + TRACK)
STRIP_CLEAR = 0.6
HEIGHT = DRAIN_UPPER[1] + STRIP_CLEAR + TAP

# drains carry met1 only over this much of the finger's top and sources over the lower half,
# to keep the two apart
DRAIN_METAL = 0.5
SOURCE_METAL = FINGER / 2

# drain pins on the axis, where the tracks change places
PIN_X = 1.2
PIN_HALF = 0.25
CROSS_X = 2.1

# degeneration segments, two on each flank
RES_WIDTH = 2.85
RES_LENGTH = 1.74
RES_SPACE = 0.3

# Magic keeps a poly resistor 0.48 um from any tap and 0.525 um from n+ diffusion (poly.9, rpm.3)
RES_Y0 = 0.98
RES_TO_DIFF = 0.58
STRAP_TOP = 6.7

# groups from the axis outwards in fingers, A = M1 (IOP, GRFP, SP) and B = M2 (ION, GRFN, SN)
INNER = 0.9
GROUPS = [("dummy", 1), ("B", 2), ("A", 4), ("B", 4), ("A", 4), ("B", 4), ("A", 2), ("dummy", 1)]
PIN_WIDTH = 1.0
EDGE_CLEAR = 0.5
STRIP_JOIN = 0.5


def trimmed_mos(cell, x0, y0, width, length, fingers, spans):
    """mos, with the met1 of some columns kept only over parts of the finger.

    spans maps a column's index to the (bottom, top) pieces of its met1, measured up from y0.
    Such a column reaches the rest of its contacts through li alone, which keeps its metal away
    from the columns of the other terminal beside it.
    """
    scratch = gdstk.Cell("scratch")
    device = mos(scratch, x0, y0, width, length, fingers)
    trimmed = {device["columns"][index]: pieces for index, pieces in spans.items()}
    for polygon in scratch.polygons:
        (left, bottom), (right, top) = polygon.bounding_box()
        layer = (polygon.layer, polygon.datatype)
        pieces = next((pieces for x, pieces in trimmed.items() if abs((left + right) / 2 - x) < 0.01),
                      None)
        if pieces is not None and layer == LAYER["met1"]:
            continue
        # an mcon stays only where its piece of met1 covers it with the 0.06 um that ends need
        if pieces is not None and layer == LAYER["mcon"] and not any(
                y0 + low + 0.06 <= bottom and top <= y0 + high - 0.06 for low, high in pieces):
            continue
        cell.add(polygon)
    for x, pieces in trimmed.items():
        for low, high in pieces:
            box(cell, "met1", x - 0.115, y0 + low, x + 0.115, y0 + high)
    return device


def via_cut(cell, x, y):
    box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via_column(cell, x, span):
    """Met1 strip 0.26 wide with vias down the middle of a met2 track."""
    box(cell, "met1", x - 0.13, span[0] - 0.02, x + 0.13, span[1] + 0.02)
    cuts(cell, "via", x - 0.075, span[0] + 0.055, x + 0.075, span[1] - 0.055)


def gate_tap(cell, x, bar_y, track):
    """Contact on a gate bar at x, stacked under its own track or strapped to the next one."""
    middle = bar_y + 0.165
    box(cell, "met1", x - 0.16, middle - 0.13, x + 0.16, middle + 0.13)
    box(cell, "mcon", x - 0.085, middle - 0.085, x + 0.085, middle + 0.085)
    target = centre(track)
    if abs(target - middle) > 0.01:
        box(cell, "met1", x - 0.13, min(middle, target - 0.16), x + 0.13, max(middle, target + 0.16))
    via_cut(cell, x, target)


def crossover_end(side, lower):
    """Where a track stops at the axis crossover; the lower-left net crosses in met2."""
    if lower:
        return 0.3 if side < 0 else 0.44
    return -0.44 if side < 0 else -0.3


def crossover(cell, lower, upper):
    """Swap two tracks at x = 0: a met2 step for one net, a met1 bridge under it for the other."""
    box(cell, "met2", -0.3, lower[0], 0.3, upper[1])
    via_column(cell, 0.6, lower)
    via_column(cell, -0.6, upper)
    box(cell, "met1", -0.76, lower[0] - 0.02, 0.76, lower[1] + 0.02)
    box(cell, "met1", -0.76, lower[0] - 0.02, -0.44, upper[1] + 0.02)


def draw_half(cell, side, reach):
    """One side of the array, x mirrored by side (-1 left, +1 right), with A and B swapping
    tracks from one side to the other. Returns the outer edge of the diffusion."""
    own, other = ("A", "B") if side < 0 else ("B", "A")
    drain_track = {own: DRAIN_UPPER, other: DRAIN_LOWER}
    source_bar = {own: LOWER_BAR, other: UPPER_BAR}
    bottom_track = {own: BOTTOM_OUTER, other: BOTTOM_INNER}

    inner = INNER
    spans = []
    for kind, fingers in GROUPS:
        width = mos_width(fingers, LENGTH)
        x0 = inner if side > 0 else -inner - width
        inner += width + DIFF_SPACE
        if kind == "dummy":
            device = mos(cell, x0, DIFF_Y0, FINGER, LENGTH, fingers)
        else:
            metal = {index: [(FINGER - DRAIN_METAL, FINGER)] if index % 2 else [(0, SOURCE_METAL)]
                     for index in range(fingers + 1)}
            device = trimmed_mos(cell, x0, DIFF_Y0, FINGER, LENGTH, fingers, metal)
        spans.append((kind, x0, device["x1"]))
        columns = device["columns"]
        gate_bar(cell, x0, device["x1"], BOTTOM_BAR_Y)

        if kind == "dummy":
            # gate and both columns go down to the bottom strip in li
            for x in columns:
                box(cell, "li", x - 0.085, TAP - 0.05, x + 0.085, DIFF_Y0)
            continue

        sources, drains = columns[0::2], columns[1::2]
        for x in sources:
            bar = source_bar[kind]
            box(cell, "met1", x - 0.13, bar[0] - 0.02, x + 0.13, DIFF_Y0)
            via_column(cell, x, bar)
            reach(side, bar, x)

        for x in drains:
            gate_tap(cell, x, BOTTOM_BAR_Y, bottom_track[kind])
            reach(side, bottom_track[kind], x)
            track = drain_track[kind]
            box(cell, "met1", x - 0.13, DIFF_Y1, x + 0.13, centre(track) + 0.16)
            via_cut(cell, x, centre(track))
            reach(side, track, x)

    # one implant and one npc strip for each side, so no narrow gaps are left between groups
    outer_x = spans[-1][1] if side < 0 else spans[-1][2]
    low, high = sorted((outer_x, spans[0][2] if side < 0 else spans[0][1]))
    box(cell, "nsdm", low - IMPLANT_OVER_DIFF, DIFF_Y0 - IMPLANT_OVER_DIFF,
        high + IMPLANT_OVER_DIFF, DIFF_Y1 + IMPLANT_OVER_DIFF)
    box(cell, "npc", low - 0.02, BOTTOM_BAR_Y - 0.02, high + 0.02, BOTTOM_BAR_Y + 0.35)
    return outer_x


def draw(lib):
    cell = lib.new_cell("row_gm")
    extents = {}

    def reach(side, track, x):
        low, high = extents.get((side, track), (x, x))
        extents[(side, track)] = (min(low, x), max(high, x))

    edges = {side: draw_half(cell, side, reach) for side in (-1, 1)}

    # degeneration on the flanks, lower heads on the lower bar and upper heads strapped to the upper
    pitch = RES_WIDTH + RES_SPACE
    first = edges[1] + RES_TO_DIFF + RES_WIDTH / 2
    top = RES_Y0 + 2 * 2.08 + RES_LENGTH
    half = RES_WIDTH / 2
    for side in (-1, 1):
        xs = sorted((side * first, side * (first + pitch)))
        for x in xs:
            lower, upper = resistor(cell, x, RES_Y0, RES_WIDTH, RES_LENGTH)
            box(cell, "met1", x - 1.2, LOWER_BAR[0], x + 1.2, LOWER_BAR[1])
            cuts(cell, "via", x - 1.115, LOWER_BAR[0] + 0.055, x + 1.115, LOWER_BAR[1] - 0.055)
            via(cell, "via", x - 0.5, upper[1] + 0.15, x + 0.5, STRAP_TOP)
            box(cell, "met2", x - 0.5, UPPER_BAR[0], x + 0.5, STRAP_TOP)
        # the implant runs down into the strip's own, since a gap under 0.38 um is a violation
        box(cell, "psdm", xs[0] - half - 0.11, TAP, xs[1] + half + 0.11, top + 0.11)
        box(cell, "npc", xs[0] - half - 0.095, RES_Y0 - 0.095, xs[1] + half + 0.095, top + 0.095)
    outer_resistor = first + pitch + half
    edge = outer_resistor + 0.11 + EDGE_CLEAR + PIN_WIDTH

    # source bars out to the resistors and gate tracks, each swapping places on the axis
    crossover(cell, LOWER_BAR, UPPER_BAR)
    crossover(cell, BOTTOM_OUTER, BOTTOM_INNER)
    for side in (-1, 1):
        end = side * (first + pitch + 1.2)
        for bar in (LOWER_BAR, UPPER_BAR):
            box(cell, "met2", end, bar[0], crossover_end(side, bar == LOWER_BAR), bar[1])
        for track in (BOTTOM_OUTER, BOTTOM_INNER):
            low, high = extents[(side, track)]
            outer = low - 0.16 if side < 0 else high + 0.16
            box(cell, "met2", outer, track[0], crossover_end(side, track == BOTTOM_OUTER), track[1])

    # each side's outer gate track leaves for its pin in met3, over the resistors
    pins = {}
    for side in (-1, 1):
        net = "GRFP" if side < 0 else "GRFN"
        low, high = extents[(side, BOTTOM_OUTER)]
        start = edges[side] - side * 0.1
        stop = side * edge
        mid = centre(BOTTOM_OUTER)
        box(cell, "met2", min(start, low if side < 0 else high), BOTTOM_OUTER[0],
            max(start, low if side < 0 else high), BOTTOM_OUTER[1])
        via(cell, "via2", min(start, start + side * 0.5), mid - 0.25, max(start, start + side * 0.5),
            mid + 0.25)
        box(cell, "met3", start, mid - 0.25, stop, mid + 0.25)
        pad = sorted((stop, stop - side * PIN_WIDTH))
        via(cell, "via2", pad[0], mid - 0.3, pad[1], mid + 0.3)
        pins[net] = [box(cell, "met2", pad[0], mid - 0.3, pad[1], mid + 0.3)]
        label(cell, net, "met2", (pad[0] + pad[1]) / 2, mid, pin=False)

    # drain tracks; IOP runs upper on the left and lower on the right, ION the other way, and
    # the right lower track reaches the IOP pin under the ION pin in met1
    low = extents[(-1, DRAIN_UPPER)][0]
    box(cell, "met2", low - 0.16, DRAIN_UPPER[0], -PIN_X, DRAIN_UPPER[1])
    high = extents[(1, DRAIN_UPPER)][1]
    box(cell, "met2", PIN_X, DRAIN_UPPER[0], high + 0.16, DRAIN_UPPER[1])
    low = extents[(-1, DRAIN_LOWER)][0]
    box(cell, "met2", low - 0.16, DRAIN_LOWER[0], PIN_X + PIN_HALF, DRAIN_LOWER[1])
    high = extents[(1, DRAIN_LOWER)][1]
    box(cell, "met2", CROSS_X - 0.16, DRAIN_LOWER[0], high + 0.16, DRAIN_LOWER[1])

    via_cut(cell, CROSS_X, centre(DRAIN_LOWER))
    box(cell, "met1", CROSS_X - 0.16, DRAIN_LOWER[0] - 0.03, CROSS_X + 0.16, BRIDGE[1])
    box(cell, "met1", -PIN_X - PIN_HALF, BRIDGE[0], CROSS_X + 0.16, BRIDGE[1])
    via(cell, "via", -PIN_X - PIN_HALF, BRIDGE[0], -PIN_X + PIN_HALF, BRIDGE[1])
    pins["IOP"] = [box(cell, "met2", -PIN_X - PIN_HALF, BRIDGE[0], -PIN_X + PIN_HALF, DRAIN_UPPER[1])]
    pins["ION"] = [box(cell, "met2", PIN_X - PIN_HALF, DRAIN_LOWER[0], PIN_X + PIN_HALF, DRAIN_UPPER[1])]
    label(cell, "IOP", "met2", -PIN_X, centre(DRAIN_UPPER), pin=False)
    label(cell, "ION", "met2", PIN_X, centre(DRAIN_UPPER), pin=False)

    right = snap(first + pitch + 1.2)
    pins["SP"] = [(-right, LOWER_BAR[0], -1.0, LOWER_BAR[1]), (1.0, UPPER_BAR[0], right, UPPER_BAR[1])]
    pins["SN"] = [(1.0, LOWER_BAR[0], right, LOWER_BAR[1]), (-right, UPPER_BAR[0], -1.0, UPPER_BAR[1])]
    label(cell, "SP", "met2", -2.0, centre(LOWER_BAR), pin=False)
    label(cell, "SN", "met2", 2.0, centre(LOWER_BAR), pin=False)

    # strips, joined in met1 at both ends
    ptap(cell, -edge, 0, edge, TAP)
    ptap(cell, -edge, HEIGHT - TAP, edge, HEIGHT)
    for side in (-1, 1):
        box(cell, "met1", side * edge, 0, side * (edge - STRIP_JOIN), HEIGHT)
    label(cell, "VSS", "met1", 0, TAP / 2, pin=False)
    return cell, pins


if __name__ == "__main__":
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    draw(library)
    library.write_gds(sys.argv[1])
