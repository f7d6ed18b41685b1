import sys

import gdstk

from parts import (LAYER, TAP, POLY_PAST_DIFF, box, centre, column, gate_bar, label, mim, mos,
                   mos_width, ntap, pmos, ptap, resistor, snap, via, via_stack, write_block)

# tail reference fingers, one against the 40 of each tail
REF_FINGERS = 1

# nmos band: the tail reference between the two feed fingers, then the dac reference diode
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
HEADS = 2 * 2.08
RB_LENGTH = 20.0
RLO_LENGTH = 24.0
RTAIL_LENGTH = 34.0
RNB_LENGTH = 20.0

# capm sides; the coupling capacitors are 26 x 37, so that the four of them stand in one row
# with the decoupling column and as tall as it
CC_WIDTH = 26.0
CC_LENGTH = 37.0
CNB_SIDE = 20.0
CCM_SIDE = 16.0

# tap to diffusion, with room for the dummy gate ties, as in the core's tails
MARGIN = 0.62
BAR = 0.33
LI_HALF = 0.085

# magic keeps a poly contact 0.235 um from p diffusion, so pmos gate bars sit further out on
# a poly bridge
PMOS_BAR_GAP = 0.155
CHANNEL = 2 * PMOS_BAR_GAP + BAR
RING = 0.5
RING_GAP = 0.6

# magic keeps unrelated met3 1.34 um from a capm
CAPM_CLEAR = 1.36
MIM_PLATE = 0.2
CC_GAP = 1.8
MIDDLE_GAP = 0.84
LANDING = 0.6

# the bottom strip's implant stays inside the box
STRIP_Y = 0.125

# pin side lines of the inner coupling capacitors, along the bottom edge below the plates
EDGE_LINE = 0.6
CAP_Y = EDGE_LINE + 0.14 + MIM_PLATE

# met2 keeps 0.28 um from a sheet wider than 3 um
WIDE_GAP = 0.3

# met2 trunks in the middle column, under the decoupling plates, and the nmos band's lines
# toward them
TRUNK_X = {"IREF": -11.0, "PD": -4.0, "NDAC": 2.0, "VDD": 8.0, "VCMLO": 13.0}
SHIELD_INNER = 14.5
LINE_Y = {"PD": 9.1, "IREF": 9.65}
LINE_HALF = 0.2
MIRROR_Y = 10.1

# resistor lines over the mirror: r_tail, r_nb, r_lo and the common-mode lines, with the gate
# resistors above the capacitors
RES_PITCH = 1.15
REPLICA_Y = 29.65
REPLICA_PAD_X = -16.0

# landings along the top edge, the pins among them on met4 stubs up to the edge
LANDING_X = {"VCMRF": -6.0, "PD": -3.0, "NBIAS": 0.0, "NDAC": 3.0, "VCMLO": 6.0}


def copy_without(cell, scratch, layers):
    keys = {LAYER[name] for name in layers}
    for polygon in scratch.polygons:
        if (polygon.layer, polygon.datatype) not in keys:
            cell.add(polygon)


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


def li_row(cell, device, x0, y0, width, length, nets, supply, strip_edge, bars, dummies,
           diode=None, bar_gap=POLY_PAST_DIFF):
    """One diffusion of fingers whose columns are li only, so that met2 above stays free for
    the shield. Supply columns run on li to the strip at strip_edge, the drains of a diode run
    up into its gate bar, the other columns take an mcon under their net's met1 bar, and dummy
    gates are tied to the strip with their two supply columns. Returns what mos returns."""
    scratch = gdstk.Cell("row")
    row = device(scratch, x0, y0, width, length, len(nets) - 1)
    copy_without(cell, scratch, ("met1", "mcon"))
    top = row["y1"]
    below = strip_edge < y0
    for x, net in zip(row["columns"], nets):
        if net == supply:
            low, high = (strip_edge, y0) if below else (top, strip_edge)
            box(cell, "li", x - LI_HALF, low, x + LI_HALF, high)
        elif net == diode:
            box(cell, "li", x - LI_HALF, top, x + LI_HALF, top + bar_gap + 0.25)
        else:
            middle = centre(bars[net])
            box(cell, "mcon", x - LI_HALF, middle - LI_HALF, x + LI_HALF, middle + LI_HALF)
    for index in dummies:
        gate = row["gates"][index]
        left, right = row["columns"][index] - LI_HALF, row["columns"][index + 1] + LI_HALF
        if below:
            bar = gate_bar(cell, gate[0], gate[1], y0 - bar_gap - BAR)
            box(cell, "poly", gate[0], y0 - bar_gap - 0.05, gate[1], y0)
            box(cell, "li", left, strip_edge, right, bar[3])
        else:
            bar = gate_bar(cell, gate[0], gate[1], top + bar_gap)
            box(cell, "poly", gate[0], top, gate[1], top + bar_gap + 0.05)
            box(cell, "li", left, bar[1], right, strip_edge)
    return row


