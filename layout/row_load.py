import sys

import gdstk

from parts import TAP, box, label, ptap, resistor, via

WIDTH = 2.85
LENGTH = 18.0
GAP = 0.3
CM_WIDTH = 0.35
CM_LENGTH = 15.3
CM_PITCH = 1.0
CM_SEGMENTS = 4

# y of the lower heads, the met2 bars under them and the strips
BOTTOM = 1.0
VCMO_BAR = (0.8, 1.4)
OUTP_BAR = (1.7, 2.3)
OUTN_BAR = (2.6, 3.2)


def head_via(cell, head, bar, half=None):
    x0, y0, x1, y1 = head
    if half is not None:
        centre = (x0 + x1) / 2
        x0, x1 = centre - half, centre + half
    via(cell, "via", x0, max(y0, bar[0]), x1, min(y1, bar[1]))


def draw(lib):
    cell = lib.new_cell("row_load")
    pitch = WIDTH + GAP
    top = BOTTOM + 2 * 2.08 + LENGTH

    # loads, dummy A B B A dummy
    order = ["dummy", "OUTP", "OUTN", "OUTN", "OUTP", "dummy"]
    centres = [(index - 2.5) * pitch for index in range(len(order))]
    vdd_bar = (top - 1.9, top - 0.3)
    for net, x in zip(order, centres):
        lower, upper = resistor(cell, x, BOTTOM, WIDTH, LENGTH)
        if net == "dummy":
            box(cell, "met1", lower[0], lower[1], lower[2], upper[3])
        else:
            head_via(cell, lower, OUTP_BAR if net == "OUTP" else OUTN_BAR)
        head_via(cell, upper, vdd_bar)
    edge = centres[-1] + WIDTH / 2

    # common-mode sense, a snake of four segments on each flank
    cm_first = edge + 0.5 + CM_WIDTH / 2
    for side, net in ((-1, "OUTP"), (1, "OUTN")):
        heads = []
        for index in range(CM_SEGMENTS):
            x = side * (cm_first + index * CM_PITCH)
            heads.append((x, resistor(cell, x, BOTTOM, CM_WIDTH, CM_LENGTH)))
        for index, (x, (lower, upper)) in enumerate(heads[:-1]):
            # joins at the top after odd segments, at the bottom after even ones
            next_x, (next_lower, next_upper) = heads[index + 1]
            joined = (upper, next_upper) if index % 2 == 0 else (lower, next_lower)
            low = min(joined[0][1], joined[1][1])
            box(cell, "met1", min(x, next_x) - 0.16, joined[0][3] - 0.6 if index % 2 == 0 else low,
                max(x, next_x) + 0.16, joined[0][3] if index % 2 == 0 else low + 0.6)
        first = heads[0][1][0]
        last = heads[-1][1][0]
        head_via(cell, first, OUTP_BAR if net == "OUTP" else OUTN_BAR, half=0.16)
        head_via(cell, last, VCMO_BAR, half=0.16)
        box(cell, "met1", first[0] - 0.035, first[1], first[2] + 0.035, first[3])
        box(cell, "met1", last[0] - 0.035, last[1], last[2] + 0.035, last[3])
    outer = cm_first + (CM_SEGMENTS - 1) * CM_PITCH + CM_WIDTH / 2 + 0.7

    # bars and strips
    pins = {}
    for net, (y0, y1), span in (("VCMO", VCMO_BAR, outer - 0.3), ("OUTP", OUTP_BAR, outer - 0.3),
                                ("OUTN", OUTN_BAR, outer - 0.3), ("VDD", vdd_bar, edge)):
        pins[net] = [box(cell, "met2", -span, y0, span, y1)]
        label(cell, net, "met2", 0, (y0 + y1) / 2, pin=False)
    # one implant and one nitride cut over every segment, as the gaps are under their spacing
    height = top + 0.6 + TAP
    box(cell, "psdm", -outer, 0, outer, height)
    box(cell, "npc", -outer + 0.6, BOTTOM - 0.095, outer - 0.6, top + 0.095)

    ptap(cell, -outer, 0, outer, TAP)
    ptap(cell, -outer, height - TAP, outer, height)
    label(cell, "VSS", "met1", 0, TAP / 2, pin=False)
    return cell, pins


if __name__ == "__main__":
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    draw(library)
    library.write_gds(sys.argv[1])
