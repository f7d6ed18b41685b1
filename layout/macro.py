import math
import sys
from pathlib import Path

import gdstk

from parts import LABEL, LAYER, PIN, box, label, snap, via

BLOCKS = {
    "core": "lemixtrim_core",
    "bias": "lemixtrim_bias",
    "dac": "lemixtrim_dac",
    "comp": "lemixtrim_comp",
}

# metals from the bottom, and the via above each
METALS = ("met1", "met2", "met3", "met4", "met5")
VIA_UP = {"met1": "via", "met2": "via2", "met3": "via3", "met4": "via4"}

LAYER.update({"via4": (71, 44), "met5": (72, 20)})
LABEL["met5"] = (72, 5)
PIN["met5"] = (72, 16)

WIRE = 0.5
PAD = 0.5
POWER_PAD = 1.6


class Block:
    """A block's cell placed in the macro: translated, and turned in quarter turns after an
    optional mirror about its own x axis, as a GDS reference is."""

    def __init__(self, library, name, folder, origin=(0.0, 0.0), turns=0, mirror=False):
        source = gdstk.read_gds(Path(folder) / f"{BLOCKS[name]}.gds")
        tops = source.top_level()
        if len(tops) != 1 or tops[0].name != BLOCKS[name]:
            raise SystemExit(f"macro: {BLOCKS[name]}.gds holds {[c.name for c in tops]}")
        self.name = name
        self.cell = tops[0]
        for cell in source.cells:
            library.add(cell)
        self.turns = turns % 4
        self.mirror = mirror
        self.origin = origin
        self.reference = None

    def local_box(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        corners = [self.place((x, y)) for x in (x0, x1) for y in (y0, y1)]
        xs, ys = zip(*corners)
        return (min(xs), min(ys)), (max(xs), max(ys))

    def place(self, point):
        x, y = point
        if self.mirror:
            y = -y
        for _ in range(self.turns):
            x, y = -y, x
        return (snap(x + self.origin[0]), snap(y + self.origin[1]))

    def size(self):
        (x0, y0), (x1, y1) = self.local_box()
        return x1 - x0, y1 - y0

    def put(self, macro, x0, y0):
        """Place the block with its box's lower left corner at (x0, y0)."""
        self.origin = (0.0, 0.0)
        (bx, by), _ = self.local_box()
        self.origin = (snap(x0 - bx), snap(y0 - by))
        self.reference = gdstk.Reference(self.cell, self.origin, rotation=self.turns * math.pi / 2,
                                         x_reflection=self.mirror)
        macro.add(self.reference)

    def anchor(self, macro, point, target):
        """Place the block so that its own point, after the mirror and the turns, lands on
        target; a block whose box grows past a pin (a planted fault's wider row) then grows
        outward without moving its pins."""
        self.origin = (0.0, 0.0)
        x, y = self.place(point)
        self.origin = (snap(target[0] - x), snap(target[1] - y))
        self.reference = gdstk.Reference(self.cell, self.origin, rotation=self.turns * math.pi / 2,
                                         x_reflection=self.mirror)
        macro.add(self.reference)

    def pins(self, net):
        """Metal rectangles under the block's labels of net, in the macro's coordinates, as
        (metal, (x0, y0, x1, y1)); the rectangle is the bounding box of the labelled polygon."""
        found = []
        for text in self.cell.labels:
            if text.text != net:
                continue
            metal = next((name for name, key in LABEL.items()
                          if key == (text.layer, text.texttype)), None)
            if metal is None:
                continue
            layer, datatype = LAYER[metal]
            shapes = [polygon for polygon in self.cell.get_polygons(layer=layer, datatype=datatype)
                      if gdstk.inside([text.origin], polygon)[0]]
            if not shapes:
                raise SystemExit(f"macro: {self.name} label {net} on {metal} lies on no {metal}")
            (a, b), (c, d) = shapes[0].bounding_box()
            corners = [self.place(point) for point in ((a, b), (c, d))]
            (x0, y0), (x1, y1) = corners
            found.append((metal, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))
        if not found:
            raise SystemExit(f"macro: {self.name} has no label {net} on metal")
        return found

    def pin(self, net, metal=None, side=None):
        """One pin of net, on metal if given, the one nearest the side (left, right, bottom, top)."""
        found = [(layer, rect) for layer, rect in self.pins(net) if metal in (None, layer)]
        if not found:
            raise SystemExit(f"macro: {self.name} has no {net} on {metal}")
        key = {"left": lambda item: item[1][0], "right": lambda item: -item[1][2],
               "bottom": lambda item: item[1][1], "top": lambda item: -item[1][3],
               None: lambda item: 0}[side]
        return sorted(found, key=key)[0]


def stack(cell, x, y, lower, upper, width=PAD, height=PAD):
    """Via stack centred at (x, y) from metal lower up to metal upper."""
    low, high = METALS.index(lower), METALS.index(upper)
    for metal in METALS[low:high]:
        cut = VIA_UP[metal]
        if cut == "via4":
            via4(cell, x, y, max(width, POWER_PAD), max(height, POWER_PAD))
        else:
            via(cell, cut, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via4(cell, x, y, width, height):
    x0, y0, x1, y1 = x - width / 2, y - height / 2, x + width / 2, y + height / 2
    box(cell, "met4", x0, y0, x1, y1)
    box(cell, "met5", x0, y0, x1, y1)
    # 0.8 um cuts at 0.8 um spacing, 0.31 um inside met5
    inset = 0.31
    size, space = 0.8, 0.8
    pitch = size + space
    columns = max(1, int((x1 - x0 - 2 * inset - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - 2 * inset - size) / pitch + 1e-6) + 1)
    left = (x0 + x1 - (columns - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
    for column in range(columns):
        for row in range(rows):
            box(cell, "via4", left + column * pitch, bottom + row * pitch,
                left + column * pitch + size, bottom + row * pitch + size)


def wire(cell, metal, points, width=WIRE):
    """Manhattan wire through the points, each segment a rectangle that covers the corners."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise SystemExit(f"macro: wire {points} is not manhattan")
        box(cell, metal, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half,
            max(ya, yb) + half)


def route(cell, legs, width=WIRE, pad=PAD):
    """A net along listed legs [(metal, [points])], with a via stack where one leg's last
    point meets the next leg's first point on another metal."""
    for index, (metal, points) in enumerate(legs):
        wire(cell, metal, points, width)
        if index + 1 < len(legs):
            next_metal, next_points = legs[index + 1]
            if points[-1] != next_points[0]:
                raise SystemExit(f"macro: legs {points[-1]} and {next_points[0]} do not meet")
            if next_metal != metal:
                lower, upper = sorted((metal, next_metal), key=METALS.index)
                stack(cell, *points[-1], lower, upper, pad, pad)


def edge_pin(cell, net, metal, rect, at):
    """A pin of the macro: metal rect reaching the cell's edge, labelled at the point at."""
    box(cell, metal, *rect)
    label(cell, net, metal, *at)



# floorplan, in um from the macro's lower left corner. The bias block runs along the bottom
# edge with its rf pins on the left edge and its lo pins on the right; the core stands above
# it on the left, the dac beside the core and the comparator, turned over, above the dac. The
# digital lines run down a channel at the right edge to the bottom edge, where iref and the
# supplies also leave, and the outputs leave at the top edge.
STRIP = 2.6
LEFT = 4.0
GAP = 6.6
TRACK = 0.8
DIGITAL_PITCH = 0.7
DIGITAL = 0.3
DIGITAL_PAD = 0.37
CHANNEL_PITCH = 0.6

# tracks over the bias block, bottom up: the lo gates, a ground track, the rf gate on top
C1_TRACKS = ("GLOP", "GLON", "VSS", "NDAC", "PD", "NBIAS", "GRFN")

# tracks between the dac and the comparator, bottom up, and the channel's lines from the left
G2_TRACKS = ("PD", "TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "COMP", "SWAP", "CEN",
             "CLK")
CHANNEL = ("TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "COMP", "SWAP", "CEN", "CLK")

# the dac's outputs, each onto the output bus of the same name
DAC_OUTPUTS = {"OUTP": "OUTP", "OUTN": "OUTN"}

# risers from the core's output bars to the top edge, in the core's own x
CORE_RISERS = {"OUTP": 36.0, "OUTN": 40.0, "VCMO": 44.0}

# the left channel: the rf gate, a ground shield, the lo gate
LEFT_COLUMNS = {"GRFP": None, "VSS": 2.2, "GLOP": 3.1}

# ground drops onto the core's ring, in the core's own x, and onto the bias block's shield sheet
CORE_GROUND = (10.0, 42.0)
SHEET_GROUND = (40.0, 50.0, 95.0, 105.0)
VSS_PIN_X = 40.0

# the supplies down the channel, as met5 straps over the digital lines
STRAP = 1.6


def mid(a, b):
    return snap((a + b) / 2)


def centre_x(rect):
    return mid(rect[0], rect[2])


def centre_y(rect):
    return mid(rect[1], rect[3])


def draw(library, folder):
    macro = library.new_cell("lemixtrim")
    bias = Block(library, "bias", folder)
    core = Block(library, "core", folder)
    dac = Block(library, "dac", folder)
    comp = Block(library, "comp", folder, mirror=True)

    # placement; the bias block by its rf edge, which its rf pins' plate reaches
    (_, bottom), _ = bias.local_box()
    rf_edge = min(rect[0] for _, rect in bias.pins("RFP"))
    bias.anchor(macro, (rf_edge, bottom), (0, STRIP))
    bias_top = snap(STRIP + bias.size()[1])
    tracks = {net: snap(bias_top + 0.7 + index * TRACK) for index, net in enumerate(C1_TRACKS)}
    band = snap(tracks[C1_TRACKS[-1]] + 0.8)
    core.put(macro, LEFT, band)
    core_right = snap(LEFT + core.size()[0])
    dac_x = snap(core_right + GAP)
    dac.put(macro, dac_x, band)
    dac_top = snap(band + dac.size()[1])
    digital = {net: snap(dac_top + 0.88 + index * DIGITAL_PITCH)
               for index, net in enumerate(G2_TRACKS)}
    comp_y = snap(digital[G2_TRACKS[-1]] + 0.55)
    comp.put(macro, dac_x, comp_y)
    comp_top = snap(comp_y + comp.size()[1])
    bus = {"OUTP": snap(comp_top + 0.5), "OUTN": snap(comp_top + 1.4)}
    height = snap(comp_top + 2.1)
    channel_x = snap(dac_x + dac.size()[0] + 0.8)
    lines = {net: snap(channel_x + index * CHANNEL_PITCH) for index, net in enumerate(CHANNEL)}
    width = snap(lines[CHANNEL[-1]] + 1.4)
    gap = {"GRFN": snap(core_right + 0.8), "GLON": snap(core_right + 1.9),
           "VSS": snap(core_right + 3.0), "OUTP": snap(core_right + 4.1),
           "OUTN": snap(core_right + 4.9), "PD": snap(dac_x - 0.8),
           "VDD": snap(core_right + 1.7)}
    vdd_x = snap(channel_x + STRAP / 2)
    vss_x = snap(channel_x + 2.5 * STRAP)

    def stub(net):
        return centre_x(bias.pin(net, "met4")[1])

    def rise(net):
        return [("met4", [(stub(net), bias_top), (stub(net), tracks[net])])]

    # the gates, each from its stub on the bias block's top edge to its pin at the core's side
    grfp = core.pin("GRFP", "met2", "left")[1]
    route(macro, [("met4", [(stub("GRFP"), bias_top), (stub("GRFP"), centre_y(grfp))]),
                  ("met2", [(stub("GRFP"), centre_y(grfp)), (grfp[0] + 0.3, centre_y(grfp))])])
    glop = core.pin("GLOP", "met2", "left")[1]
    x = LEFT_COLUMNS["GLOP"]
    route(macro, rise("GLOP") + [
        ("met3", [(stub("GLOP"), tracks["GLOP"]), (x, tracks["GLOP"])]),
        ("met4", [(x, tracks["GLOP"]), (x, centre_y(glop))]),
        ("met2", [(x, centre_y(glop)), (glop[0] + 0.3, centre_y(glop))])])
    for net in ("GRFN", "GLON"):
        pin = core.pin(net, "met2", "right")[1]
        route(macro, rise(net) + [
            ("met3", [(stub(net), tracks[net]), (gap[net], tracks[net])]),
            ("met4", [(gap[net], tracks[net]), (gap[net], centre_y(pin))]),
            ("met2", [(gap[net], centre_y(pin)), (pin[2] - 0.3, centre_y(pin))])])
    nbias = core.pin("NBIAS", "met2", "bottom")[1]
    x = centre_x(nbias)
    route(macro, rise("NBIAS") + [
        ("met3", [(stub("NBIAS"), tracks["NBIAS"]), (x, tracks["NBIAS"])]),
        ("met4", [(x, tracks["NBIAS"]), (x, nbias[1] + 0.4)]),
        ("met2", [(x, nbias[1] + 0.4), (x, nbias[1] + 0.6)])])

    # the dac's reference diode's gate, and the comparator's bias leg across to its pin
    ndac = dac.pin("NDAC", "met3")[1]
    x = centre_x(ndac)
    route(macro, rise("NDAC") + [
        ("met3", [(stub("NDAC"), tracks["NDAC"]), (x, tracks["NDAC"])]),
        ("met4", [(x, tracks["NDAC"]), (x, ndac[1] + 0.5)]),
        ("met3", [(x, ndac[1] + 0.5), (x, ndac[1] + 0.8)])])
    pd = comp.pin("PD", "met3")[1]
    x = centre_x(pd)
    route(macro, rise("PD") + [
        ("met3", [(stub("PD"), tracks["PD"]), (gap["PD"], tracks["PD"])]),
        ("met4", [(gap["PD"], tracks["PD"]), (gap["PD"], digital["PD"])])])
    stack(macro, gap["PD"], digital["PD"], "met3", "met4")
    route(macro, [("met3", [(gap["PD"], digital["PD"]), (x, digital["PD"])]),
                  ("met2", [(x, digital["PD"]), (x, pd[1] + 0.2)]),
                  ("met3", [(x, pd[1] + 0.2), (x, pd[1] + 0.4)])],
          width=DIGITAL, pad=DIGITAL_PAD)

    # digital lines: up from the dac's trim pins or down from the comparator's, along their
    # track to the channel, and down the channel to the bottom edge
    for net in CHANNEL:
        block = dac if net.startswith("TRIM") else comp
        metal, pin = block.pin(net)
        x = centre_x(pin)
        y = digital[net]
        legs = []
        if block is dac:
            legs.append(("met2", [(x, pin[3] - 0.2), (x, y)]))
        elif metal == "met1":
            legs += [("met1", [(x, pin[1] + 0.3), (x, pin[1] - 0.3)]),
                     ("met2", [(x, pin[1] - 0.3), (x, y)])]
        else:
            legs += [("met3", [(x, pin[1] + 0.4), (x, pin[1] + 0.2)]),
                     ("met2", [(x, pin[1] + 0.2), (x, y)])]
        legs += [("met3", [(x, y), (lines[net], y)]),
                 ("met2", [(lines[net], y), (lines[net], DIGITAL / 2)])]
        route(macro, legs, width=DIGITAL, pad=DIGITAL_PAD)
        edge_pin(macro, net, "met2", (lines[net] - DIGITAL / 2, 0, lines[net] + DIGITAL / 2, 0.6),
                 (lines[net], 0.3))

    # outputs: risers from the core's bars to the top edge, the dac's outputs up the gap, and
    # a bus across the comparator's top to its inputs
    comp_inputs = {"OUTP": comp.pin("INP", "met1")[1], "OUTN": comp.pin("INN", "met1")[1]}
    for net, offset in CORE_RISERS.items():
        bar = core.pin(net, "met2", "top")[1]
        x = snap(LEFT + offset)
        route(macro, [("met2", [(x, centre_y(bar)), (x, centre_y(bar))]),
                      ("met3", [(x, centre_y(bar)), (x, height - 0.25)])])
        box(macro, "met3", x - WIRE / 2, height - 0.6, x + WIRE / 2, height)
        label(macro, net, "met3", x, height - 0.3)
        if net in bus:
            stack(macro, x, bus[net], "met3", "met4")
            end = comp_inputs[net]
            x_end = centre_x(end)
            route(macro, [("met4", [(x, bus[net]), (x_end, bus[net])]),
                          ("met1", [(x_end, bus[net]), (x_end, bus[net])])])
            wire(macro, "met1", [(x_end, bus[net]), (x_end, end[3] - 0.2)], 0.2)
    for pin_net, bus_net in DAC_OUTPUTS.items():
        pin = dac.pin(pin_net, "met3", "left")[1]
        x = gap[pin_net]
        route(macro, [("met3", [(pin[0] + 0.3, centre_y(pin)), (x, centre_y(pin)),
                                (x, bus[bus_net])]),
                      ("met4", [(x, bus[bus_net]), (x, bus[bus_net])])])

    # ground: a track over the bias block from the channel, the core's ring and the dac's,
    # shields beside the lo gates in the left channel and in the gap, and the comparator's bar
    y = tracks["VSS"]
    route(macro, [("met3", [(vss_x, y), (LEFT_COLUMNS["VSS"], y)])])
    route(macro, [("met3", [(LEFT_COLUMNS["VSS"], y), (LEFT_COLUMNS["VSS"], y)]),
                  ("met4", [(LEFT_COLUMNS["VSS"], y), (LEFT_COLUMNS["VSS"], centre_y(glop) + 0.3)])],
          width=0.4)
    ring = core.pin("VSS", "met1", "bottom")[1]
    for offset in CORE_GROUND:
        x = snap(LEFT + offset)
        route(macro, [("met3", [(x, y), (x, y)]), ("met4", [(x, y), (x, centre_y(ring))]),
                      ("met1", [(x, centre_y(ring)), (x, centre_y(ring))])])
    dac_ring = dac.pin("VSS", "met1", "left")[1]
    x = centre_x(dac_ring)
    route(macro, [("met3", [(x, y), (x, y)]), ("met4", [(x, y), (x, dac_ring[1] + 0.6)]),
                  ("met1", [(x, dac_ring[1] + 0.6), (x, dac_ring[1] + 0.6)])])
    comp_ground = comp.pin("VSS", "met2", "left")[1]
    x = gap["VSS"]
    route(macro, [("met3", [(x, y), (x, y)]),
                  ("met4", [(x, y), (x, centre_y(comp_ground)), (gap["PD"], centre_y(comp_ground))]),
                  ("met2", [(gap["PD"], centre_y(comp_ground)),
                            (comp_ground[0] + 0.3, centre_y(comp_ground))])])

    # supplies down the channel on met5, to the bottom strip and the bias block's own pins;
    # ground on met3 over vdd's met4 in the strip
    ground_y, supply_y = 1.8, 0.6
    wire(macro, "met5", [(vdd_x, supply_y + 0.5), (vdd_x, height - STRAP / 2 - 0.1)], STRAP)
    wire(macro, "met5", [(vss_x, ground_y), (vss_x, y)], STRAP)
    stack(macro, vss_x, y, "met3", "met5")
    stack(macro, vss_x, ground_y, "met3", "met5")
    stack(macro, vdd_x, supply_y + 0.5, "met4", "met5")
    wire(macro, "met3", [(min(SHEET_GROUND), ground_y), (vss_x, ground_y)])
    for x in SHEET_GROUND:
        route(macro, [("met2", [(x, STRIP + 0.3), (x, ground_y)]),
                      ("met3", [(x, ground_y), (x, ground_y)])])
    box(macro, "met2", VSS_PIN_X - 0.5, 0, VSS_PIN_X + 0.5, STRIP + 0.3)
    label(macro, "VSS", "met2", VSS_PIN_X, 0.3)
    vdd = bias.pin("VDD", "met2", "bottom")[1]
    x = centre_x(vdd)
    route(macro, [("met2", [(x, STRIP + 0.3), (x, supply_y)]),
                  ("met4", [(x, supply_y), (vdd_x, supply_y), (vdd_x, supply_y + 0.5)])])
    box(macro, "met2", vdd[0], 0, vdd[2], STRIP + 0.3)
    label(macro, "VDD", "met2", x, 0.3)
    iref = bias.pin("IREF", "met2", "bottom")[1]
    box(macro, "met2", iref[0], 0, iref[2], STRIP + 0.3)
    label(macro, "IREF", "met2", centre_x(iref), 0.3)
    # vdd to the dac's top bar, the comparator's bar and the core's
    dac_vdd = dac.pin("VDD", "met1", "top")[1]
    x = snap(dac_vdd[0] + 0.4)
    wire(macro, "met5", [(vdd_x, centre_y(dac_vdd)), (x, centre_y(dac_vdd))], STRAP)
    stack(macro, x, centre_y(dac_vdd), "met1", "met5")
    top_strap = snap(height - STRAP / 2 - 0.1)
    core_vdd = core.pin("VDD", "met2", "top")[1]
    x_core = snap(LEFT + 2.0)
    wire(macro, "met5", [(vdd_x, top_strap), (x_core, top_strap), (x_core, centre_y(core_vdd))],
         STRAP)
    stack(macro, x_core, centre_y(core_vdd), "met2", "met5")
    # the comparator's bar from its left end down the gap to the core's, on met2 under the
    # output risers, since a stack up to met5 beside the comparator would meet the output bus
    comp_vdd = comp.pin("VDD", "met2", "left")[1]
    wire(macro, "met2", [(comp_vdd[0] + 0.3, centre_y(comp_vdd)), (gap["VDD"], centre_y(comp_vdd)),
                         (gap["VDD"], centre_y(core_vdd)), (core_vdd[2] - 0.3, centre_y(core_vdd))])

    # rf and lo pins at the side edges; lon crosses the channel under the strip's supplies
    rfp = bias.pin("RFP", "met3", "left")[1]
    label(macro, "RFP", "met3", 0.3, centre_y(rfp))
    rfn = bias.pin("RFN", "met2", "left")[1]
    label(macro, "RFN", "met2", 0.3, centre_y(rfn))
    lop = bias.pin("LOP", "met3", "right")[1]
    y = mid(lop[1], lop[3])
    box(macro, "met3", lop[2] - 0.5, y - 0.5, width, y + 0.5)
    label(macro, "LOP", "met3", width - 0.3, y)
    lon = bias.pin("LON", "met2", "right")[1]
    x = snap(lon[2] - 1.0)
    route(macro, [("met2", [(x, lon[1] + 0.3), (x, 0.5)]),
                  ("met1", [(x, 0.5), (width - 0.6, 0.5)]),
                  ("met3", [(width - 0.6, 0.5), (width - 0.25, 0.5)])])
    box(macro, "met3", width - 0.85, 0.25, width, 0.75)
    label(macro, "LON", "met3", width - 0.3, 0.5)

    box(macro, "boundary", 0, 0, width, height)
    return macro


def build(path):
    path = Path(path)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    macro = draw(library, path.parent)
    library.write_gds(path)
    print(f"wrote {path}: lemixtrim, {macro.bounding_box()[1][0]:.2f} um x "
          f"{macro.bounding_box()[1][1]:.2f} um")


if __name__ == "__main__":
    build(sys.argv[1])