def bar_pad(cell, x, bar_y):
    """Contact from a gate bar at bar_y up to met2 over the middle of a gate."""
    via_stack(cell, x, bar_y + BAR / 2, "li", "met2")


def stub(cell, x, y0, y1, width=0.5):
    box(cell, "met1", x - width / 2, y0, x + width / 2, y1)


def trunk(cell, x, y0, y1, lands=()):
    """Vertical met2 from y0 to y1, with a via onto each met1 span in lands."""
    box(cell, "met2", x - 0.25, y0, x + 0.25, y1)
    for span in lands:
        via(cell, "via", x - 0.25, span[0], x + 0.25, span[1])


def resistor_across(cell, x0, y_centre, width, length, implants=True):
    """res_high_po as resistor draws it, laid along x from x0. Returns the left and right
    head met1 rectangles."""
    scratch = gdstk.Cell("segment")
    heads = resistor(scratch, 0, 0, width, length)
    for polygon in scratch.polygons:
        (a, b), (c, d) = polygon.bounding_box()
        layer = next(name for name, key in LAYER.items() if key == (polygon.layer, polygon.datatype))
        if implants or layer not in ("psdm", "npc", "rpm"):
            box(cell, layer, x0 + b, y_centre + a, x0 + d, y_centre + c)
    return [(snap(x0 + b), snap(y_centre + a), snap(x0 + d), snap(y_centre + c))
            for a, b, c, d in heads]


def head_centre(head):
    return centre((head[0], head[2]))


