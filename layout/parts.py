from pathlib import Path

import gdstk

GRID = 0.005

LAYER = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
    "polyres": (66, 13),
    "boundary": (235, 4),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}

# cut size, cut space, enclosure by the layer below and above (x, y)
CUT = {
    "licon": (0.17, 0.17),
    "mcon": (0.17, 0.19),
    "via": (0.15, 0.17),
    "via2": (0.20, 0.20),
}
VIA_BELOW = {"via": "met1", "via2": "met2"}
VIA_ABOVE = {"via": "met2", "via2": "met3"}
VIA_ENCLOSURE = {"via": (0.085, 0.085), "via2": (0.085, 0.065)}
METAL_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30}

# mos finger: contact column, gate to contact space, diffusion past the outer contact
CONTACT = 0.17
GATE_TO_CONTACT = 0.08
DIFF_END = 0.06
POLY_PAST_DIFF = 0.13
IMPLANT_OVER_DIFF = 0.125

# every row has a tap strip this tall along its bottom and top edges
TAP = 0.5

# res_high_po heads, as the kit's own generator draws them
HEAD = 2.08
HEAD_SLOT = (0.19, 2.0)
RES_PSDM = 0.11
RES_NPC = 0.095
RES_RPM = 0.2


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    layer_number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))
    return (x0, y0, x1, y1)


def cuts(cell, layer, x0, y0, x1, y1):
    """Centre an array of cuts inside a region that already includes the enclosures."""
    size, space = CUT[layer]
    pitch = size + space
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
    bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            box(cell, layer, x, y, x + size, y + size)
    return columns * rows


def via(cell, layer, x0, y0, x1, y1):
    """Via array in a region, with both metals drawn around it."""
    ex, ey = VIA_ENCLOSURE[layer]
    box(cell, VIA_BELOW[layer], x0, y0, x1, y1)
    box(cell, VIA_ABOVE[layer], x0, y0, x1, y1)
    cuts(cell, layer, x0 + ex, y0 + ey, x1 - ex, y1 - ey)


def via_stack(cell, x, y, bottom, top, width=0.5, height=0.5):
    """Stack of cuts centred at (x, y) from li or met1 up to met2 or met3."""
    order = ["li", "met1", "met2", "met3"]
    x0, y0, x1, y1 = x - width / 2, y - height / 2, x + width / 2, y + height / 2
    for lower, upper in zip(order, order[1:]):
        if order.index(lower) < order.index(bottom) or order.index(upper) > order.index(top):
            continue
        if lower == "li":
            box(cell, "li", x0, y0, x1, y1)
            box(cell, "met1", x0, y0, x1, y1)
            cuts(cell, "mcon", x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)
        else:
            via(cell, "via" if lower == "met1" else "via2", x0, y0, x1, y1)


def label(cell, net, layer, x, y, pin=True):
    layer_number, texttype = LABEL[layer]
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=layer_number, texttype=texttype))
    if pin:
        pin_layer, pin_type = PIN[layer]
        half = METAL_WIDTH[layer] / 2
        cell.add(gdstk.rectangle((snap(x - half), snap(y - half)), (snap(x + half), snap(y + half)),
                                 layer=pin_layer, datatype=pin_type))


def finger_pitch(length):
    return CONTACT + 2 * GATE_TO_CONTACT + length


def mos_width(fingers, length):
    return 2 * DIFF_END + (fingers + 1) * CONTACT + fingers * (2 * GATE_TO_CONTACT + length)


# half-width of a finger's met1 column, as mos draws it
COLUMN_HALF = 0.115


def centre(span):
    return (span[0] + span[1]) / 2


def column(cell, x, y0, y1):
    """Met1 from y0 to y1 at a finger's column x, as wide as mos draws it."""
    box(cell, "met1", x - COLUMN_HALF, y0, x + COLUMN_HALF, y1)


