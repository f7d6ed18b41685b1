import sys

import gdstk

from parts import (TAP, COLUMN_HALF, IMPLANT_OVER_DIFF, POLY_PAST_DIFF, box, column, gate_bar,
                   label, mos, mos_width, ptap, snap, via, via_stack)

WIDTH = 7.0
LENGTH = 2.0
FINGERS = 42

# tap to diffusion, leaving room for the dummy gate ties
MARGIN = 0.62
BAR = 0.33

# both sub-rows' fingers end on one gate bar in this gap
CHANNEL = 2 * POLY_PAST_DIFF + BAR

PIN_HEIGHT = 0.7
PIN_GAP = 0.3
VIA_PAD = 0.32
RISER = 0.4
BIAS_PAD = (1.2, 1.0)
BIAS_CLEARANCE = 0.35
EDGE_CLEARANCE = 0.3

NETS = {"A": "SP", "B": "SN"}
LOWER_PAIRS = "ABBA" * 5
UPPER_PAIRS = "BAAB" * 5


def sign(value):
    return 1 if value > 0 else -1


def draw(lib):
    cell = gdstk.Cell("row_tails")
    lib.add(cell)

    half = mos_width(FINGERS, LENGTH) / 2
    lower_y = TAP + MARGIN
    upper_y = lower_y + WIDTH + CHANNEL
    top_tap = upper_y + WIDTH + MARGIN
    height = top_tap + TAP

    lower = mos(cell, -half, lower_y, WIDTH, LENGTH, FINGERS)
    upper = mos(cell, -half, upper_y, WIDTH, LENGTH, FINGERS)
    # one implant over both sub-rows
    box(cell, "nsdm", -half - IMPLANT_OVER_DIFF, lower["y1"], half + IMPLANT_OVER_DIFF, upper_y)
    columns = lower["columns"]
    gates = lower["gates"]
    lower_top = lower["y1"]
    upper_top = upper["y1"]

    # pin bars over the top of the upper fingers, SN above SP
    pad_x = half + BIAS_CLEARANCE + BIAS_PAD[0] / 2
    edge = pad_x + BIAS_PAD[0] / 2 + EDGE_CLEARANCE
    sn_bar = box(cell, "met2", -half, upper_top - PIN_HEIGHT, half, upper_top)
    sp_bar = box(cell, "met2", -half, sn_bar[1] - PIN_GAP - PIN_HEIGHT, half, sn_bar[1] - PIN_GAP)
    bars = {"SP": sp_bar, "SN": sn_bar}

    # tap strips
    ptap(cell, -edge, 0, edge, TAP)
    ptap(cell, -edge, height - TAP, edge, height)

    # sources and dummy columns to the taps
    for index in list(range(1, FINGERS, 2)) + [0, FINGERS]:
        x = columns[index]
        column(cell, x, TAP - 0.1, lower_y)
        column(cell, x, upper_top, top_tap + 0.1)

    # upper drains
    for pair, device in enumerate(UPPER_PAIRS):
        x = columns[2 + 2 * pair]
        bar = bars[NETS[device]]
        via(cell, "via", x - 0.25, bar[1], x + 0.25, bar[3])

    # lower drains up the channel, then on met2 over the upper fingers
    for pair, device in enumerate(LOWER_PAIRS):
        x = columns[2 + 2 * pair]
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
    box(cell, "li", -pad_x, bar_y + 0.08, pad_x, bar_y + 0.25)
    pins = {"NBIAS": []}
    pad_y = bar_y + BAR / 2
    for side in (-1, 1):
        via_stack(cell, side * pad_x, pad_y, "li", "met2", *BIAS_PAD)
        corners = (side * pad_x - BIAS_PAD[0] / 2, pad_y - BIAS_PAD[1] / 2,
                   side * pad_x + BIAS_PAD[0] / 2, pad_y + BIAS_PAD[1] / 2)
        pins["NBIAS"].append(tuple(snap(value) for value in corners))

    # dummy gates tied to the taps
    for gate in (gates[0], gates[-1]):
        gate_bar(cell, gate[0], gate[1], lower_y - POLY_PAST_DIFF - BAR)
        box(cell, "li", gate[0] + 0.1, TAP - 0.1, gate[1] - 0.1, lower_y - 0.3)
        gate_bar(cell, gate[0], gate[1], upper_top + POLY_PAST_DIFF)
        box(cell, "li", gate[0] + 0.1, upper_top + 0.3, gate[1] - 0.1, top_tap + 0.1)

    pins["SP"] = [sp_bar]
    pins["SN"] = [sn_bar]
    label(cell, "VSS", "met1", 0, TAP / 2, pin=False)
    label(cell, "SP", "met2", 0, (sp_bar[1] + sp_bar[3]) / 2, pin=False)
    label(cell, "SN", "met2", 0, (sn_bar[1] + sn_bar[3]) / 2, pin=False)
    label(cell, "NBIAS", "met2", -pad_x, pad_y, pin=False)
    return cell, pins


if __name__ == "__main__":
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    draw(library)
    library.write_gds(sys.argv[1])