def draw_nmos(cell):
    """Reference row and dac reference diode on one p-tap strip, and the two lines that carry
    pd and iref from the reference toward the middle. Returns those lines and the dac's pad."""
    a_y = STRIP_Y + TAP + MARGIN
    a_top = a_y + NMOS_WIDTH
    a_bar = a_top + POLY_PAST_DIFF
    lines = {net: (y - LINE_HALF, y + LINE_HALF) for net, y in LINE_Y.items()}

    # dac reference diode, one dummy at each end, centred under the decoupling column
    dac_span = mos_width(DAC_FINGERS + 2, DAC_LENGTH)
    left = -dac_span / 2
    nets = ["VSS"] + ["VSS" if index % 2 else "NDAC" for index in range(1, DAC_FINGERS + 2)] + ["VSS"]
    row = li_row(cell, mos, left, a_y, NMOS_WIDTH, DAC_LENGTH, nets, "VSS", STRIP_Y + TAP, {},
                 (0, DAC_FINGERS + 1), diode="NDAC")
    active = row["gates"][1:-1]
    gate_bar(cell, active[0][0], active[-1][1], a_bar)
    pad = min((centre(gate) for gate in active), key=lambda x: abs(x - TRUNK_X["NDAC"]))
    bar_pad(cell, pad, a_bar)

    # reference row, its right end fixed beside the dac row, so that a wider one grows outward:
    # dummy and feed finger, the reference fingers, feed finger and dummy
    pd_bar = (a_y + 3.2, a_y + 3.8)
    islands = [(["VSS", "VSS", "PD"], (0,)),
               (["VSS" if index % 2 == 0 else "IREF" for index in range(REF_FINGERS + 1)], ()),
               (["PD", "VSS", "VSS"], (1,))]
    widths = [mos_width(len(nets) - 1, REF_LENGTH) for nets, _ in islands]
    reference_end = left - 2.4
    x = reference_end - sum(widths) - 0.27 * (len(islands) - 1)
    reference_start = x
    gates = []
    for (nets, dummies), width in zip(islands, widths):
        row = li_row(cell, mos, x, a_y, NMOS_WIDTH, REF_LENGTH, nets, "VSS", STRIP_Y + TAP,
                     {"PD": pd_bar}, dummies, diode="IREF")
        gates.append([gate for index, gate in enumerate(row["gates"]) if index not in dummies])
        x = row["x1"] + 0.27
    box(cell, "nsdm", reference_start - 0.125, a_y - 0.125, reference_end + 0.125, a_top + 0.125)
    gate_bar(cell, gates[0][0][0], gates[2][-1][1], a_bar)

    # pd leaves on its bar past the row's end, iref from the gate bar over the last feed finger
    x_pd = reference_end + 1.0
    box(cell, "met1", reference_start, pd_bar[0], x_pd + 0.25, pd_bar[1])
    stub(cell, x_pd, pd_bar[0], lines["PD"][1])
    x_iref = centre(gates[2][0])
    via_stack(cell, x_iref, a_bar + BAR / 2, "li", "met1")
    stub(cell, x_iref, a_bar, lines["IREF"][1])
    box(cell, "met1", x_pd - 0.25, lines["PD"][0], TRUNK_X["PD"] + 0.25, lines["PD"][1])
    box(cell, "met1", x_iref - 0.25, lines["IREF"][0], TRUNK_X["IREF"] + 0.25, lines["IREF"][1])

    ptap(cell, min(reference_start - RING_GAP, -edge_x() + STRIP_Y), STRIP_Y, edge_x() - STRIP_Y,
         STRIP_Y + TAP)
    return {"lines": lines, "ndac_pad": (pad, a_bar + BAR / 2)}


def draw_mirror(cell, y0):
    """Two mirror rows on one gate bar, in an n-tap ring, with met1 bars. Returns the bars and
    the bottom strip."""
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
    lower = li_row(cell, pmos, left, low_y, PMOS_WIDTH, PMOS_LENGTH, nets, "VDD", y0 + TAP,
                   low_bars, dummies, bar_gap=PMOS_BAR_GAP)
    li_row(cell, pmos, left, up_y, PMOS_WIDTH, PMOS_LENGTH, nets, "VDD", top_strip, up_bars,
           dummies, bar_gap=PMOS_BAR_GAP)
    box(cell, "psdm", left - 0.125, low_top, -left + 0.125, up_y)
    for bars in (low_bars, up_bars):
        for bar in bars.values():
            box(cell, "met1", left, bar[0], -left, bar[1])

    # one gate bar between the rows, tied to both rows' pd bars
    gates = lower["gates"][1:-1]
    bar_y = low_top + PMOS_BAR_GAP
    box(cell, "poly", gates[0][0], low_top + POLY_PAST_DIFF, gates[-1][1], up_y - POLY_PAST_DIFF)
    gate_bar(cell, gates[0][0], gates[-1][1], bar_y)
    for gate in gates[3::8]:
        x = centre(gate)
        box(cell, "mcon", x - LI_HALF, bar_y + 0.08, x + LI_HALF, bar_y + 0.25)
        stub(cell, x, low_bars["PD"][0], up_bars["PD"][1])

    half = span / 2 + RING_GAP
    tap_ring(cell, ntap, -half - RING, half + RING, (y0, top_strip), top_strip + TAP)
    box(cell, "nwell", -half - RING - 0.18, y0 - 0.18, half + RING + 0.18, top_strip + TAP + 0.18)
    return {"low": low_bars, "up": up_bars, "strip": (y0, y0 + TAP)}


def cap_columns():
    """x of the left edges of the capms: outer and inner coupling capacitors on each side."""
    inner = CCM_SIDE + MIDDLE_GAP / 2 + CC_GAP
    outer = inner + CC_WIDTH + CC_GAP
    return {"inner": inner, "outer": outer}


def edge_x():
    return cap_columns()["outer"] + CC_WIDTH + MIM_PLATE