def mos(cell, x0, y0, width, length, fingers):
    """NMOS fingers on one diffusion from (x0, y0), each column contacted up to met1.

    Every gate runs 0.13 um past the diffusion at both ends, where a gate bar can join it.
    Returns the x centres of the source and drain columns and the x spans of the gates.
    """
    pitch = finger_pitch(length)
    total = mos_width(fingers, length)
    box(cell, "diff", x0, y0, x0 + total, y0 + width)
    box(cell, "nsdm", x0 - IMPLANT_OVER_DIFF, y0 - IMPLANT_OVER_DIFF,
        x0 + total + IMPLANT_OVER_DIFF, y0 + width + IMPLANT_OVER_DIFF)

    columns = [x0 + DIFF_END + CONTACT / 2 + index * pitch for index in range(fingers + 1)]
    for x in columns:
        box(cell, "li", x - CONTACT / 2, y0 - 0.02, x + CONTACT / 2, y0 + width + 0.02)
        cuts(cell, "licon", x - CONTACT / 2, y0 + 0.06, x + CONTACT / 2, y0 + width - 0.06)
        column(cell, x, y0, y0 + width)
        # the column's met1 is only 0.03 um wider than an mcon, so its ends need 0.06 um
        cuts(cell, "mcon", x - CONTACT / 2, y0 + 0.06, x + CONTACT / 2, y0 + width - 0.06)

    gates = []
    for index in range(fingers):
        left = columns[index] + CONTACT / 2 + GATE_TO_CONTACT
        upper = y0 + width + POLY_PAST_DIFF
        lower = y0 - POLY_PAST_DIFF
        box(cell, "poly", left, lower, left + length, upper)
        gates.append((left, left + length))
    return {"columns": columns, "gates": gates, "x1": x0 + total, "y1": y0 + width}


def gate_bar(cell, x0, x1, y, contacts_from=None, contacts_to=None):
    """Horizontal poly bar 0.33 um tall from y, with licons and an li strip along it.

    A bar meant to join gates must start 0.13 um or more from the diffusion; 0.13 keeps the
    licons 0.21 um off it and the li strip 0.19 um off the columns' li.
    """
    box(cell, "poly", x0, y, x1, y + 0.33)
    start = x0 if contacts_from is None else contacts_from
    stop = x1 if contacts_to is None else contacts_to
    box(cell, "npc", start - 0.02, y - 0.02, stop + 0.02, y + 0.35)
    box(cell, "li", start + 0.0, y + 0.08, stop - 0.0, y + 0.25)
    cuts(cell, "licon", start + 0.08, y + 0.08, stop - 0.08, y + 0.25)
    return (start, y + 0.08, stop, y + 0.25)


def tap(cell, implant, x0, y0, x1, y1, metal=True):
    """Tap strip on psdm or nsdm with li, and met1 over it unless metal is False."""
    box(cell, "tap", x0, y0, x1, y1)
    box(cell, implant, x0 - IMPLANT_OVER_DIFF, y0 - IMPLANT_OVER_DIFF,
        x1 + IMPLANT_OVER_DIFF, y1 + IMPLANT_OVER_DIFF)
    box(cell, "li", x0, y0, x1, y1)
    cuts(cell, "licon", x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)
    if metal:
        box(cell, "met1", x0, y0, x1, y1)
        cuts(cell, "mcon", x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)


def ptap(cell, x0, y0, x1, y1, metal=True):
    """p+ substrate tap strip."""
    tap(cell, "psdm", x0, y0, x1, y1, metal)


def resistor(cell, x_centre, y0, width, length):
    """Straight vertical res_high_po from y0 (bottom of the lower head), as the kit draws it.

    The body marker is exactly length long. Returns the met1 rectangles of the lower and
    upper heads.
    """
    half = width / 2
    body0 = y0 + HEAD
    body1 = body0 + length
    box(cell, "poly", x_centre - half, y0, x_centre + half, body1 + HEAD)
    box(cell, "polyres", x_centre - half, body0, x_centre + half, body1)
    box(cell, "psdm", x_centre - half - RES_PSDM, y0 - RES_PSDM,
        x_centre + half + RES_PSDM, body1 + HEAD + RES_PSDM)
    box(cell, "npc", x_centre - half - RES_NPC, y0 - RES_NPC,
        x_centre + half + RES_NPC, body1 + HEAD + RES_NPC)
    rpm_x = max(RES_RPM, (1.27 - width) / 2)
    box(cell, "rpm", x_centre - half - rpm_x, y0 - RES_RPM, x_centre + half + rpm_x,
        body1 + HEAD + RES_RPM)

    # slots on a 0.71 um pitch, as in the kit's generator
    slot_w, slot_h = HEAD_SLOT
    slots = max(1, int((width - 0.45) / 0.71 + 1e-6) + 1) if width > 0.5 else 1
    first = x_centre - (slots - 1) * 0.71 / 2
    heads = []
    for lower, upper, slot_y in ((y0, body0, body0 - slot_h), (body1, body1 + HEAD, body1)):
        for index in range(slots):
            x = first + index * 0.71
            box(cell, "licon", x - slot_w / 2, slot_y, x + slot_w / 2, slot_y + slot_h)
        li_y0, li_y1 = (lower, upper + 0.08) if upper == body0 else (lower - 0.08, upper)
        box(cell, "li", x_centre - half, li_y0, x_centre + half, li_y1)
        metal_half = half - 0.02 if width > 0.5 else 0.125
        m_y0, m_y1 = (lower + 0.03, upper + 0.055) if upper == body0 else (lower - 0.055, upper - 0.03)
        heads.append(box(cell, "met1", x_centre - metal_half, m_y0, x_centre + metal_half, m_y1))
        cuts(cell, "mcon", x_centre - metal_half + 0.03, m_y0 + 0.03, x_centre + metal_half - 0.03,
             m_y1 - 0.03)
    return heads


