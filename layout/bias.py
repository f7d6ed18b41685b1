import sys

import gdstk

from parts import (LAYER, TAP, POLY_PAST_DIFF, box, centre, column, gate_bar, label, mim, mos,
                   mos_width, ntap, pmos, ptap, resistor, snap, via, via_stack, write_block)

# tail reference fingers, one against the 40 of each tail
REF_FINGERS = 1

# nmos rows: the dac reference diode, then the tail reference between the two feed fingers
NMOS_WIDTH = 7.0
REF_LENGTH = 2.0
DAC_LENGTH = 4.0
DAC_FINGERS = 22
REPLICA_WIDTH = 3.2
REPLICA_LENGTH = 0.15

# pmos mirror, two rows of four units of finger pairs, A B C B A, and a dummy at each end
PMOS_WIDTH = 8.0
PMOS_LENGTH = 2.0
UNITS = "ABCBA" * 4
PMOS_NETS = {"A": "PD", "B": "VCMLO", "C": "NDAC"}
PMOS_FINGERS = 2 * len(UNITS) + 2

# resistors, all at the kit's 0.69 um width
RES_WIDTH = 0.69
RES_PITCH = 1.0
HEADS = 2 * 2.08
RB_LENGTH = 20.0
RLO_LENGTH = 24.0
RTAIL_LENGTH = 34.0
RNB_LENGTH = 20.0

# capm sides
CC_SIDE = 31.0
CNB_SIDE = 20.0
CCM_SIDE = 16.0

# tap to diffusion, with room for the dummy gate ties, as in the core's tails
MARGIN = 0.62
BAR = 0.33

# magic keeps a poly contact 0.235 um from p diffusion, so pmos gate bars sit further out on
# a poly bridge
PMOS_BAR_GAP = 0.155
CHANNEL = 2 * PMOS_BAR_GAP + BAR
RING = 0.5
RING_GAP = 0.6

# magic keeps unrelated met3 1.34 um from a capm
CAPM_CLEAR = 1.6
RISER = 0.6
TRACK = 0.6

# risers up the left of the mirror, clear of the decoupling, and r_nb's start beside them
RISER_X = {"NDAC": -47.0, "PD": -45.0, "IREF": -43.0}
NB_X0 = -41.2

# middle column between the coupling pairs: the gate resistors and the common-mode risers
MIDDLE = 7.0
CC_GAP = 2.0
RB_X = {"inner": 3.0, "outer": 2.0}
CM_RISER_X = 5.0


def tap_ring(cell, strip, x0, x1, ys, y_top):
    """Strips across at each y in ys, and sides from the first to the last strip."""
    for y in ys:
        strip(cell, x0, y, x1, y + TAP)
    for side in (x0, x1 - RING):
        # contacts stop short of the strips, where the arrays would collide
        for low, high in zip(ys, ys[1:]):
            strip(cell, side, low + TAP + 0.2, side + RING, high - 0.2)
        for layer in ("tap", "li", "met1"):
            box(cell, layer, side, ys[0], side + RING, y_top)


def finger_row(cell, device, x0, y0, width, length, nets, supply, strip_edge, bars, dummies,
               bar_gap=POLY_PAST_DIFF):
    """One diffusion of fingers whose columns carry nets; supply columns run to the strip
    at strip_edge (below or above the row), the others drop a via on their net's met2 bar,
    and dummy gates are tied to the strip. Returns what mos returns."""
    fingers = len(nets) - 1
    row = device(cell, x0, y0, width, length, fingers)
    top = row["y1"]
    below = strip_edge < y0
    for x, net in zip(row["columns"], nets):
        if net == supply:
            low, high = (strip_edge - 0.1, y0) if below else (top, strip_edge + 0.1)
            column(cell, x, low, high)
        else:
            bar = bars[net]
            via(cell, "via", x - 0.16, bar[0], x + 0.16, bar[1])
    for index in dummies:
        gate = row["gates"][index]
        if below:
            gate_bar(cell, gate[0], gate[1], y0 - bar_gap - BAR)
            box(cell, "poly", gate[0], y0 - bar_gap - 0.05, gate[1], y0)
            box(cell, "li", gate[0] + 0.1, strip_edge - 0.1, gate[1] - 0.1, y0 - bar_gap - 0.17)
        else:
            gate_bar(cell, gate[0], gate[1], top + bar_gap)
            box(cell, "poly", gate[0], top, gate[1], top + bar_gap + 0.05)
            box(cell, "li", gate[0] + 0.1, top + bar_gap + 0.17, gate[1] - 0.1, strip_edge + 0.1)
    return row


