import sys

import gdstk

from parts import (TAP, COLUMN_HALF, CONTACT, DIFF_END, box, column, gate_bar, label, mos, mos_width,
                   ptap, snap, via, via_stack)
from row_gm import trimmed_mos

WIDTH = 9.0
LENGTH = 0.15
FINGERS = 4
SPAN = mos_width(FINGERS, LENGTH)
DUMMY_SPAN = mos_width(1, LENGTH)

# x plan, mirrored about the axis
HALF_GAP = 0.6
LANDING = 3.2
CROSS = 0.25
DUMMY_X0 = 3.83
CONNECTOR = DUMMY_X0 + DUMMY_SPAN - DIFF_END - CONTACT / 2
RING_IN = DUMMY_X0 + DUMMY_SPAN + 0.42
RING = 0.5
RING_OUT = RING_IN + RING

BAR = 0.33
BAR_OFFSET = 0.34
DUMMY_BAR_OFFSET = 0.13
PAD = 0.32
LI_HALF = CONTACT / 2
JOG = 0.23
SPACE = 0.15
PIN_SPACE = 0.31
PIN_HEIGHT = 0.6
SHIELD = 0.32
SHIELD_GAP = 0.25
BAR_HEIGHT = 0.5
BAR_GAP = 0.3
SOURCE_PIN_WIDTH = 1.2
STRAP_END = LANDING - PAD / 2 - SPACE

# drains carry met1 only at the ends of their fingers, and reach the bars at the top on met3
# risers over their own columns, with a via stack at each end
DRAIN_METAL = 0.5
STACK = 0.4
FINGER_STACK = 0.34
RISER = 0.3

# the source bus keeps this far from the ring, which would otherwise load IOP and ION
SOURCE_CLEAR = 0.4

# fingers that take GLOP from the bar below, counted from the left
LOWER_BOTTOM = {0, 1, 4, 5}
UPPER_BOTTOM = {2, 3, 6, 7}


def pad(cell, x, y0):
    via(cell, "via", x - PAD / 2, y0, x + PAD / 2, y0 + PAD)


def dummy(cell, x0, y0, tap_y):
    device = mos(cell, x0, y0, WIDTH, LENGTH, 1)
    first, last = device["columns"]
    if tap_y < y0:
        gate_bar(cell, first, last, y0 - DUMMY_BAR_OFFSET - BAR)
        low, high = tap_y, y0
    else:
        gate_bar(cell, first, last, y0 + WIDTH + DUMMY_BAR_OFFSET)
        low, high = y0 + WIDTH, tap_y
    for x in (first, last):
        box(cell, "li", x - LI_HALF, low, x + LI_HALF, high)
        column(cell, x, low, high)


def sub_row(cell, y0, bottom_fingers, tap_y):
    """Two four-finger diffusions and the end dummies, GLOP bar below and GLON bar above."""
    ends = [(0, DRAIN_METAL), (WIDTH - DRAIN_METAL, WIDTH)]
    left = trimmed_mos(cell, -HALF_GAP - SPAN, y0, WIDTH, LENGTH, FINGERS, {1: ends, 3: ends})
    right = trimmed_mos(cell, HALF_GAP, y0, WIDTH, LENGTH, FINGERS, {1: ends, 3: ends})
    gates = left["gates"] + right["gates"]
    top = y0 + WIDTH

    for index, (x0, x1) in enumerate(gates):
        if index in bottom_fingers:
            box(cell, "poly", x0, y0 - BAR_OFFSET, x1, y0)
        else:
            box(cell, "poly", x0, top, x1, top + BAR_OFFSET)

    # both bars cross all four drain columns, so each LO line sees OUTP and OUTN alike
    lower = y0 - BAR_OFFSET - BAR
    upper = top + BAR_OFFSET
    gate_bar(cell, -LANDING - PAD / 2, gates[-1][1], lower)
    gate_bar(cell, gates[0][0], LANDING + PAD / 2, upper)
    for x in (-LANDING, 0.0):
        via_stack(cell, x, lower + BAR / 2, "li", "met2", PAD, PAD)
    for x in (0.0, LANDING):
        via_stack(cell, x, upper + BAR / 2, "li", "met2", PAD, PAD)
    box(cell, "met2", -LANDING - PAD / 2, lower, STRAP_END, lower + BAR)
    box(cell, "met2", -STRAP_END, upper, LANDING + PAD / 2, upper + BAR)

    dummy(cell, -DUMMY_X0 - DUMMY_SPAN, y0, tap_y)
    dummy(cell, DUMMY_X0, y0, tap_y)
    return left["columns"] + right["columns"], lower, upper