# layers and rules above met3, and the n-well, for the bias block's pmos and mim capacitors
LAYER.update({"nwell": (64, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44)})
LABEL["met4"] = (71, 5)
PIN["met4"] = (71, 16)
CUT["via3"] = (0.20, 0.20)
VIA_BELOW["via3"] = "met3"
VIA_ABOVE["via3"] = "met4"
VIA_ENCLOSURE["via3"] = (0.09, 0.09)
METAL_WIDTH["met4"] = 0.30

NWELL_OVER_DIFF = 0.18

# mim: met3 plate past the capm, via3 field inset from the capm, met4 over the field
MIM_PLATE = 0.2
MIM_CUT_INSET = 0.26
MIM_TOP_INSET = 0.195


def pmos(cell, x0, y0, width, length, fingers):
    """PMOS fingers as mos draws them, on p implant, in an n-well 0.18 um past the diffusion."""
    scratch = gdstk.Cell("pmos")
    device = mos(scratch, x0, y0, width, length, fingers)
    nsdm = LAYER["nsdm"]
    for polygon in scratch.polygons:
        if (polygon.layer, polygon.datatype) != nsdm:
            cell.add(polygon)
    x1, y1 = device["x1"], device["y1"]
    box(cell, "psdm", x0 - IMPLANT_OVER_DIFF, y0 - IMPLANT_OVER_DIFF, x1 + IMPLANT_OVER_DIFF,
        y1 + IMPLANT_OVER_DIFF)
    box(cell, "nwell", x0 - NWELL_OVER_DIFF, y0 - NWELL_OVER_DIFF, x1 + NWELL_OVER_DIFF,
        y1 + NWELL_OVER_DIFF)
    return device


def ntap(cell, x0, y0, x1, y1, metal=True):
    """n+ tap strip in its own n-well."""
    tap(cell, "nsdm", x0, y0, x1, y1, metal)
    box(cell, "nwell", x0 - NWELL_OVER_DIFF, y0 - NWELL_OVER_DIFF,
        x1 + NWELL_OVER_DIFF, y1 + NWELL_OVER_DIFF)


def mim(cell, x0, y0, width, length):
    """sky130_fd_pr__cap_mim_m3_1 with its capm exactly width x length from (x0, y0).

    The met3 bottom plate runs 0.2 um past the capm, as in the kit's cell, and the top plate
    is a met4 sheet on a via3 field over the whole capm. Returns the plate and the sheet.
    """
    x1, y1 = x0 + width, y0 + length
    box(cell, "capm", x0, y0, x1, y1)
    plate = box(cell, "met3", x0 - MIM_PLATE, y0 - MIM_PLATE, x1 + MIM_PLATE, y1 + MIM_PLATE)
    cuts(cell, "via3", x0 + MIM_CUT_INSET, y0 + MIM_CUT_INSET, x1 - MIM_CUT_INSET,
         y1 - MIM_CUT_INSET)
    top = box(cell, "met4", x0 + MIM_TOP_INSET, y0 + MIM_TOP_INSET, x1 - MIM_TOP_INSET,
              y1 - MIM_TOP_INSET)
    return plate, top


def write_block(draw, path):
    """Draw one block into a new library, write its GDS and print its size."""
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = draw(library)
    library.write_gds(path)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {path}: {cell.name}, {x1 - x0:.2f} um x {y1 - y0:.2f} um")