def gate_pads(cell, gates, bar_y, low, high):
    """Contacts from a gate bar up to met2 over the middle of some gates, each with a met2
    stub from low to high onto the bars of the gate's net."""
    for gate in gates:
        x = centre(gate)
        via_stack(cell, x, bar_y + BAR / 2, "li", "met2")
        box(cell, "met2", x - 0.25, low, x + 0.25, high)


def riser(cell, x, y0, y1, lands=()):
    """Vertical met3 from y0 to y1, with via2 onto each met2 span in lands."""
    box(cell, "met3", x - RISER / 2, y0, x + RISER / 2, y1)
    for span in lands:
        via(cell, "via2", x - RISER / 2, span[0], x + RISER / 2, span[1])


def track(cell, x0, x1, span):
    box(cell, "met2", x0, span[0], x1, span[1])


def resistor_across(cell, x0, y_centre, width, length):
    """res_high_po as resistor draws it, laid along x from x0. Returns the left and right
    head met1 rectangles."""
    scratch = gdstk.Cell("segment")
    heads = resistor(scratch, 0, 0, width, length)
    for polygon in scratch.polygons:
        (a, b), (c, d) = polygon.bounding_box()
        layer = next(name for name, key in LAYER.items() if key == (polygon.layer, polygon.datatype))
        box(cell, layer, x0 + b, y_centre + a, x0 + d, y_centre + c)
    return [(snap(x0 + b), snap(y_centre + a), snap(x0 + d), snap(y_centre + c))
            for a, b, c, d in heads]


def draw_nmos(cell):
    """Dac reference row, reference row with the replica, and the resistor band, in a p-tap
    ring. Returns the y plan, the met2 bars and the resistor heads."""
    b_y = TAP + MARGIN
    b_top = b_y + NMOS_WIDTH
    b_bar = b_top + POLY_PAST_DIFF
    s1 = b_bar + BAR + 0.4
    a_y = s1 + TAP + MARGIN
    a_top = a_y + NMOS_WIDTH
    a_bar = a_top + POLY_PAST_DIFF
    line1 = a_bar + BAR + 1.5 + RES_WIDTH / 2
    line2 = line1 + RES_PITCH
    s3 = line2 + RES_WIDTH / 2 + 0.9
    plan = {"s1": s1, "s3": s3, "line2": line2}

    # dac reference diode, one dummy at each end
    dac_span = mos_width(DAC_FINGERS + 2, DAC_LENGTH)
    left = -dac_span / 2
    bars = {"NDAC": (b_top - 0.8, b_top - 0.2)}
    nets = ["VSS"] + ["VSS" if index % 2 else "NDAC" for index in range(1, DAC_FINGERS + 2)] + ["VSS"]
    row = finger_row(cell, mos, left, b_y, NMOS_WIDTH, DAC_LENGTH, nets, "VSS", TAP, bars,
                     (0, DAC_FINGERS + 1))
    track(cell, left, -left, bars["NDAC"])
    active = row["gates"][1:-1]
    gate_bar(cell, active[0][0], active[-1][1], b_bar)
    gate_pads(cell, active[2::6], b_bar, bars["NDAC"][0], b_bar + BAR / 2)
    plan["ndac_bar"] = bars["NDAC"]
    right = row["x1"]

    # reference row: dummy and feed finger, the reference fingers, feed finger and dummy
    bars = {"IREF": (a_top - 0.8, a_top - 0.2), "PD": (a_top - 1.7, a_top - 1.1)}
    islands = [(["VSS", "VSS", "PD"], (0,)),
               (["VSS" if index % 2 == 0 else "IREF" for index in range(REF_FINGERS + 1)], ()),
               (["PD", "VSS", "VSS"], (1,))]
    x = left
    gates = []
    for nets, dummies in islands:
        row = finger_row(cell, mos, x, a_y, NMOS_WIDTH, REF_LENGTH, nets, "VSS", s1 + TAP, bars,
                         dummies)
        gates.append([gate for index, gate in enumerate(row["gates"]) if index not in dummies])
        x = row["x1"] + 0.27
    reference_end = x - 0.27
    box(cell, "nsdm", left - 0.125, a_y - 0.125, reference_end + 0.125, a_top + 0.125)
    gate_bar(cell, gates[0][0][0], gates[2][-1][1], a_bar)
    gate_pads(cell, gates[1][::10], a_bar, bars["IREF"][0], a_bar + BAR / 2)
    bar_end = max(reference_end, NB_X0 + 2.0)
    for span in bars.values():
        track(cell, left, bar_end, span)
    plan["iref_bar"] = bars["IREF"]
    plan["pd_bar"] = bars["PD"]

    # gm replica, diode connected, past the end of the dac row and under the ends of r_lo and
    # r_tail
    replica = mos(cell, right + 0.8, a_y, REPLICA_WIDTH, REPLICA_LENGTH, 1)
    source, drain = replica["columns"]
    replica_top = replica["y1"]
    bar = gate_bar(cell, source, drain, replica_top + POLY_PAST_DIFF)
    box(cell, "li", drain - 0.085, replica_top, drain + 0.085, bar[3])

    # resistor band: r_tail under r_lo, both ending over the replica; r_nb over the reference
    tail_end = source + 0.2
    tail = resistor_across(cell, tail_end - RTAIL_LENGTH - HEADS, line1, RES_WIDTH, RTAIL_LENGTH)
    lo_end = drain + 0.3
    lo = resistor_across(cell, lo_end - RLO_LENGTH - HEADS, line2, RES_WIDTH, RLO_LENGTH)
    nb = resistor_across(cell, NB_X0, line2, RES_WIDTH, RNB_LENGTH)
    for x0, x1, y0, y1 in ((tail[0][0], lo[1][2], line1, line2), (nb[0][0], nb[1][2], line2, line2)):
        low, high = y0 - RES_WIDTH / 2, y1 + RES_WIDTH / 2
        box(cell, "psdm", x0 - 0.2, low - 0.11, x1 + 0.2, high + 0.11)
        box(cell, "npc", x0 - 0.2, low - 0.095, x1 + 0.2, high + 0.095)
        box(cell, "rpm", x0 - 0.25, low - 0.29, x1 + 0.25, high + 0.29)

    # replica source to r_tail, drain to r_lo; r_tail's far end to the ring
    column(cell, source, replica_top, line1)
    column(cell, drain, replica_top, line2)
    x = centre((tail[0][0], tail[0][2]))
    box(cell, "met1", x - 0.3, line1, x + 0.3, s3 + 0.1)
    plan["vt"] = (source, line1 - 1.0)
    plan["nb_heads"] = nb
    plan["lo_heads"] = lo

    # r_nb's reference end down onto the iref bar
    x = centre((nb[0][0], nb[0][2]))
    via_stack(cell, x, line2, "met1", "met2")
    box(cell, "met2", x - 0.25, bars["IREF"][0], x + 0.25, line2)

    # ring, clear of the resistor ends by more than magic's 0.48 um
    half = max(dac_span / 2 + RING_GAP, replica["x1"] + RING_GAP, lo_end + 0.8)
    tap_ring(cell, ptap, -half - RING, half + RING, (0.0, s1, s3), s3 + TAP)
    plan["half"] = half + RING
    return plan


