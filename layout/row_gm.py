import sys

import gdstk

from parts import (TAP, IMPLANT_OVER_DIFF, box, centre, cuts, gate_bar, label, mos, mos_width, ptap, resistor,
                   snap, via)

FINGER = 3.2
LENGTH = 0.15
DIFF_SPACE = 0.27
TRACK = 0.26
GATE_GAP = 0.3
DRAIN_GAP = 0.14
PIN_CLEAR = 0.3

# met2 tracks and bars, bottom to top
LOWER_BAR = (0.7, 1.3)
UPPER_BAR = (1.6, 2.2)
BOTTOM_OUTER = (UPPER_BAR[1] + PIN_CLEAR, UPPER_BAR[1] + PIN_CLEAR + TRACK)
BOTTOM_INNER = (BOTTOM_OUTER[1] + GATE_GAP, BOTTOM_OUTER[1] + GATE_GAP + TRACK)
BOTTOM_BAR_Y = (BOTTOM_INNER[0] + BOTTOM_INNER[1]) / 2 - 0.165
DIFF_Y0 = BOTTOM_BAR_Y + 0.46
DIFF_Y1 = DIFF_Y0 + FINGER
TOP_BAR_Y = DIFF_Y1 + 0.13
TOP_INNER = (TOP_BAR_Y + 0.035, TOP_BAR_Y + 0.035 + TRACK)
TOP_OUTER = (TOP_INNER[1] + GATE_GAP, TOP_INNER[1] + GATE_GAP + TRACK)
DRAIN_LOWER = (TOP_OUTER[1] + DRAIN_GAP, TOP_OUTER[1] + DRAIN_GAP + TRACK)
PIN_BAND = (DRAIN_LOWER[1] + PIN_CLEAR, DRAIN_LOWER[1] + PIN_CLEAR + 0.6)
DRAIN_UPPER = (PIN_BAND[0], PIN_BAND[0] + TRACK)
HEIGHT = PIN_BAND[1] + TAP

# degeneration segments
RES_WIDTH = 2.85
RES_LENGTH = 1.74
RES_SPACE = 0.3
RES_MIDDLE_GAP = 1.84

# Magic keeps a poly resistor 0.48 um from any tap and 0.525 um from n+ diffusion (poly.9, rpm.3)
RES_Y0 = 0.98
RES_TO_DIFF = 0.58