def draw(lib):
    cell = gdstk.Cell("row_quad")

    # y plan, bottom up
    source_bus = (TAP + SOURCE_CLEAR, TAP + SOURCE_CLEAR + PIN_HEIGHT)
    lower_row = snap(source_bus[1] + PIN_SPACE + BAR + BAR_OFFSET)
    lower_top = lower_row + WIDTH
    stack = (lower_top + BAR_OFFSET + BAR + 0.14, lower_top + BAR_OFFSET + BAR + 0.14 + STACK)
    jog = (stack[0], stack[0] + JOG)
    iop_bus = (stack[1] + 0.14, stack[1] + 0.14 + PAD)
    ion_bus = (iop_bus[1] + SPACE, iop_bus[1] + SPACE + PAD)

    # the ION bus keeps the same gap to the GLOP strap above it as the IOP bus keeps to the
    # GLON strap below, so that the two LO lines load IOP and ION alike
    strap_gap = iop_bus[0] - (lower_top + BAR_OFFSET + BAR)
    upper_row = snap(ion_bus[1] + strap_gap + BAR + BAR_OFFSET)
    upper_top = upper_row + WIDTH

    # a VSS shield over the GLON strap, which would otherwise load the lower output bar more
    # than the upper one
    shield = (upper_top + BAR_OFFSET + BAR + SHIELD_GAP, upper_top + BAR_OFFSET + BAR + SHIELD_GAP + SHIELD)
    # VCMO runs between the output bars, so that it loads both alike and keeps them apart
    bars = {}
    y = shield[1] + SHIELD_GAP
    for net in ("OUTP", "VCMO", "OUTN"):
        bars[net] = (y, y + BAR_HEIGHT)
        y += BAR_HEIGHT + BAR_GAP
    top_strip = snap(bars["OUTN"][1] + SHIELD_GAP)
    height = top_strip + TAP

    # ring, tight round the quad, and the shield between its sides
    ptap(cell, -RING_OUT, 0, RING_OUT, TAP)
    ptap(cell, -RING_OUT, top_strip, RING_OUT, height)
    for x0 in (-RING_OUT, RING_IN):
        # contacts stop short of the corners, where the strips' own arrays would collide
        ptap(cell, x0, TAP + 0.2, x0 + RING, top_strip - 0.2)
        for layer in ("tap", "li", "met1"):
            box(cell, layer, x0, 0, x0 + RING, height)
        via(cell, "via", x0, shield[0], x0 + RING, shield[1])
    box(cell, "met2", -RING_OUT, shield[0], RING_OUT, shield[1])

    columns, lower_bar1, upper_bar1 = sub_row(cell, lower_row, LOWER_BOTTOM, TAP / 2)
    _, lower_bar2, upper_bar2 = sub_row(cell, upper_row, UPPER_BOTTOM, height - TAP / 2)
    sources = [columns[index] for index in (0, 2, 4, 5, 7, 9)]
    outp = [columns[1], columns[8]]
    outn = [columns[3], columns[6]]
    inner = columns[5]

    # lower sub-row sources down to the IOP and ION buses
    for x in sources:
        column(cell, x, source_bus[0], lower_row)
    pins = {}
    for net, sign in (("IOP", -1), ("ION", 1)):
        near, far = sign * (inner - COLUMN_HALF), sign * (columns[9] + COLUMN_HALF)
        box(cell, "met1", near, source_bus[0], far, source_bus[1])
        pin = (near, source_bus[0], near + sign * SOURCE_PIN_WIDTH, source_bus[1])
        via(cell, "via", *pin)
        pins[net] = [box(cell, "met2", *pin)]
        label(cell, net, "met1", sign * columns[7], sum(source_bus) / 2, pin=False)

    # output bars: the upper drains come up in met1, the lower ones on met3 risers
    for net, xs in (("OUTP", outp), ("OUTN", outn)):
        y0, y1 = bars[net]
        box(cell, "met2", -RING_OUT, y0, RING_OUT, y1)
        for x in xs:
            column(cell, x, upper_top, y1)
            via(cell, "via", x - STACK / 2, y0, x + STACK / 2, y1)
            column(cell, x, lower_top, stack[1])
            via_stack(cell, x, sum(stack) / 2, "met1", "met3", STACK, STACK)
            for row in (lower_row, upper_row):
                via_stack(cell, x, row + DRAIN_METAL / 2, "met1", "met3", FINGER_STACK, DRAIN_METAL)
            box(cell, "met3", x - RISER / 2, lower_row, x + RISER / 2, y1)
            via(cell, "via2", x - STACK / 2, y0, x + STACK / 2, y1)
        pins[net] = [(-RING_OUT, y0, RING_OUT, y1)]
        label(cell, net, "met2", 0, (y0 + y1) / 2, pin=False)

    # upper sub-row sources cross over to the lower sub-row's inner columns
    for sign in (-1, 1):
        column(cell, sign * inner, lower_top, jog[1])
        box(cell, "met1", sign * (inner + COLUMN_HALF), jog[0], sign * (CROSS - COLUMN_HALF),
            jog[1])
    for x in sources[:3]:
        column(cell, x, ion_bus[0] + PAD / 2, upper_row)
        pad(cell, x, ion_bus[0])
    for x in sources[3:]:
        column(cell, x, iop_bus[0] + PAD / 2, upper_row)
        pad(cell, x, iop_bus[0])
    column(cell, CROSS, jog[0], ion_bus[0] + PAD / 2)
    pad(cell, CROSS, ion_bus[0])
    column(cell, -CROSS, jog[0], iop_bus[0] + PAD / 2)
    pad(cell, -CROSS, iop_bus[0])
    box(cell, "met2", sources[0] - PAD / 2, ion_bus[0], CROSS + PAD / 2, ion_bus[1])
    box(cell, "met2", -CROSS - PAD / 2, iop_bus[0], sources[-1] + PAD / 2, iop_bus[1])

    # LO connectors run over the dummies the full height of both sub-rows, away from the outer
    # source columns, and leave through the ring level with the lowest bar
    top_bar = max(upper_bar2, lower_bar2) + BAR
    for net, sign, first, second in (("GLOP", -1, lower_bar1, lower_bar2),
                                      ("GLON", 1, upper_bar1, upper_bar2)):
        x = sign * CONNECTOR
        outer = x + sign * PAD / 2
        for y in (first, second):
            box(cell, "met2", sign * LANDING, y, outer, y + BAR)
        box(cell, "met2", x - PAD / 2, lower_bar1, x + PAD / 2, top_bar)
        x0, x1 = sorted((x, sign * RING_OUT))
        pins[net] = [box(cell, "met2", x0, lower_bar1, x1, lower_bar1 + BAR)]
        label(cell, net, "met2", x, (first + second + BAR) / 2, pin=False)

    pins["VCMO"] = [(-RING_OUT, bars["VCMO"][0], RING_OUT, bars["VCMO"][1])]
    pins["VDD"] = [(-RING_OUT, top_strip, RING_OUT, height)]
    pins["VSS"] = [(-RING_OUT, 0, -RING_IN, height)]
    label(cell, "VSS", "met1", 0, TAP / 2, pin=False)
    lib.add(cell)
    return cell, pins


if __name__ == "__main__":
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    row, row_pins = draw(library)
    library.write_gds(sys.argv[1])
    for net, rectangles in sorted(row_pins.items()):
        print(net, rectangles)
