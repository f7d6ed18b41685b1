import sys

import gdstk

from parts import (TAP, COLUMN_HALF, CONTACT, DIFF_END, IMPLANT_OVER_DIFF, POLY_PAST_DIFF, box, column,
                   finger_pitch, gate_bar, label, mos, mos_width, ptap, via, via_stack)

WIDTH = 7.0
LENGTH = 2.0
FINGERS = 22

# tap to diffusion, leaving room for the dummy gate ties
MARGIN = 0.62
BAR = 0.33

# the fingers of a pair of sub-rows end on one gate bar in this gap
CHANNEL = 2 * POLY_PAST_DIFF + BAR
HALF = mos_width(FINGERS, LENGTH) / 2

PIN_HEIGHT = 0.7
PIN_GAP = 0.3
VIA_PAD = 0.32
RISER = 0.4
BIAS_PAD = (0.6, 0.5)

# drain slots of the four sub-rows, bottom up: each pair of sub-rows is a common centroid on
# its own, and the second pair repeats the first, so SP and SN share one centroid in x and y
NETS = {"A": "SP", "B": "SN"}
PATTERN = ("ABBAABBAAB", "BAABBAABBA", "ABBAABBAAB", "BAABBAABBA")


def sign(value):
    return 1 if value > 0 else -1


def draw_pair(cell, y, lower_pattern, upper_pattern):
    """Two sub-rows on one gate bar, from the tap strip at y to the one above them.

    Returns the SP and SN bars over the upper fingers, the gate bar's y and the top strip's y.
    """
    lower_y = y + TAP + MARGIN
    upper_y = lower_y + WIDTH + CHANNEL
    top_tap = upper_y + WIDTH + MARGIN

    lower = mos(cell, -HALF, lower_y, WIDTH, LENGTH, FINGERS)
    upper = mos(cell, -HALF, upper_y, WIDTH, LENGTH, FINGERS)
    # one implant over both sub-rows
    box(cell, "nsdm", -HALF - IMPLANT_OVER_DIFF, lower["y1"], HALF + IMPLANT_OVER_DIFF, upper_y)
    columns = lower["columns"]
    gates = lower["gates"]
    lower_top = lower["y1"]
    upper_top = upper["y1"]

    # pin bars over the top of the upper fingers, SN above SP, short of the end dummies
    reach = columns[-2]
    sn_bar = box(cell, "met2", -reach, upper_top - PIN_HEIGHT, reach, upper_top)
    sp_bar = box(cell, "met2", -reach, sn_bar[1] - PIN_GAP - PIN_HEIGHT, reach, sn_bar[1] - PIN_GAP)
    bars = {"SP": sp_bar, "SN": sn_bar}

    # sources and dummy columns to the taps, and the outer dummy columns across the gate bar, so
    # that the strips are joined in metal and not through the substrate alone
    for index in list(range(1, FINGERS, 2)) + [0, FINGERS]:
        x = columns[index]
        column(cell, x, y + TAP - 0.1, lower_y)
        column(cell, x, upper_top, top_tap + 0.1)
    for index in (0, FINGERS):
        column(cell, columns[index], lower_top, upper_y)

    # upper drains
    for slot, device in enumerate(upper_pattern):
        x = columns[2 + 2 * slot]
        bar = bars[NETS[device]]
        via(cell, "via", x - 0.25, bar[1], x + 0.25, bar[3])

    # lower drains up the channel, then on met2 over the upper fingers
    for slot, device in enumerate(lower_pattern):
        x = columns[2 + 2 * slot]
        riser = x + sign(x) * (columns[1] - columns[0]) / 2
        left, right = sorted((x - sign(x) * COLUMN_HALF, riser + sign(x) * RISER / 2))
        box(cell, "met1", left, lower_top - 0.1, right, lower_top + VIA_PAD)
        via(cell, "via", riser - RISER / 2, lower_top, riser + RISER / 2, lower_top + VIA_PAD)
        if NETS[device] == "SP":
            box(cell, "met2", riser - RISER / 2, lower_top, riser + RISER / 2, sp_bar[1] + 0.1)
            continue

        # SN crosses under the SP bar on met1
        drop = sp_bar[1] - 0.35
        box(cell, "met2", riser - RISER / 2, lower_top, riser + RISER / 2, drop)
        via(cell, "via", riser - RISER / 2, drop - VIA_PAD, riser + RISER / 2, drop)
        box(cell, "met1", riser - RISER / 2, drop - VIA_PAD, riser + RISER / 2, sn_bar[3])
        via(cell, "via", riser - RISER / 2, sn_bar[1], riser + RISER / 2, sn_bar[3])

    # shared gate bar between the sub-rows, clear of the dummy gates
    bar_y = lower_top + POLY_PAST_DIFF
    gate_bar(cell, gates[1][0], gates[-2][1], bar_y)

    # dummy gates tied to the taps
    for gate in (gates[0], gates[-1]):
        gate_bar(cell, gate[0], gate[1], lower_y - POLY_PAST_DIFF - BAR)
        box(cell, "li", gate[0] + 0.1, y + TAP - 0.1, gate[1] - 0.1, lower_y - 0.3)
        gate_bar(cell, gate[0], gate[1], upper_top + POLY_PAST_DIFF)
        box(cell, "li", gate[0] + 0.1, upper_top + 0.3, gate[1] - 0.1, top_tap + 0.1)
    return bars, bar_y, top_tap


def draw(lib):
    cell = gdstk.Cell("row_tails")
    lib.add(cell)

    pad_x = HALF - DIFF_END - CONTACT / 2 - finger_pitch(LENGTH) / 2

    # two pairs of sub-rows on three tap strips
    ptap(cell, -HALF, 0, HALF, TAP)
    first, first_bar, middle = draw_pair(cell, 0, PATTERN[0], PATTERN[1])
    ptap(cell, -HALF, middle, HALF, middle + TAP)
    second, second_bar, top = draw_pair(cell, middle, PATTERN[2], PATTERN[3])
    ptap(cell, -HALF, top, HALF, top + TAP)

    # NBIAS from both gate bars to a met2 strap on each side, over the end dummies
    pins = {"NBIAS": []}
    for bar_y in (first_bar, second_bar):
        box(cell, "li", -pad_x, bar_y + 0.08, pad_x, bar_y + 0.25)
    for side in (-1, 1):
        for bar_y in (first_bar, second_bar):
            via_stack(cell, side * pad_x, bar_y + BAR / 2, "li", "met2", *BIAS_PAD)
        strap = (side * pad_x - BIAS_PAD[0] / 2, first_bar + BAR / 2 - BIAS_PAD[1] / 2,
                 side * pad_x + BIAS_PAD[0] / 2, second_bar + BAR / 2 + BIAS_PAD[1] / 2)
        pins["NBIAS"].append(box(cell, "met2", *strap))

    pins["SP"] = [first["SP"], second["SP"]]
    pins["SN"] = [first["SN"], second["SN"]]
    label(cell, "VSS", "met1", 0, TAP / 2, pin=False)
    for bars in (first, second):
        label(cell, "SP", "met2", 0, (bars["SP"][1] + bars["SP"][3]) / 2, pin=False)
        label(cell, "SN", "met2", 0, (bars["SN"][1] + bars["SN"][3]) / 2, pin=False)
    label(cell, "NBIAS", "met2", -pad_x, first_bar + BAR / 2, pin=False)
    return cell, pins


if __name__ == "__main__":
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    draw(library)
    library.write_gds(sys.argv[1])
