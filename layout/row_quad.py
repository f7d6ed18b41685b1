import sys

import gdstk

from parts import (TAP, COLUMN_HALF, CONTACT, DIFF_END, box, column, gate_bar, label, mos,
                   mos_width, ptap, snap, via, via_stack)

WIDTH = 9.0
LENGTH = 0.15
FINGERS = 4
SPAN = mos_width(FINGERS, LENGTH)
DUMMY_SPAN = mos_width(1, LENGTH)

# x plan, mirrored about the axis
HALF_GAP = 0.6
LANDING = 3.2
CROSS = 0.25
DUMMY_X0 = 3.53
CONNECTOR = DUMMY_X0 + DUMMY_SPAN - DIFF_END - CONTACT / 2
EDGE = 4.6

BAR = 0.33
BAR_OFFSET = 0.34
DUMMY_BAR_OFFSET = 0.13
PAD = 0.32
LI_HALF = CONTACT / 2
JOG = 0.23
SPACE = 0.15
PIN_SPACE = 0.31
PIN_HEIGHT = 0.6
PIN_WIDTH = 1.0
SOURCE_PIN_WIDTH = 1.2
STRAP_END = LANDING - PAD / 2 - SPACE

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
    left = mos(cell, -HALF_GAP - SPAN, y0, WIDTH, LENGTH, FINGERS)
    right = mos(cell, HALF_GAP, y0, WIDTH, LENGTH, FINGERS)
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
    source_bus = (TAP + SPACE, TAP + SPACE + PIN_HEIGHT)
    lower_row = snap(source_bus[1] + PIN_SPACE + BAR + BAR_OFFSET)
    jog_bottom = lower_row + WIDTH + BAR_OFFSET + BAR + SPACE
    jog = (jog_bottom, jog_bottom + JOG)
    iop_bus = (jog[1] + SPACE, jog[1] + SPACE + PAD)
    ion_bus = (iop_bus[1] + SPACE, iop_bus[1] + SPACE + PAD)

    # the ION bus keeps the same gap to the GLOP strap above it as the IOP bus keeps to the
    # GLON strap below, so that the two LO lines load IOP and ION alike
    strap_gap = SPACE + JOG + SPACE
    upper_row = snap(ion_bus[1] + strap_gap + BAR + BAR_OFFSET)

    # a wide gap over the GLON strap, which otherwise loads the OUTN bus more than OUTP
    outn_bottom = upper_row + WIDTH + BAR_OFFSET + BAR + 2 * PIN_SPACE
    outn_bus = (outn_bottom, outn_bottom + PIN_HEIGHT)
    outp_bus = (outn_bus[1] + SPACE, outn_bus[1] + SPACE + PIN_HEIGHT)
    height = snap(outp_bus[1] + SPACE + TAP)

    ptap(cell, -EDGE, 0, EDGE, TAP)
    ptap(cell, -EDGE, height - TAP, EDGE, height)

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

    # drains run the full height, with stubs through the lowest bar
    for x in outp + outn:
        column(cell, x, lower_bar1, upper_row)
    for x in outp:
        column(cell, x, upper_row + WIDTH, outp_bus[1])
    for x in outn:
        column(cell, x, upper_row + WIDTH, outn_bus[1])
    box(cell, "met1", outn[0] - COLUMN_HALF, outn_bus[0], outn[1] + COLUMN_HALF, outn_bus[1])
    box(cell, "met1", outp[0] - COLUMN_HALF, outp_bus[0], outp[1] + COLUMN_HALF, outp_bus[1])
    pin_end = outn[1] + COLUMN_HALF
    outp_pin = (-pin_end, outp_bus[0], -pin_end + PIN_WIDTH, outp_bus[1])
    outn_pin = (pin_end - PIN_WIDTH, outn_bus[0], pin_end, outn_bus[1])
    via(cell, "via", *outp_pin)
    via(cell, "via", *outn_pin)
    pins["OUTP"] = [box(cell, "met2", *outp_pin)]
    pins["OUTN"] = [box(cell, "met2", *outn_pin)]
    label(cell, "OUTP", "met1", 0, sum(outp_bus) / 2, pin=False)
    label(cell, "OUTN", "met1", 0, sum(outn_bus) / 2, pin=False)

    # upper sub-row sources cross over to the lower sub-row's inner columns
    for sign in (-1, 1):
        column(cell, sign * inner, lower_row + WIDTH, jog[1])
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

    # LO connectors run over the dummies, away from the outer source columns
    for net, sign, first, second in (("GLOP", -1, lower_bar1, lower_bar2),
                                      ("GLON", 1, upper_bar1, upper_bar2)):
        x = sign * CONNECTOR
        outer = x + sign * PAD / 2
        for y in (first, second):
            box(cell, "met2", sign * LANDING, y, outer, y + BAR)
        box(cell, "met2", x - PAD / 2, first, x + PAD / 2, second + BAR)
        middle = (first + second + BAR) / 2
        pins[net] = [box(cell, "met2", outer - sign * PIN_WIDTH, middle - PIN_HEIGHT / 2, outer,
                         middle + PIN_HEIGHT / 2)]
        label(cell, net, "met2", x, middle, pin=False)

    label(cell, "VSS", "met1", 0, TAP / 2, pin=False)
    lib.add(cell)
    return cell, pins


if __name__ == "__main__":
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    row, row_pins = draw(library)
    library.write_gds(sys.argv[1])
    for net, rectangles in sorted(row_pins.items()):
        print(net, rectangles)