def draw_pmos(cell, y0):
    """Two mirror rows on one gate bar, in an n-tap ring. Returns the bars and the y plan."""
    span = mos_width(PMOS_FINGERS, PMOS_LENGTH)
    left = -span / 2
    low_y = y0 + TAP + MARGIN
    up_y = low_y + PMOS_WIDTH + CHANNEL
    top_strip = up_y + PMOS_WIDTH + MARGIN
    low_top = low_y + PMOS_WIDTH

    low_bars = {"PD": (low_top - 0.8, low_top - 0.2), "VCMLO": (low_top - 1.7, low_top - 1.1),
                "NDAC": (low_top - 2.6, low_top - 2.0)}
    up_bars = {"PD": (up_y + 0.2, up_y + 0.8), "VCMLO": (up_y + 1.1, up_y + 1.7),
               "NDAC": (up_y + 2.0, up_y + 2.6)}
    nets = ["VDD", "VDD"]
    for letter in UNITS:
        nets += [PMOS_NETS[letter], "VDD"]
    nets += ["VDD"]
    dummies = (0, PMOS_FINGERS - 1)
    lower = finger_row(cell, pmos, left, low_y, PMOS_WIDTH, PMOS_LENGTH, nets, "VDD", y0 + TAP,
                       low_bars, dummies, PMOS_BAR_GAP)
    finger_row(cell, pmos, left, up_y, PMOS_WIDTH, PMOS_LENGTH, nets, "VDD", top_strip, up_bars,
               dummies, PMOS_BAR_GAP)
    box(cell, "psdm", left - 0.125, low_top, -left + 0.125, up_y)
    for bars in (low_bars, up_bars):
        for net, bar in bars.items():
            track(cell, left, -left, bar)

    # one gate bar between the rows, tied to both rows' pd bars
    gates = lower["gates"][1:-1]
    bar_y = low_top + PMOS_BAR_GAP
    box(cell, "poly", gates[0][0], low_top + POLY_PAST_DIFF, gates[-1][1], up_y - POLY_PAST_DIFF)
    gate_bar(cell, gates[0][0], gates[-1][1], bar_y)
    gate_pads(cell, gates[3::8], bar_y, low_bars["PD"][0], up_bars["PD"][1])

    half = span / 2 + RING_GAP
    tap_ring(cell, ntap, -half - RING, half + RING, (y0, top_strip), top_strip + TAP)
    box(cell, "nwell", -half - RING - 0.18, y0 - 0.18, half + RING + 0.18, top_strip + TAP + 0.18)
    return {"low": low_bars, "up": up_bars, "up_y": up_y, "top": top_strip + TAP,
            "half": half + RING}