# groups from the resistors outwards, A = M1 and B = M2, in two-finger units
GROUPS = [("dummy", 1), ("B", 2), ("A", 4), ("B", 4), ("A", 4), ("B", 4), ("A", 2), ("dummy", 1)]
NETS = {"A": {"drain": "IOP", "gate": "GRFP", "source": "SP"},
        "B": {"drain": "ION", "gate": "GRFN", "source": "SN"}}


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
    tracks from one side to the other. Returns the outer edge."""
    own, other = ("A", "B") if side < 0 else ("B", "A")
    drain_track = {own: DRAIN_UPPER, other: DRAIN_LOWER}
    source_bar = {own: LOWER_BAR, other: UPPER_BAR}
    top_track = {own: TOP_INNER, other: TOP_OUTER}
    bottom_track = {own: BOTTOM_OUTER, other: BOTTOM_INNER}

    inner = RES_MIDDLE_GAP / 2 + 2 * RES_WIDTH + RES_SPACE + RES_TO_DIFF
    spans = []
    for kind, fingers in GROUPS:
        width = mos_width(fingers, LENGTH)
        x0 = inner if side > 0 else -inner - width
        inner += width + DIFF_SPACE
        device = mos(cell, x0, DIFF_Y0, FINGER, LENGTH, fingers)
        spans.append((kind, x0, device["x1"]))
        columns = device["columns"]
        gate_bar(cell, x0, device["x1"], BOTTOM_BAR_Y)

        if kind == "dummy":
            # gate and both columns go down to the bottom strip in li
            for x in columns:
                box(cell, "li", x - 0.085, TAP - 0.05, x + 0.085, DIFF_Y0)
            continue

        nets = NETS[kind]
        gate_bar(cell, x0, device["x1"], TOP_BAR_Y)
        sources, drains = columns[0::2], columns[1::2]

        for x in sources:
            gate_tap(cell, x, TOP_BAR_Y, top_track[kind])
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
    units = [span for span in spans if span[0] != "dummy"]
    low = min(span[1] for span in units)
    high = max(span[2] for span in units)
    box(cell, "npc", low - 0.02, TOP_BAR_Y - 0.02, high + 0.02, TOP_BAR_Y + 0.35)
    return outer_x


def draw(lib):
    cell = lib.new_cell("row_gm")
    extents = {}

    def reach(side, track, x):
        low, high = extents.get((side, track), (x, x))
        extents[(side, track)] = (min(low, x), max(high, x))

    edges = {side: draw_half(cell, side, reach) for side in (-1, 1)}

    # degeneration, two segments on each side of the axis, lower heads on the lower bar
    pitch = RES_WIDTH + RES_SPACE
    inner_centre = RES_MIDDLE_GAP / 2 + RES_WIDTH / 2
    top = RES_Y0 + 2 * 2.08 + RES_LENGTH
    strap_top = TOP_INNER[0] - 0.2
    for side in (-1, 1):
        xs = sorted((side * inner_centre, side * (inner_centre + pitch)))
        for x in xs:
            lower, upper = resistor(cell, x, RES_Y0, RES_WIDTH, RES_LENGTH)
            box(cell, "met1", x - 1.2, LOWER_BAR[0], x + 1.2, LOWER_BAR[1])
            cuts(cell, "via", x - 1.115, LOWER_BAR[0] + 0.055, x + 1.115, LOWER_BAR[1] - 0.055)
            via(cell, "via", x - 0.5, upper[1] + 0.15, x + 0.5, strap_top)
            box(cell, "met2", x - 0.5, UPPER_BAR[0], x + 0.5, strap_top)
        half = RES_WIDTH / 2
        # the implant runs down into the strip's own, since a gap under 0.38 um is a violation
        box(cell, "psdm", xs[0] - half - 0.11, TAP, xs[1] + half + 0.11, top + 0.11)
        box(cell, "npc", xs[0] - half - 0.095, RES_Y0 - 0.095, xs[1] + half + 0.095, top + 0.095)

    # crossovers, so that each net runs on the inner track on one side and the outer on the other
    crossover(cell, LOWER_BAR, UPPER_BAR)
    crossover(cell, TOP_INNER, TOP_OUTER)

    # source bars, SP lower on the left and upper on the right
    for side in (-1, 1):
        end = edges[side] + side * 0.1
        for bar in (LOWER_BAR, UPPER_BAR):
            box(cell, "met2", end, bar[0], crossover_end(side, bar == LOWER_BAR), bar[1])

    # gate columns at the ends, the outer one on the net of that end's pin
    pins = {}
    for side in (-1, 1):
        own, other = ("GRFP", "GRFN") if side < 0 else ("GRFN", "GRFP")
        inner_column = edges[side] + side * 0.33
        outer_column = inner_column + side * 0.46
        for column, top_track, bottom_track in ((outer_column, TOP_INNER, BOTTOM_OUTER),
                                                (inner_column, TOP_OUTER, BOTTOM_INNER)):
            box(cell, "met1", column - 0.16, centre(bottom_track) - 0.16,
                column + 0.16, centre(top_track) + 0.16)
            via_cut(cell, column, centre(bottom_track))
            via_cut(cell, column, centre(top_track))
            box(cell, "met2", column + side * 0.16, top_track[0],
                crossover_end(side, top_track == TOP_INNER), top_track[1])
            low, high = extents[(side, bottom_track)]
            box(cell, "met2", column + side * 0.16, bottom_track[0],
                high + 0.16 if side < 0 else low - 0.16, bottom_track[1])
        pin_x = outer_column - side * 0.16
        middle = (DIFF_Y0 + DIFF_Y1) / 2
        pins[own] = [box(cell, "met2", pin_x + side * 1.0, middle - 0.3, pin_x, middle + 0.3)]
        cuts(cell, "via", outer_column - 0.075, middle - 0.245, outer_column + 0.075, middle + 0.245)
        label(cell, own, "met2", pin_x + side * 0.5, middle, pin=False)

    # drain tracks, IOP upper on the left and lower on the right, into the pins at the axis
    pins["IOP"] = [box(cell, "met2", -1.3, PIN_BAND[0], -0.3, PIN_BAND[1])]
    pins["ION"] = [box(cell, "met2", 0.3, PIN_BAND[0], 1.3, PIN_BAND[1])]
    low = extents[(-1, DRAIN_UPPER)][0]
    box(cell, "met2", low - 0.16, DRAIN_UPPER[0], -0.3, DRAIN_UPPER[1])
    high = extents[(1, DRAIN_UPPER)][1]
    box(cell, "met2", 0.3, DRAIN_UPPER[0], high + 0.16, DRAIN_UPPER[1])
    riser = 0.8
    low = extents[(-1, DRAIN_LOWER)][0]
    box(cell, "met2", low - 0.16, DRAIN_LOWER[0], riser + 0.13, DRAIN_LOWER[1])
    box(cell, "met2", riser - 0.13, DRAIN_LOWER[0], riser + 0.13, PIN_BAND[0] + 0.05)
    start = 1.55
    high = extents[(1, DRAIN_LOWER)][1]
    box(cell, "met2", start - 0.16, DRAIN_LOWER[0], high + 0.16, DRAIN_LOWER[1])

    # IOP from the right passes under the ION riser in met1
    bridge = (DRAIN_LOWER[1] + 0.08, PIN_BAND[0] - 0.02)
    via_cut(cell, start, centre(DRAIN_LOWER))
    box(cell, "met1", start - 0.16, DRAIN_LOWER[0], start + 0.16, bridge[1])
    box(cell, "met1", -riser - 0.16, bridge[0], start + 0.16, bridge[1])
    box(cell, "met1", -riser - 0.16, bridge[0], -riser + 0.16, PIN_BAND[0] + 0.29)
    via_cut(cell, -riser, PIN_BAND[0] + 0.13)
    label(cell, "IOP", "met2", -riser, PIN_BAND[1] - 0.15, pin=False)
    label(cell, "ION", "met2", riser, PIN_BAND[1] - 0.15, pin=False)

    left = snap(edges[-1] - 0.1)
    right = snap(edges[1] + 0.1)
    pins["SP"] = [(left, LOWER_BAR[0], -1.0, LOWER_BAR[1]), (1.0, UPPER_BAR[0], right, UPPER_BAR[1])]
    pins["SN"] = [(1.0, LOWER_BAR[0], right, LOWER_BAR[1]), (left, UPPER_BAR[0], -1.0, UPPER_BAR[1])]
    label(cell, "SP", "met2", -2.0, centre(LOWER_BAR), pin=False)
    label(cell, "SN", "met2", 2.0, centre(LOWER_BAR), pin=False)

    # strips
    x0 = pins["GRFP"][0][0]
    x1 = pins["GRFN"][0][2]
    ptap(cell, x0, 0, x1, TAP)
    ptap(cell, x0, HEIGHT - TAP, x1, HEIGHT)
    label(cell, "VSS", "met1", 0, TAP / 2, pin=False)
    return cell, pins


if __name__ == "__main__":
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    draw(library)
    library.write_gds(sys.argv[1])