def draw(library):
    cell = library.new_cell("lemixtrim_bias")
    nmos = draw_nmos(cell)
    mirror = draw_mirror(cell, MIRROR_Y)
    low, up = mirror["low"], mirror["up"]
    edge = edge_x()
    cap_top = CAP_Y + CC_LENGTH
    plate_top = cap_top + MIM_PLATE
    landing = (cap_top + CAPM_CLEAR, cap_top + CAPM_CLEAR + LANDING)
    gate_line = centre(landing)
    top = gate_line + RES_WIDTH / 2 + 0.29
    common_line = plate_top - 0.55
    lines = {"r_lo": common_line - 1.1, "r_nb": common_line - 1.1 - RES_PITCH,
             "r_tail": common_line - 1.1 - 2 * RES_PITCH}

    # resistors over the mirror, one implant over the three
    heads = {}
    for name, length in (("r_lo", RLO_LENGTH), ("r_nb", RNB_LENGTH), ("r_tail", RTAIL_LENGTH)):
        heads[name] = resistor_across(cell, -(length + HEADS) / 2, lines[name], RES_WIDTH, length,
                                      implants=False)
    x_rail = (RTAIL_LENGTH + HEADS) / 2
    low_y, high_y = lines["r_tail"] - RES_WIDTH / 2, lines["r_lo"] + RES_WIDTH / 2
    box(cell, "psdm", -x_rail - 0.2, low_y - 0.11, x_rail + 0.2, high_y + 0.11)
    box(cell, "npc", -x_rail - 0.2, low_y - 0.095, x_rail + 0.2, high_y + 0.095)
    box(cell, "rpm", -x_rail - 0.25, low_y - 0.29, x_rail + 0.25, high_y + 0.29)

    # gm replica, diode connected, under r_tail's vt end with its own tap
    vt_head = heads["r_tail"][0]
    x_source = snap(head_centre(vt_head))
    replica = mos(cell, x_source - 0.06 - 0.085, REPLICA_Y, REPLICA_WIDTH, REPLICA_LENGTH, 1)
    source, drain = replica["columns"]
    replica_top = replica["y1"]
    bar = gate_bar(cell, source, REPLICA_PAD_X + 0.3, replica_top + POLY_PAST_DIFF)
    box(cell, "li", drain - LI_HALF, replica_top, drain + LI_HALF, bar[3])
    via_stack(cell, REPLICA_PAD_X, centre((bar[1], bar[3])), "li", "met1")
    column(cell, source, replica_top, vt_head[3])
    stub(cell, REPLICA_PAD_X, bar[1], common_line + 0.15)
    x_tap = replica["columns"][0] - 1.6
    ptap(cell, x_tap - 0.25, REPLICA_Y, x_tap + 0.25, replica_top)
    label(cell, "VT", "met1", source, replica_top - 0.5, pin=False)

    # coupling capacitors, the rf pair on the left and the lo pair on the right, each pair one
    # translation of a capacitor, its gate resistor along its top and its landing
    columns = cap_columns()
    for side, names in ((-1, {"outer": ("RFP", "GRFP"), "inner": ("RFN", "GRFN")}),
                        (1, {"outer": ("LOP", "GLOP"), "inner": ("LON", "GLON")})):
        net = "VCMRF" if side < 0 else "VCMLO"
        common_heads = []
        for place in ("outer", "inner"):
            pin, gate = names[place]
            near = columns[place]
            x0 = near if side > 0 else -near - CC_WIDTH
            plate, sheet = mim(cell, x0, CAP_Y, CC_WIDTH, CC_LENGTH)

            # gate resistor along the top, its gate end at the capacitor's outer corner
            start = x0 + 0.02 if side < 0 else x0 + CC_WIDTH - 0.02 - RB_LENGTH - HEADS
            rb = resistor_across(cell, start, gate_line, RES_WIDTH, RB_LENGTH)
            gate_head, common_head = rb if side < 0 else rb[::-1]
            x_gate = head_centre(gate_head)
            via_stack(cell, x_gate, gate_line, "met1", "met3")
            via(cell, "via3", x_gate - LANDING / 2, landing[0], x_gate + LANDING / 2, landing[1])
            box(cell, "met4", x_gate - 0.5, sheet[3] - 1.0, x_gate + 0.5, top)
            label(cell, gate, "met4", x_gate, gate_line + 0.45)
            common_heads.append(head_centre(common_head))
            stub(cell, head_centre(common_head), common_line - 0.15, gate_line)

            if place == "outer":
                label(cell, pin, "met3", side * (edge - 0.15), centre((plate[1], plate[3])))
            else:
                # the inner plate reaches the edge on a met2 line below the outer one
                x_tab = plate[0] if side < 0 else plate[2] - 1.0
                box(cell, "met3", x_tab, 0.0, x_tab + 1.0, plate[1])
                via(cell, "via2", x_tab, 0.0, x_tab + 1.0, EDGE_LINE)
                x_end = x_tab + 1.0 if side < 0 else x_tab
                box(cell, "met2", side * edge, 0.0, x_end, EDGE_LINE)
                label(cell, pin, "met2", side * (edge - 0.15), EDGE_LINE / 2)

        # common-mode line under the shield, from the outer gate resistor to the landing
        x_far = common_heads[0] + side * 0.25
        x_near = LANDING_X[net] - side * 0.25
        box(cell, "met1", min(x_far, x_near), common_line - 0.15, max(x_far, x_near),
            common_line + 0.15)
        label(cell, net, "met1", LANDING_X[net], common_line, pin=False)

    # decoupling column: nbias at the bottom, rf and lo common modes above it, one vss plate
    half = CCM_SIDE + MIDDLE_GAP / 2
    box(cell, "met3", -half - MIM_PLATE, CAP_Y - MIM_PLATE, half + MIM_PLATE, plate_top)
    _, nb_sheet = mim(cell, -CNB_SIDE / 2, CAP_Y, CNB_SIDE, CNB_SIDE)
    sheets = {}
    for net, x0 in (("VCMRF", -half), ("VCMLO", MIDDLE_GAP / 2)):
        _, sheets[net] = mim(cell, x0, cap_top - CCM_SIDE, CCM_SIDE, CCM_SIDE)
    for net in ("VCMRF", "VCMLO"):
        x = LANDING_X[net]
        via_stack(cell, x, gate_line, "met1", "met3")
        via(cell, "via3", x - LANDING / 2, landing[0], x + LANDING / 2, landing[1])
        box(cell, "met4", x - 0.5, sheets[net][3] - 1.0, x + 0.5, landing[1])
        stub(cell, x, common_line - 0.15, gate_line)
    x_landing = LANDING_X["NBIAS"]
    via(cell, "via2", x_landing - LANDING / 2, landing[0], x_landing + LANDING / 2, landing[1])
    via(cell, "via3", x_landing - LANDING / 2, landing[0], x_landing + LANDING / 2, landing[1])
    box(cell, "met4", x_landing - 0.2, nb_sheet[3] - 1.0, x_landing + 0.2, landing[0])
    box(cell, "met4", x_landing - 0.5, landing[0] - 0.3, x_landing + 0.5, top)
    label(cell, "NBIAS", "met4", x_landing, gate_line + 0.45)

    # r_lo between the common-mode lines; r_nb from the iref trunk to the nbias landing;
    # r_tail's far end onto the shield
    rf_head, lo_head = heads["r_lo"]
    stub(cell, head_centre(rf_head), lines["r_lo"], common_line + 0.15)
    stub(cell, head_centre(lo_head), lines["r_lo"], common_line + 0.15)
    iref_head, nbias_head = heads["r_nb"]
    x_nbias = head_centre(nbias_head)
    up_y = common_line + 0.85
    trunk(cell, x_nbias, lines["r_nb"] - 0.25, up_y + 0.25,
          ((lines["r_nb"] - 0.25, lines["r_nb"] + 0.25),))
    box(cell, "met2", x_landing, up_y - 0.25, x_nbias + 0.25, up_y + 0.25)
    box(cell, "met2", x_landing - 0.25, up_y - 0.25, x_landing + 0.25, landing[1])

    # met2 trunks under the decoupling column, from the bottom pins and the mirror's bars
    lines_n = nmos["lines"]
    trunk(cell, TRUNK_X["IREF"], 0.0, lines["r_nb"] + 0.25,
          (lines_n["IREF"], (lines["r_nb"] - 0.25, lines["r_nb"] + 0.25)))
    trunk(cell, TRUNK_X["VDD"], 0.0, mirror["strip"][1], (mirror["strip"],))
    trunk(cell, TRUNK_X["VCMLO"], low["VCMLO"][0], lines["r_lo"] + 0.25,
          (low["VCMLO"], up["VCMLO"], (lines["r_lo"] - 0.25, lines["r_lo"] + 0.25)))

    # pd straight up to its landing beside nbias
    x_pd = LANDING_X["PD"]
    trunk(cell, TRUNK_X["PD"], lines_n["PD"][0], landing[1], (lines_n["PD"], low["PD"], up["PD"]))
    box(cell, "met2", TRUNK_X["PD"] - 0.25, landing[0], x_pd + LANDING / 2, landing[1])
    via(cell, "via2", x_pd - LANDING / 2, landing[0], x_pd + LANDING / 2, landing[1])

    # ndac drops to met1 at the common-mode lines' height to pass under the nbias line
    x_ndac, y_ndac = nmos["ndac_pad"]
    x_riser = LANDING_X["NDAC"]
    crossing = (common_line - 0.25, common_line + 0.25)
    trunk(cell, x_ndac, y_ndac - 0.25, crossing[1], (low["NDAC"], up["NDAC"], crossing))
    box(cell, "met1", x_ndac - 0.25, crossing[0], x_riser + 0.25, crossing[1])
    stub(cell, x_riser, crossing[0], gate_line)
    via_stack(cell, x_riser, gate_line, "met1", "met3")

    # pd and ndac pins, met4 stubs from their landings to the top edge as nbias's
    for net in ("PD", "NDAC"):
        x = LANDING_X[net]
        via(cell, "via3", x - LANDING / 2, landing[0], x + LANDING / 2, landing[1])
        box(cell, "met4", x - 0.5, landing[0] - 0.3, x + 0.5, top)
        label(cell, net, "met4", x, gate_line + 0.45)

    # grounded met2 sheet over the whole block, between the coupling plates and everything
    # below them, kept clear of every signal's met2 by the wide sheet's spacing
    signals = [polygon for polygon in cell.polygons
               if (polygon.layer, polygon.datatype) == LAYER["met2"]]
    sheet = gdstk.rectangle((-edge, 0.0), (edge, plate_top))
    layer, datatype = LAYER["met2"]
    for polygon in gdstk.boolean(sheet, gdstk.offset(signals, WIDE_GAP, join="miter"), "not",
                                 layer=layer, datatype=datatype):
        cell.add(polygon)

    # the sheet onto the bottom strip beside the inner lines, the replica's tap and r_tail's far
    # end, and the decoupling plates onto the sheet beside the nbias capacitor
    inner_tab = columns["inner"] + CC_WIDTH + MIM_PLATE - 1.0
    for side in (-1, 1):
        x0, x1 = sorted((side * SHIELD_INNER, side * (inner_tab - 2 * WIDE_GAP)))
        via(cell, "via", x0, STRIP_Y, x1, STRIP_Y + TAP)
        x0, x1 = sorted((side * SHIELD_INNER, side * half))
        via(cell, "via2", x0, CAP_Y + 0.1, x1, CAP_Y + CNB_SIDE + 0.6)
    tail_end = heads["r_tail"][1]
    via(cell, "via", tail_end[0] + 0.3, tail_end[1], tail_end[2] - 0.3, tail_end[3])
    via(cell, "via", x_tap - 0.25, REPLICA_Y, x_tap + 0.25, replica_top)

    # ports on the bottom edge, vss on the sheet
    for net, x in (("IREF", TRUNK_X["IREF"]), ("VDD", TRUNK_X["VDD"]),
                   ("VSS", -SHIELD_INNER + 1.0)):
        label(cell, net, "met2", x, 0.2)
    return cell


if __name__ == "__main__":
    write_block(draw, sys.argv[1])