def draw(library):
    cell = library.new_cell("lemixtrim_bias")
    nmos = draw_nmos(cell)
    y_pmos = nmos["s3"] + TAP + 0.9
    mirror = draw_pmos(cell, y_pmos)
    up_y = mirror["up_y"]
    low, up = mirror["low"], mirror["up"]

    # tracks over the upper row, toward the middle column
    tracks = {"VCMRF": (up_y + 3.5, up_y + 4.1), "VCMLO": (up_y + 4.6, up_y + 5.2),
              "NBIAS": (up_y + 5.7, up_y + 6.3)}

    # risers from the nmos rows
    line2 = nmos["line2"]
    riser(cell, RISER_X["NDAC"], 0.0, up["NDAC"][1], (nmos["ndac_bar"], low["NDAC"], up["NDAC"]))
    riser(cell, RISER_X["PD"], nmos["pd_bar"][0], up["PD"][1], (nmos["pd_bar"], low["PD"], up["PD"]))
    riser(cell, RISER_X["IREF"], 0.0, nmos["iref_bar"][1], (nmos["iref_bar"],))
    nb_head = nmos["nb_heads"][1]
    lo_left, lo_right = nmos["lo_heads"]
    x_nbias = centre((nb_head[0], nb_head[2]))
    x_vcmlo = centre((lo_left[0], lo_left[2]))
    x_vcmrf = lo_right[0] + 0.6
    for x in (x_nbias, x_vcmlo, x_vcmrf):
        via_stack(cell, x, line2, "met1", "met3")
    riser(cell, x_nbias, line2 - 0.25, tracks["NBIAS"][1], (tracks["NBIAS"],))
    riser(cell, x_vcmlo, line2 - 0.25, tracks["VCMLO"][1], (low["VCMLO"], up["VCMLO"], tracks["VCMLO"]))
    riser(cell, x_vcmrf, line2 - 0.25, tracks["VCMRF"][1], (tracks["VCMRF"],))
    track(cell, -CM_RISER_X - RISER / 2, x_vcmrf + RISER / 2, tracks["VCMRF"])
    track(cell, CM_RISER_X - RISER / 2, x_vcmlo + RISER / 2, tracks["VCMLO"])
    track(cell, x_nbias - RISER / 2, RISER / 2, tracks["NBIAS"])

    # decoupling over the mirror, bottom plates on vss, top plates onto the risers
    middle = up_y - CHANNEL / 2
    cap_top = 0.0
    for side, x_riser in ((CNB_SIDE, x_nbias), (CCM_SIDE, x_vcmlo), (CCM_SIDE, x_vcmrf)):
        x0 = x_riser - RISER / 2 - CAPM_CLEAR - side
        plate, sheet = mim(cell, x0, middle - side / 2, side, side)
        cap_top = max(cap_top, middle + side / 2)
        drop = x0 + side / 2
        box(cell, "met3", drop - 1.0, nmos["s3"], drop + 1.0, plate[1])
        for x in (drop - 0.5, drop + 0.5):
            via_stack(cell, x, nmos["s3"] + TAP / 2, "met1", "met3")
        y = middle - 1.0
        box(cell, "met4", sheet[2] - 0.5, y, x_riser + RISER / 2, y + 2.0)
        via(cell, "via3", x_riser - RISER / 2, y, x_riser + RISER / 2, y + 2.0)

    # coupling capacitors, the rf pair on the left and the lo pair on the right, inner ones
    # reaching their edge pins round the outer ones on a met3 strip
    strip = (cap_top + CAPM_CLEAR, cap_top + CAPM_CLEAR + 1.0)
    cap_y = strip[1] + CAPM_CLEAR
    cap_top_y = cap_y + CC_SIDE
    inner, outer = MIDDLE, MIDDLE + CC_SIDE + CC_GAP
    edge = outer + CC_SIDE + 0.2
    gate_tracks = {"inner": (cap_top_y + CAPM_CLEAR, cap_top_y + CAPM_CLEAR + TRACK)}
    gate_tracks["outer"] = (gate_tracks["inner"][1] + 0.5, gate_tracks["inner"][1] + 0.5 + TRACK)
    top = gate_tracks["outer"][1] + 0.6
    rb_bottom = cap_top_y - HEADS - RB_LENGTH
    for side, (outer_pin, inner_pin, outer_gate, inner_gate) in (
            (-1, ("RFP", "RFN", "GRFP", "GRFN")), (1, ("LOP", "LON", "GLOP", "GLON"))):
        columns = {}
        for name, pin, gate, x_near in (("outer", outer_pin, outer_gate, outer),
                                        ("inner", inner_pin, inner_gate, inner)):
            x0 = x_near if side > 0 else -x_near - CC_SIDE
            plate, sheet = mim(cell, x0, cap_y, CC_SIDE, CC_SIDE)
            column = x0 + CC_SIDE / 2 - side * (CC_SIDE / 2 - 4.0)
            box(cell, "met4", column - 1.0, sheet[3] - 1.0, column + 1.0, top)
            label(cell, gate, "met4", column, top - 0.3)
            columns[name] = column
            if name == "outer":
                label(cell, pin, "met3", side * (edge - 0.3), cap_y + CC_SIDE / 2)
            else:
                reach = plate[0] if side < 0 else plate[2] - 1.0
                box(cell, "met3", reach, strip[0], reach + 1.0, plate[1])
                box(cell, "met3", -edge if side < 0 else reach, strip[0], edge if side > 0 else reach + 1.0,
                    strip[1])
                label(cell, pin, "met3", side * (edge - 0.3), centre(strip))

        # gate resistors: the one further out feeds the inner capacitor on the lower track,
        # so that the two tracks never cross
        for name in ("inner", "outer"):
            x, span = side * RB_X[name], gate_tracks[name]
            upper = resistor(cell, x, rb_bottom, RES_WIDTH, RB_LENGTH)[1]
            via_stack(cell, x, upper[3] - 0.3, "met1", "met3")
            box(cell, "met3", x - 0.25, upper[3] - 0.55, x + 0.25, span[1])
            far = columns[name]
            box(cell, "met3", min(x - 0.25, far - 0.5), span[0], max(x + 0.25, far + 0.5), span[1])
            via(cell, "via3", far - 0.5, span[0], far + 0.5, span[1])
        low_heads = [side * x for x in RB_X.values()]
        strap_y = rb_bottom + 0.3
        x_riser = side * CM_RISER_X
        box(cell, "met1", min(x_riser, *low_heads) - 0.3, strap_y, max(x_riser, *low_heads) + 0.3,
            strap_y + 0.6)
        via_stack(cell, x_riser, strap_y + 0.3, "met1", "met3")
        net = "VCMRF" if side < 0 else "VCMLO"
        riser(cell, x_riser, tracks[net][0], strap_y + 0.55, (tracks[net],))
        label(cell, net, "met3", x_riser, strap_y + 0.3, pin=False)

        # one implant and one nitride cut over each pair, as the gaps are under their spacing
        x0, x1 = sorted((side * (RB_X["outer"] - RES_WIDTH / 2), side * (RB_X["inner"] + RES_WIDTH / 2)))
        box(cell, "psdm", x0 - 0.11, rb_bottom - 0.11, x1 + 0.11, cap_top_y + 0.11)
        box(cell, "npc", x0 - 0.095, rb_bottom - 0.095, x1 + 0.095, cap_top_y + 0.095)
    riser(cell, 0.0, tracks["NBIAS"][0], top, (tracks["NBIAS"],))
    label(cell, "NBIAS", "met3", 0.0, top - 0.3)

    # ports and probed nets
    label(cell, "IREF", "met3", RISER_X["IREF"], 0.3)
    label(cell, "NDAC", "met3", RISER_X["NDAC"], 0.3)
    label(cell, "VSS", "met1", -nmos["half"] + RING / 2, nmos["s1"] / 2)
    label(cell, "VDD", "met1", -mirror["half"] + RING / 2, y_pmos + 5.0)
    label(cell, "PD", "met3", RISER_X["PD"], y_pmos - 0.45)
    label(cell, "VT", "met1", *nmos["vt"], pin=False)
    return cell


if __name__ == "__main__":
    write_block(draw, sys.argv[1])
