import sys

import gdstk

from parts import TAP, box, ptap, resistor, via

WIDTH = 2.85
LENGTH = 18.0
GAP = 0.3
CM_WIDTH = 0.35
CM_LENGTH = 15.3
CM_PITCH = 1.0
CM_SEGMENTS = 4
HEAD = 2.08

# loads from the quad's ring outwards, the same on both flanks, so OUTP and OUTN share the axis
ORDER = ["dummy", "OUTN", "OUTP", "dummy"]
RING_CLEAR = 0.6

# the upper heads reach this far over the lowest of the top bars, and the lower heads carry VDD
TOP_OVER_BAR = 2.15
VDD_BAR = (0.4, 1.6)
VSS_PAD = 1.0


def head_via(cell, head, bar, half=None):
    x0, y0, x1, y1 = head
    if half is not None:
        centre = (x0 + x1) / 2
        x0, x1 = centre - half, centre + half
    via(cell, "via", x0, max(y0, bar[0]), x1, min(y1, bar[1]))


def draw(lib, bars, inner, outer):
    """Loads and common-mode sense on both flanks of the quad's ring, from x = inner to outer.

    bars holds the y spans of the OUTN, OUTP, VCMO and VDD bars that cross the core at the top;
    each upper head lands on one of them, and the lower heads on a VDD bar of their own. The
    output and VCMO bars reach only as far as their outermost heads, and VDD the whole width.
    """
    cell = lib.new_cell("row_load")
    pitch = WIDTH + GAP
    lowest = min(y0 for y0, _ in bars.values())
    top = lowest + TOP_OVER_BAR
    bottom = top - 2 * HEAD - LENGTH
    vdd_low = (bottom + VDD_BAR[0], bottom + VDD_BAR[1])

    reach = {net: [-inner, inner] for net in ("OUTP", "OUTN", "VCMO")}

    def land(head, net, half=None):
        head_via(cell, head, bars[net], half)
        reach[net] = [min(reach[net][0], head[0]), max(reach[net][1], head[2])]

    pins = {}
    for side, cm_net in ((-1, "OUTP"), (1, "OUTN")):
        centres = [side * (inner + RING_CLEAR + WIDTH / 2 + index * pitch) for index in range(len(ORDER))]
        for net, x in zip(ORDER, centres):
            lower, upper = resistor(cell, x, bottom, WIDTH, LENGTH)
            head_via(cell, lower, vdd_low)
            if net == "dummy":
                # the dummies' straps carry VDD from the lower heads up to the top bar
                box(cell, "met1", lower[0], lower[1], lower[2], bars["VDD"][1])
                head_via(cell, (lower[0], upper[1], lower[2], bars["VDD"][1]), bars["VDD"])
            else:
                land(upper, net)
        load_edge = abs(centres[-1]) + WIDTH / 2
        low, high = sorted((side * (inner + RING_CLEAR), side * load_edge))
        box(cell, "met2", low, vdd_low[0], high, vdd_low[1])

        # common-mode sense, a snake of four segments on the outer flank, from the output bar at
        # the top to the VCMO bar at the top
        cm_first = load_edge + 0.5 + CM_WIDTH / 2
        cm_top = lowest + TOP_OVER_BAR
        cm_bottom = cm_top - 2 * HEAD - CM_LENGTH
        heads = []
        for index in range(CM_SEGMENTS):
            x = side * (cm_first + index * CM_PITCH)
            heads.append((x, resistor(cell, x, cm_bottom, CM_WIDTH, CM_LENGTH)))
        for index, (x, (lower, upper)) in enumerate(heads[:-1]):
            # joins at the bottom after odd segments, at the top after even ones
            next_x, (next_lower, next_upper) = heads[index + 1]
            if index % 2 == 0:
                y0, y1 = min(lower[1], next_lower[1]), min(lower[1], next_lower[1]) + 0.6
            else:
                y0, y1 = upper[3] - 0.6, upper[3]
            box(cell, "met1", min(x, next_x) - 0.16, y0, max(x, next_x) + 0.16, y1)
        first = heads[0][1][1]
        last = heads[-1][1][1]
        land(first, cm_net, half=0.16)
        land(last, "VCMO", half=0.16)
        box(cell, "met1", first[0] - 0.035, first[1], first[2] + 0.035, first[3])
        box(cell, "met1", last[0] - 0.035, last[1], last[2] + 0.035, last[3])
        cm_edge = cm_first + (CM_SEGMENTS - 1) * CM_PITCH + CM_WIDTH / 2

        # one implant and one nitride cut over every segment, as the gaps are under their spacing
        low, high = sorted((side * inner, side * outer))
        box(cell, "psdm", low, 0, high, top + 0.11)
        ptap(cell, low, 0, high, TAP)

        # VSS up on met2 at the core's side, for the level above
        low, high = sorted((side * outer, side * (outer - VSS_PAD)))
        via(cell, "via", low, 0, high, TAP)
        pins.setdefault("VSS", []).append((low, 0, high, TAP))
        low, high = sorted((side * (inner + RING_CLEAR - 0.095), side * (cm_edge + 0.095)))
        box(cell, "npc", low, bottom - 0.095, high, top + 0.095)

    # bars over the quad as well
    reach["VDD"] = [-outer, outer]
    for net, (low, high) in reach.items():
        y0, y1 = bars[net]
        pins[net] = [box(cell, "met2", low, y0, high, y1)]
    return cell, pins


if __name__ == "__main__":
    import row_quad
    import row_tails

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    _, quad_pins = row_quad.draw(library)
    bars = {net: quad_pins[net][0][1::2] for net in ("OUTN", "OUTP", "VCMO", "VDD")}
    draw(library, bars, row_quad.RING_OUT, row_tails.HALF)
    library.write_gds(sys.argv[1])
