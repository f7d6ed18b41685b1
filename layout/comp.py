import sys

import gdstk

from parts import (CONTACT, DIFF_END, GATE_TO_CONTACT, IMPLANT_OVER_DIFF, NWELL_OVER_DIFF,
                   POLY_PAST_DIFF, box, cuts, label, mim, mos, ptap, resistor, snap, tap, write_block)

LVTN = (125, 44)

# met2 tracks, met1 pads on a via, met3 pads on a via2
TRACK = 0.34
TRACK_PITCH = 0.5
TRACK_SPACE = 0.2
HALF = 0.13
RISER_HALF = 0.185

# diffusion past the end contacts and contact to gate, at the rules' limits
TIGHT_END = 0.04
TIGHT_GAP = 0.055

# gate pads: bar gap from n and p diffusion, bar height and the step to the next level
GAP = {"n": 0.13, "p": 0.155}
BAR = 0.33
LEVEL_STEP = 0.54
POLY_SPACE = 0.21
STUB_SPACE = 0.4

# supply rails: a tap strip with met2 over it
RAIL = 0.5
RAIL_GAP = 0.3

# corridors for met1 jumpers between strips
CORRIDOR_EDGE = 0.27
CORRIDOR_PITCH = 0.4
STRIP_SPACE = 0.4

# loads: three segments a side, the innermost carrying the output at its top
RES_WIDTH = 0.35
RES_LENGTH = 11.5
RES_X = (19.5, 20.5, 21.5)
RES_Y = 1.2
HEADS = 2 * 2.08

# mim pair on one bottom plate; the outputs land 2.3 um past the caps, as magic keeps other
# met3 1.34 um from a capm
CAP_SIDE = 9.4
CAP_GAP = 0.84
LANDING = 12.7

# half-width of the latch and its buffers, where only their own nets run
LATCH = 7.0

# input path: the cross switch just above the bottom edge and the pair right above it, so that
# each input reaches the pair's gates within about 4 um of its pin. the lower vss rail stays on
# the vss pin, which holds the preamp row where it was
INPUT_X = 1.475
RAIL_CLEAR = 1.6
SWITCH_Y = 1.45
PAIR_Y = 3.9
JOG_Y = 0.25
JOIN_Y = 3.25
EXITS = {"SWAP": 2.8, "swapb": 2.2}
VSS_Y = 18.675

SUPPLIES = ("VDD", "VSS")
INTERNAL = ("sq1", "sb1", "sb2", "gck1")


class Strip:
    """Fingers on one diffusion: the nets of its columns and gates, left to right.

    ties join a column to the gate bar beside it in li, drops take a column into the gate
    channel instead of the sd channel, and shift moves a gate group's contact along its bar.
    tight draws the contacts at the rules' own 0.055 um from the gates and 0.04 um from the
    diffusion's ends, for a strip whose junctions load the inputs.
    """

    def __init__(self, name, width, length, columns, gates, ties=(), drops=(), shift=0.0,
                 lvt=False, tight=False):
        if len(columns) != len(gates) + 1:
            raise SystemExit(f"comp: strip {name} needs one more column than gates")
        self.name = name
        self.width = width
        self.length = length
        self.columns = columns
        self.gates = gates
        self.ties = ties
        self.drops = drops
        self.shift = shift
        self.lvt = lvt
        self.end, self.gap = (TIGHT_END, TIGHT_GAP) if tight else (DIFF_END, GATE_TO_CONTACT)
        self.x = 0.0

    @property
    def span(self):
        fingers = len(self.gates)
        return 2 * self.end + (fingers + 1) * CONTACT + fingers * (2 * self.gap + self.length)

    def column_x(self, index):
        pitch = CONTACT + 2 * self.gap + self.length
        return self.x + self.end + CONTACT / 2 + index * pitch

    def gate_span(self, index):
        left = self.column_x(index) + CONTACT / 2 + self.gap
        return left, left + self.length

    def groups(self):
        """Runs of neighbouring gates on one net."""
        runs = []
        for index, net in enumerate(self.gates):
            if runs and runs[-1][0] == net:
                runs[-1][1].append(index)
            else:
                runs.append((net, [index]))
        return runs


class Layout:
    """The cell, with the nets of its wires kept for a spacing check before the decks run."""

    def __init__(self, cell):
        self.cell = cell
        self.shapes = []
        self.cuts = []

    def box(self, layer, x0, y0, x1, y1, net=None):
        rectangle = box(self.cell, layer, x0, y0, x1, y1)
        if net is not None:
            self.shapes.append((layer, net, rectangle))
        return rectangle

    def cut(self, layer, x, y, size, pitch):
        """One cut, left out where another of its layer already joins the same metals."""
        if any(other == layer and abs(x - u) < pitch and abs(y - v) < pitch
               for other, u, v in self.cuts):
            return
        self.cuts.append((layer, x, y))
        box(self.cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, net):
        self.box("met1", x - HALF, y - 0.17, x + HALF, y + 0.17, net)
        self.box("met2", x - HALF, y - 0.17, x + HALF, y + 0.17, net)
        self.cut("via", x, y, 0.15, 0.32)

    def via2(self, x, y, net):
        self.box("met2", x - RISER_HALF, y - 0.17, x + RISER_HALF, y + 0.17, net)
        self.box("met3", x - RISER_HALF, y - 0.17, x + RISER_HALF, y + 0.17, net)
        self.cut("via2", x, y, 0.2, 0.4)

    def contact(self, x, y, net):
        """li, mcon and a met1 pad."""
        self.box("li", x - 0.085, y - 0.085, x + 0.085, y + 0.085, net)
        box(self.cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("met1", x - HALF, y - 0.16, x + HALF, y + 0.16, net)

    def check(self):
        space = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3}
        found = []
        shapes = sorted(self.shapes, key=lambda shape: shape[2][0])
        for index, (layer, net, (x0, y0, x1, y1)) in enumerate(shapes):
            rule = space[layer]
            for other_layer, other_net, (u0, v0, u1, v1) in shapes[index + 1:]:
                if u0 > x1 + rule:
                    break
                if other_layer != layer or other_net == net:
                    continue
                dx = max(u0 - x1, x0 - u1, 0)
                dy = max(v0 - y1, y0 - v1, 0)
                if max(dx, dy) < rule - 1e-6:
                    found.append(f"{layer} {net} at ({x0:.3f}, {y0:.3f}) and {other_net} at "
                                 f"({u0:.3f}, {v0:.3f})")
        if found:
            raise SystemExit("comp: wires of different nets too close:\n  " + "\n  ".join(found))


class Channel:
    """Met2 tracks in a band between rows, each holding one or more nets side by side.

    fixed puts nets on given tracks, twins gives a net a second track, and keep reserves the
    planned tracks for their own nets within that half-width of the axis.
    """

    def __init__(self, name, fixed=None, twins=None, keep=None):
        self.name = name
        self.fixed = fixed or {}
        self.twins = twins or {}
        self.keep = keep
        self.pins = {}
        self.tracks = []
        self.index = {}
        self.base = None
        self.direction = 1

    def pin(self, net, x):
        self.pins.setdefault(net, []).append(x)

    def assign(self):
        spans = {net: (min(xs) - RISER_HALF, max(xs) + RISER_HALF) for net, xs in self.pins.items()}
        planned = list(self.fixed.values()) + list(self.twins.values())
        count = max(planned, default=-1) + 1
        self.tracks = [[] for _ in range(count)]
        for net, index in self.fixed.items():
            if net in spans:
                self.tracks[index].append((net, spans[net]))
        for net, index in self.twins.items():
            self.tracks[index].append((net, spans[net]))

        # the rest by left edge
        for net, span in sorted(spans.items(), key=lambda item: item[1][0]):
            if net in self.fixed:
                continue
            outside = self.keep is None or span[0] > self.keep or span[1] < -self.keep
            for track in self.tracks if outside else self.tracks[count:]:
                if all(span[0] > other[1] + TRACK_SPACE or span[1] < other[0] - TRACK_SPACE
                       for _, other in track):
                    track.append((net, span))
                    break
            else:
                self.tracks.append([(net, span)])
        self.index = {net: index for index, track in enumerate(self.tracks) for net, _ in track
                      if self.twins.get(net) != index}

    @property
    def depth(self):
        return len(self.tracks) * TRACK_PITCH - (TRACK_PITCH - TRACK)

    def y(self, net, index=None):
        if net not in self.index:
            raise SystemExit(f"comp: {net} has no track in {self.name}")
        index = self.index[net] if index is None else index
        return self.base + self.direction * (TRACK / 2 + index * TRACK_PITCH)

    def ys(self, net):
        """Every track of a net, its twin included."""
        found = [self.y(net)]
        if net in self.twins:
            found.append(self.y(net, self.twins[net]))
        return found

    def draw(self, layout):
        for index, track in enumerate(self.tracks):
            for net, (x0, x1) in track:
                y = self.y(net, index)
                layout.box("met2", x0, y - TRACK / 2, x1, y + TRACK / 2, net)


class Row:
    """Strips on one gate edge, pads toward the gate channel and columns toward the sd channel.

    direction is 1 where the pads are below the diffusion and -1 where they are above.
    """

    def __init__(self, name, kind, strips, direction):
        self.name = name
        self.kind = kind
        self.strips = strips
        self.direction = direction
        self.edge = None

    def pads(self):
        """Gate groups with their contact x, bar span and level, left to right.

        A pad that would come too close to one already placed steps one level further out.
        """
        found = []
        for strip in self.strips:
            for group, (net, indices) in enumerate(strip.groups()):
                spans = [strip.gate_span(index) for index in indices]
                left, right = spans[0][0], spans[-1][1]
                tied = [column for column in strip.ties
                        if column in (indices[0], indices[-1] + 1) and strip.columns[column] == net]
                shift = strip.shift[group] if isinstance(strip.shift, tuple) else strip.shift
                middle = (left + right) / 2 + shift
                bar = [min(left, middle - BAR / 2), max(right, middle + BAR / 2)]
                for column in tied:
                    x = strip.column_x(column)
                    bar = [min(bar[0], x - 0.085), max(bar[1], x + 0.085)]
                contacted = net not in SUPPLIES
                if not contacted and not tied:
                    raise SystemExit(f"comp: {strip.name} gate on {net} is neither tied nor padded")
                found.append({"strip": strip, "net": net, "spans": spans, "bar": bar, "x": middle,
                              "tied": tied, "contacted": contacted})
        found.sort(key=lambda pad: pad["bar"][0])
        for index, pad in enumerate(found):
            pad["level"] = 0
            while any(self.clash(pad, other) for other in found[:index]):
                pad["level"] += 1
        return found

    @staticmethod
    def clash(pad, other):
        if other["level"] == pad["level"]:
            return pad["bar"][0] - other["bar"][1] < POLY_SPACE
        if pad["contacted"] and other["contacted"] and abs(pad["x"] - other["x"]) < STUB_SPACE:
            return True
        deeper, shallower = (pad, other) if pad["level"] > other["level"] else (other, pad)
        return any(span[0] - shallower["bar"][1] < POLY_SPACE and
                   shallower["bar"][0] - span[1] < POLY_SPACE for span in deeper["spans"])

    def pad_depth(self, pads):
        deepest = max(pad["level"] for pad in pads)
        return GAP[self.kind] + BAR + deepest * LEVEL_STEP

    def tallest(self):
        return max(strip.width for strip in self.strips)


def make_strips():
    s = {}
    # cross switch on one diffusion, symmetric about the axis with SWAP and swapb exchanged; ap
    # on the two ends and an shared in the middle, under the pair's outer and inner gates
    s["sw"] = Strip("sw", 1.5, 0.35, ["ap", "INP", "an", "INN", "ap"],
                    ["SWAP", "swapb", "SWAP", "swapb"], lvt=True, tight=True)

    # leg on pd: the cascode bias finger and the tail leg's four, and their switches
    s["leg"] = Strip("leg", 8.0, 2.0, ["cbleg", "VDD", "lega", "VDD", "lega", "VDD"], ["PD"] * 5)
    s["lsw"] = Strip("lsw", 1.0, 0.15, ["lega", "ndiode"], ["cenb"], drops=(1,), shift=-0.55)
    s["csw"] = Strip("csw", 1.0, 0.15, ["vcas", "cbleg"], ["cenb"], drops=(0,), shift=0.55)

    # preamp: pair abba between dummies, drawn apart over the switch; cascodes, and the tail with
    # its diode at the end
    s["pair"] = Strip("pair", 3.8, 0.25, ["VSS", "d1", "tail", "d2", "tail", "d1", "VSS"],
                      ["VSS", "ap", "an", "an", "ap", "VSS"], ties=(0, 6))
    s["m3"] = Strip("m3", 4.0, 0.15, ["on", "d1"], ["vcas"])
    s["m4"] = Strip("m4", 4.0, 0.15, ["d2", "op"], ["vcas"])
    tail = ["ndiode"] + ["VSS" if index % 2 else "tail" for index in range(1, 18)]
    s["tail"] = Strip("tail", 1.0, 0.5, tail, ["ndiode"] * 17, ties=(0,))
    s["ca"] = Strip("ca", 0.42, 8.0, ["tail", "vcas"], ["vcas"], ties=(1,))
    s["off"] = Strip("off", 0.42, 0.15, ["ndiode", "VSS", "vcas"], ["cenb", "cenb"], drops=(0, 2))

    # latch
    s["in"] = Strip("in", 2.0, 0.3, ["xn", "sx", "xp"], ["on", "op"])
    s["ltl"] = Strip("ltl", 1.0, 0.15, ["VSS", "sx"], ["clkg"])
    s["ltr"] = Strip("ltr", 1.0, 0.15, ["sx", "VSS"], ["clkg"])
    s["xnl"] = Strip("xnl", 1.0, 0.15, ["xn", "lb"], ["la"])
    s["xnr"] = Strip("xnr", 1.0, 0.15, ["la", "xp"], ["lb"])
    s["cross"] = Strip("cross", 1.0, 0.15, ["lb", "VDD", "la"], ["la", "lb"])
    s["rsl"] = Strip("rsl", 0.42, 0.15, ["xn", "VDD", "lb"], ["clkg", "clkg"])
    s["rsr"] = Strip("rsr", 0.42, 0.15, ["la", "VDD", "xp"], ["clkg", "clkg"])

    # buffers, each side the mirror of the other
    s["b1nl"] = Strip("b1nl", 0.42, 0.15, ["jb", "VSS"], ["lb"])
    s["b1nr"] = Strip("b1nr", 0.42, 0.15, ["VSS", "ja"], ["la"])
    s["b2nl"] = Strip("b2nl", 0.84, 0.15, ["sb", "VSS"], ["jb"])
    s["b2nr"] = Strip("b2nr", 0.84, 0.15, ["VSS", "sa"], ["ja"])
    s["b1pl"] = Strip("b1pl", 0.84, 0.15, ["jb", "VDD"], ["lb"])
    s["b1pr"] = Strip("b1pr", 0.84, 0.15, ["VDD", "ja"], ["la"])
    s["b2pl"] = Strip("b2pl", 1.68, 0.15, ["sb", "VDD"], ["jb"])
    s["b2pr"] = Strip("b2pr", 1.68, 0.15, ["VDD", "sa"], ["ja"])

    # sr latch, output inverter and the control logic
    s["setn"] = Strip("setn", 0.84, 0.15, ["q", "sq1", "VSS", "COMP"], ["sa", "qb", "qb"])
    s["resn"] = Strip("resn", 1.26, 0.15, ["qb", "sb1", "sb2", "VSS"], ["sb", "q", "CEN"])
    s["srp"] = Strip("srp", 0.84, 0.15, ["VDD", "q", "VDD", "qb", "VDD", "qb"],
                     ["sa", "qb", "sb", "q", "CEN"])
    s["outp"] = Strip("outp", 1.68, 0.15, ["VDD", "COMP"], ["qb"])
    s["invn"] = Strip("invn", 0.42, 0.15, ["swapb", "VSS", "cenb"], ["SWAP", "CEN"])
    s["gaten"] = Strip("gaten", 0.84, 0.15, ["clkgb", "gck1", "VSS"], ["CLK", "CEN"])
    s["clkn"] = Strip("clkn", 1.0, 0.15, ["VSS", "clkg"], ["clkgb"])
    s["logp"] = Strip("logp", 0.84, 0.15, ["swapb", "VDD", "clkgb", "VDD", "cenb"],
                      ["SWAP", "CLK", "CEN", "CEN"])
    s["clkp"] = Strip("clkp", 2.0, 0.15, ["VDD", "clkg"], ["clkgb"])
    return s


def place(strips, start, space=STRIP_SPACE):
    x = start
    for strip in strips:
        strip.x = x
        x += strip.span + space


def lay(items, x, direction):
    """Strips of two rows side by side and corridors between them, from x outward.

    Returns the corridor x of each net, as "net" or "net:channels".
    """
    corridors = {}
    for kind, *content in items:
        if kind == "corridor":
            nets = content[0]
            for index, net in enumerate(nets):
                corridors.setdefault(net, []).append(
                    x + direction * (CORRIDOR_EDGE + index * CORRIDOR_PITCH))
            x += direction * (2 * CORRIDOR_EDGE + (len(nets) - 1) * CORRIDOR_PITCH)
            continue
        used = [sum(strip.span for strip in group) + STRIP_SPACE * (len(group) - 1)
                for group in content]
        width = max(used)
        for group, length in zip(content, used):
            if group:
                place(group, min(x, x + direction * width) + (width - length) / 2)
        x += direction * width
    return corridors


def draw_row(layout, row, pads, gates, sd, rails):
    """Strips, pads and the columns' drops onto their tracks or rail."""
    cell = layout.cell
    s = row.direction
    for strip in row.strips:
        y0 = row.edge if s > 0 else row.edge - strip.width
        y1 = y0 + strip.width
        if row.kind == "p":
            scratch = gdstk.Cell("scratch")
            device = mos(scratch, strip.x, y0, strip.width, strip.length, len(strip.gates))
            cell.add(*[polygon for polygon in scratch.polygons
                       if (polygon.layer, polygon.datatype) != (93, 44)])
        else:
            device = mos(cell, strip.x, y0, strip.width, strip.length, len(strip.gates))
        if strip.lvt:
            cell.add(gdstk.rectangle((snap(strip.x - 0.18), snap(y0 - 0.18)),
                                     (snap(device["x1"] + 0.18), snap(y1 + 0.18)),
                                     layer=LVTN[0], datatype=LVTN[1]))

        far = y1 if s > 0 else y0
        near = y0 if s > 0 else y1
        for index, net in enumerate(strip.columns):
            x = strip.column_x(index)
            layout.box("met1", x - 0.115, y0, x + 0.115, y1, net)
            layout.box("li", x - 0.085, y0 - 0.02, x + 0.085, y1 + 0.02, net)
            if index in strip.ties and net not in SUPPLIES:
                continue
            if index in strip.drops:
                y = gates.y(net)
                layout.box("met1", x - 0.115, min(near, y), x + 0.115, max(near, y), net)
                layout.via(x, y, net)
            elif net in SUPPLIES:
                y = rails[net]
                layout.box("met1", x - 0.115, min(far, y), x + 0.115, max(far, y), net)
                layout.contact(x, y, net)
                layout.via(x, y, net)
            elif net in sd.index:
                y = sd.y(net)
                layout.box("met1", x - 0.115, min(far, y), x + 0.115, max(far, y), net)
                layout.via(x, y, net)

    # gate bars, their contacts and the stubs down to the gate channel
    gap = GAP[row.kind]
    for pad in pads:
        strip = pad["strip"]
        net = pad["net"]
        inner = row.edge - s * (gap + pad["level"] * LEVEL_STEP)
        bar_y0 = min(inner, inner - s * BAR)
        middle = bar_y0 + BAR / 2
        x0, x1 = pad["bar"]
        box(cell, "poly", x0, bar_y0, x1, bar_y0 + BAR)
        for left, right in pad["spans"]:
            box(cell, "poly", left, row.edge - s * 0.1, right, inner)
        if pad["tied"] or len(pad["spans"]) > 1:
            layout.box("li", x0, middle - 0.085, x1, middle + 0.085, net)
            cuts(cell, "licon", x0 + 0.08, middle - 0.085, x1 - 0.08, middle + 0.085)
        else:
            x = pad["x"]
            layout.box("li", x - BAR / 2, middle - 0.085, x + BAR / 2, middle + 0.085, net)
            box(cell, "licon", x - 0.085, middle - 0.085, x + 0.085, middle + 0.085)
        for column in pad["tied"]:
            x = strip.column_x(column)
            low, high = sorted((row.edge, middle))
            layout.box("li", x - 0.085, low, x + 0.085, high, net)
        if pad["contacted"]:
            x = pad["x"]
            y = gates.y(net)
            box(cell, "mcon", x - 0.085, middle - 0.085, x + 0.085, middle + 0.085)
            layout.box("met1", x - HALF, middle - 0.145, x + HALF, middle + 0.145, net)
            layout.box("met1", x - HALF, min(y, middle), x + HALF, max(y, middle), net)
            layout.via(x, y, net)

    # one implant and one nitride cut over the row
    left = min(strip.x for strip in row.strips)
    right = max(strip.x + strip.span for strip in row.strips)
    y0, y1 = sorted((row.edge, row.edge + s * row.tallest()))
    box(cell, "psdm" if row.kind == "p" else "nsdm", left - IMPLANT_OVER_DIFF,
        y0 - IMPLANT_OVER_DIFF, right + IMPLANT_OVER_DIFF, y1 + IMPLANT_OVER_DIFF)
    deepest = max(pad["level"] for pad in pads)
    inner = row.edge - s * (gap - 0.02)
    outer = row.edge - s * (gap + BAR + deepest * LEVEL_STEP + 0.02)
    box(cell, "npc", min(pad["bar"][0] for pad in pads) - 0.02, min(inner, outer),
        max(pad["bar"][1] for pad in pads) + 0.02, max(inner, outer))
    return left, right


def licon_pad(layout, x, y, net):
    """Poly contact at (x, y) with its li, on a pad that the caller draws."""
    box(layout.cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(layout.cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    layout.box("li", x - BAR / 2, y - 0.085, x + BAR / 2, y + 0.085, net)


def mcon_pad(layout, x, y, net):
    """mcon on li at (x, y) and the met1 round it, 0.06 um past it up and down."""
    box(layout.cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    layout.box("met1", x - 0.115, y - 0.145, x + 0.115, y + 0.145, net)


def fingers(layout, strip, y0, implant, ends=None):
    """Diffusion, implant, li columns and gates of a strip, with no met1 on it.

    Met1 over the columns would add to the gates' coupling to them, so each column is reached
    by an mcon only where a wire leaves it. ends gives a column a single contact at the bottom
    (-1) or top (1) of the diffusion instead of a full one: the switch's columns carry no
    current, and the cascodes hide the pair's drain resistance. End diffusions are drawn in
    full, because the kit's 0.25 um source/drain length past a gate (poly.7) leaves nothing worth
    cutting from their 0.265 um.
    """
    cell = layout.cell
    ends = ends or {}
    y1 = y0 + strip.width
    x0, x1 = strip.x, strip.x + strip.span
    box(cell, "diff", x0, y0, x1, y1)
    box(cell, implant, x0 - IMPLANT_OVER_DIFF, y0 - IMPLANT_OVER_DIFF, x1 + IMPLANT_OVER_DIFF,
        y1 + IMPLANT_OVER_DIFF)
    for index, net in enumerate(strip.columns):
        x = strip.column_x(index)
        low, high = y0 - 0.02, y1 + 0.02
        if ends.get(index) == -1:
            high = y0 + 0.31
        elif ends.get(index) == 1:
            low = y1 - 0.31
        layout.box("li", x - 0.085, low, x + 0.085, high, net)
        cuts(cell, "licon", x - 0.085, max(low + 0.08, y0 + 0.06), x + 0.085,
             min(high - 0.08, y1 - 0.06))
    for index in range(len(strip.gates)):
        left, right = strip.gate_span(index)
        box(cell, "poly", left, y0 - POLY_PAST_DIFF, right, y1 + POLY_PAST_DIFF)
    return y1


def draw_switch(layout, strip):
    """The cross switch, its gates joined below the diffusion and each input led in from its pin.

    The SWAP gates end in contacts joined by li, and the swapb gates run on down into a poly
    bar, so that INP crosses one of the two on its way up and INN both. Returns where SWAP and
    swapb leave for the s1 channel.
    """
    cell = layout.cell
    y0 = SWITCH_Y
    ends = {index: -1 if net in ("INP", "INN") else 1 for index, net in enumerate(strip.columns)}
    y1 = fingers(layout, strip, y0, "psdm", ends)
    x0, x1 = strip.x, strip.x + strip.span
    cell.add(gdstk.rectangle((snap(x0 - 0.18), snap(y0 - 0.18)), (snap(x1 + 0.18), snap(y1 + 0.18)),
                             layer=LVTN[0], datatype=LVTN[1]))

    # SWAP contacts one level down, the swapb bar below them
    pad = y0 - GAP["p"] - BAR
    bar = pad - POLY_SPACE - 0.15
    exits = {}
    for index, net in enumerate(strip.gates):
        left, right = strip.gate_span(index)
        box(cell, "poly", left, pad if net == "SWAP" else bar, right, y0)
        if net == "SWAP":
            licon_pad(layout, (left + right) / 2, pad + BAR / 2, net)
    swap_x = [sum(strip.gate_span(index)) / 2 for index, net in enumerate(strip.gates)
              if net == "SWAP"]
    x = EXITS["SWAP"]
    layout.box("li", swap_x[0] - BAR / 2, pad + BAR / 2 - 0.085, x + 0.085, pad + BAR / 2 + 0.085,
               "SWAP")
    mcon_pad(layout, x, pad + BAR / 2, "SWAP")
    exits["SWAP"] = (x, pad + BAR / 2)

    left = min(strip.gate_span(index)[0] for index, net in enumerate(strip.gates) if net == "swapb")
    x = EXITS["swapb"]
    box(cell, "poly", left, bar, x + BAR / 2, bar + 0.15)
    box(cell, "poly", x - BAR / 2, bar, x + BAR / 2, bar + BAR)
    licon_pad(layout, x, bar + BAR / 2, "swapb")
    mcon_pad(layout, x, bar + BAR / 2, "swapb")
    exits["swapb"] = (x, bar + BAR / 2)

    # each input up from its pin, in under the switch and onto its column
    for sign, net in ((-1, "INP"), (1, "INN")):
        column = strip.column_x(strip.columns.index(net))
        pin = sign * INPUT_X
        layout.box("met1", pin - 0.07, 0.0, pin + 0.07, JOG_Y + 0.14, net)
        layout.box("met1", min(pin, column) - 0.07, JOG_Y, max(pin, column) + 0.07, JOG_Y + 0.14, net)
        layout.box("met1", column - 0.07, JOG_Y, column + 0.07, y0 + 0.145, net)
        mcon_pad(layout, column, y0 + 0.145, net)
    return exits


def draw_pair(layout, strip, switch):
    """The pair over the switch: gate contacts below, dummies tied above, a substrate tap on top.

    an rises in met1 from the switch's middle column straight into the inner gates' bar. The ap
    end columns join in one li strip under that riser and reach their outer gates in li, which
    costs less than a met1 join with its contacts.
    """
    cell = layout.cell
    y0 = PAIR_Y
    drains = {index: 1 for index, net in enumerate(strip.columns) if net in ("d1", "d2")}
    y1 = fingers(layout, strip, y0, "nsdm", drains)

    # gate contacts below, on the bar of the inner pair and on a pad at each outer gate
    pad = y0 - GAP["n"] - BAR
    middle = pad + BAR / 2
    inner = [strip.gate_span(index) for index, net in enumerate(strip.gates) if net == "an"]
    box(cell, "poly", inner[0][0], pad + BAR - 0.15, inner[-1][1], pad + BAR)
    box(cell, "poly", -BAR / 2, pad, BAR / 2, pad + BAR)
    licon_pad(layout, 0.0, middle, "an")
    outer = [sum(strip.gate_span(index)) / 2 for index, net in enumerate(strip.gates) if net == "ap"]
    for x in outer:
        box(cell, "poly", x - BAR / 2, pad, x + BAR / 2, pad + BAR)
        licon_pad(layout, x, middle, "ap")

    top = SWITCH_Y + switch.width
    mcon_pad(layout, 0.0, top - 0.145, "an")
    mcon_pad(layout, 0.0, middle, "an")
    layout.box("met1", -0.07, top - 0.145, 0.07, middle, "an")
    ends = [switch.column_x(index) for index, net in enumerate(switch.columns) if net == "ap"]
    layout.box("li", min(ends) - 0.085, JOIN_Y - 0.085, max(ends) + 0.085, JOIN_Y + 0.085, "ap")
    for column, x in zip(ends, outer):
        layout.box("li", column - 0.085, top, column + 0.085, JOIN_Y, "ap")
        layout.box("li", x - 0.085, JOIN_Y, x + 0.085, middle + 0.085, "ap")

    # dummies tied to their vss columns above, and the tap that those columns reach
    tie = y1 + POLY_PAST_DIFF
    tap_y0 = tie + BAR + 0.25
    tap_y1 = tap_y0 + RAIL
    for index, net in enumerate(strip.gates):
        if net != "VSS":
            continue
        left, right = strip.gate_span(index)
        x = (left + right) / 2
        column = strip.column_x(index if index == 0 else index + 1)
        box(cell, "poly", x - BAR / 2, tie, x + BAR / 2, tie + BAR)
        licon_pad(layout, x, tie + BAR / 2, "VSS")
        layout.box("li", min(x - BAR / 2, column - 0.085), tie + BAR / 2 - 0.085,
                   max(x + BAR / 2, column + 0.085), tie + BAR / 2 + 0.085, "VSS")
        layout.box("li", column - 0.085, y1, column + 0.085, tap_y0, "VSS")
        mcon_pad(layout, column, (tap_y0 + tap_y1) / 2, "VSS")
    ptap(cell, strip.x, tap_y0, strip.x + strip.span, tap_y1, metal=False)
    layout.box("li", strip.x, tap_y0, strip.x + strip.span, tap_y1, "VSS")

    # the other columns leave from their tops
    starts = {}
    for index, net in enumerate(strip.columns):
        x = strip.column_x(index)
        if net in SUPPLIES:
            starts[index] = (tap_y0 + tap_y1) / 2
        else:
            mcon_pad(layout, x, y1 - 0.145, net)
            starts[index] = y1 - 0.145
    return starts


def rail(layout, net, y, x0, x1, tap_x0, tap_x1):
    """Tap strip and the met2 over it; the supply columns' contacts join the two."""
    tap(layout.cell, "nsdm" if net == "VDD" else "psdm", tap_x0, y - RAIL / 2, tap_x1,
        y + RAIL / 2, metal=False)
    layout.box("li", tap_x0, y - RAIL / 2, tap_x1, y + RAIL / 2, net)
    layout.box("met2", x0, y - RAIL / 2, x1, y + RAIL / 2, net)
    if net == "VDD":
        box(layout.cell, "nwell", tap_x0 - NWELL_OVER_DIFF, y - RAIL / 2 - NWELL_OVER_DIFF,
            tap_x1 + NWELL_OVER_DIFF, y + RAIL / 2 + NWELL_OVER_DIFF)


def draw(library):
    cell = library.new_cell("lemixtrim_comp")
    layout = Layout(cell)
    s = make_strips()

    # the input path about the axis, the leg right of it, and the rest of the preamp's row
    s["sw"].x = -s["sw"].span / 2
    s["pair"].x = -s["pair"].span / 2
    s["lsw"].x, s["csw"].x, s["leg"].x = 3.2, 4.37, 5.55
    s["m3"].x = s["pair"].x - STRIP_SPACE - s["m3"].span
    s["m4"].x = -s["m3"].x - s["m4"].span
    s["tail"].x = s["m3"].x - STRIP_SPACE - s["tail"].span
    s["ca"].x = s["m4"].x + s["m4"].span + STRIP_SPACE
    s["off"].x = s["ca"].x + s["ca"].span + STRIP_SPACE

    # rows 3 and 4: the latch and its buffers about the axis, the sr latch and logic right
    s["in"].x = -s["in"].span / 2
    s["cross"].x = -s["cross"].span / 2
    half = s["in"].span / 2
    right = [("corridor", ["xp"]), ("strips", [s["ltr"]], [s["rsr"]]), ("corridor", ["la"]),
             ("strips", [s["xnr"]], []), ("corridor", ["clkg"]),
             ("strips", [s["b1nr"]], [s["b1pr"]]), ("corridor", ["ja"]),
             ("strips", [s["b2nr"]], [s["b2pr"]]), ("corridor", ["sa"]),
             ("corridor", ["sb:s4,g3,g4"]),
             ("strips", [s["setn"], s["resn"]], [s["srp"], s["outp"]]),
             ("corridor", ["q", "qb", "COMP"]),
             ("strips", [s["invn"], s["gaten"]], [s["logp"]]), ("corridor", ["clkgb"]),
             ("strips", [s["clkn"]], [s["clkp"]])]
    left = [("corridor", ["xn"]), ("strips", [s["ltl"]], [s["rsl"]]), ("corridor", ["lb"]),
            ("strips", [s["xnl"]], []), ("corridor", ["clkg"]),
            ("strips", [s["b1nl"]], [s["b1pl"]]), ("corridor", ["jb"]),
            ("strips", [s["b2nl"]], [s["b2pl"]]), ("corridor", ["sb:s3,s4"])]
    corridors = lay(right, half, 1)
    for net, xs in lay(left, -half, -1).items():
        corridors.setdefault(net, []).extend(xs)

    rows = {
        1: Row("row1", "p", [s[name] for name in ("lsw", "csw", "leg")], -1),
        2: Row("row2", "n", [s[name] for name in ("tail", "m3", "m4", "ca", "off")], 1),
        3: Row("row3", "n", [s[name] for name in ("b2nl", "b1nl", "xnl", "ltl", "in", "ltr", "xnr",
                                                   "b1nr", "b2nr", "setn", "resn", "invn", "gaten",
                                                   "clkn")], 1),
        4: Row("row4", "p", [s[name] for name in ("b2pl", "b1pl", "rsl", "cross", "rsr", "b1pr",
                                                   "b2pr", "srp", "outp", "logp", "clkp")], -1),
    }
    pads = {key: row.pads() for key, row in rows.items()}

    # track plans: stubs from either side of the shared gate channel must not cross, and the
    # latch's cross-coupled nets run between the two clock tracks with mirrored neighbours
    channels = {
        "s1": Channel("s1", {"swapb": 0, "SWAP": 1}),
        "g12": Channel("g12", {"cenb": 0, "vcas": 2, "ndiode": 3}),
        "s2": Channel("s2", {"tail": 0, "d1": 1, "d2": 2, "on": 3, "op": 3}),
        "g3": Channel("g3", {"on": 0, "op": 0, "clkg": 1, "la": 2, "lb": 3, "ja": 5, "jb": 5},
                      twins={"clkg": 4}, keep=LATCH),
        "s3": Channel("s3", {"sx": 0, "xn": 1, "xp": 1, "la": 2, "lb": 2, "ja": 3, "jb": 3, "sa": 4,
                             "sb": 4}, keep=LATCH),
        "s4": Channel("s4", {"sb": 0, "xn": 1, "xp": 1, "la": 2, "lb": 2, "ja": 3, "jb": 3},
                      keep=LATCH),
        "g4": Channel("g4", {"clkg": 0, "la": 1, "lb": 2, "ja": 4, "jb": 4}, twins={"clkg": 3},
                      keep=LATCH),
    }
    sides = {1: ("g12", "s1"), 2: ("g12", "s2"), 3: ("g3", "s3"), 4: ("g4", "s4")}

    # pins of the strips
    for key, row in rows.items():
        gate_channel, sd_channel = (channels[name] for name in sides[key])
        for pad in pads[key]:
            if pad["contacted"]:
                gate_channel.pin(pad["net"], pad["x"])
        for strip in row.strips:
            for index, net in enumerate(strip.columns):
                if index in strip.ties or net in SUPPLIES or net in INTERNAL:
                    continue
                channel = gate_channel if index in strip.drops else sd_channel
                channel.pin(net, strip.column_x(index))

    # met1 jumpers up from the outputs and through the corridors; met3 risers on the right
    jumpers = [("on", s["m3"].column_x(0), ["s2", "g3"]), ("op", s["m4"].column_x(1), ["s2", "g3"])]
    for key, xs in corridors.items():
        net, _, listed = key.partition(":")
        for x in xs:
            found = listed.split(",") if listed else [name for name in ("g3", "s3", "s4", "g4")
                                                      if net in channels[name].pins]
            jumpers.append((net, x, found))
    for net, x in EXITS.items():
        channels["s1"].pin(net, x)
    for index, net in enumerate(s["pair"].columns):
        if net not in SUPPLIES:
            channels["s2"].pin(net, s["pair"].column_x(index))
    risers = [("SWAP", 13.5, ["s1", "g3", "g4"]), ("swapb", 14.2, ["s1", "s3", "s4"]),
              ("cenb", 14.9, ["g12", "s3", "s4"]), ("PD", 15.6, ["g12"]),
              ("CEN", 16.3, ["g3", "g4"]), ("CLK", 17.0, ["g3", "g4"])]
    top_pins = {"SWAP": "met3", "PD": "met3", "CEN": "met3", "CLK": "met3", "COMP": "met1"}
    for net, x, names in jumpers + risers:
        for name in names:
            channels[name].pin(net, x)
    for net, x in (("on", -RES_X[0]), ("op", RES_X[0]), ("on", -LANDING), ("op", LANDING)):
        channels["s2"].pin(net, x)
    for channel in channels.values():
        channel.assign()

    # heights, bottom up
    bottom_vdd = 0.2 + RAIL / 2
    channels["s1"].base = bottom_vdd + RAIL / 2 + 0.2
    rows[1].edge = max(bottom_vdd + RAIL / 2 + RAIL_GAP + rows[1].tallest(),
                       channels["s1"].base + channels["s1"].depth + 0.3)
    channels["g12"].base = rows[1].edge + rows[1].pad_depth(pads[1]) + 0.15
    lowest = channels["g12"].base + channels["g12"].depth + 0.15 + rows[2].pad_depth(pads[2])
    rows[2].edge = VSS_Y - RAIL / 2 - RAIL_GAP - rows[2].tallest()
    channels["s2"].base = rows[2].edge + 0.3
    lower_vss = RAIL_GAP + RAIL / 2 + max(rows[2].edge + rows[2].tallest(),
                                          channels["s2"].base + channels["s2"].depth)
    if rows[2].edge < lowest - 1e-6 or abs(lower_vss - VSS_Y) > 1e-6:
        raise SystemExit(f"comp: the preamp row no longer fits under the vss pin at {VSS_Y}")
    channels["g3"].base = lower_vss + RAIL / 2 + 0.2
    rows[3].edge = channels["g3"].base + channels["g3"].depth + 0.15 + rows[3].pad_depth(pads[3])
    channels["s3"].base = rows[3].edge + 0.3
    upper_vss = RAIL_GAP + RAIL / 2 + max(rows[3].edge + rows[3].tallest(),
                                          channels["s3"].base + channels["s3"].depth)
    upper_vdd = upper_vss + RAIL + 0.5
    channels["s4"].base = upper_vdd + RAIL / 2 + 0.2
    rows[4].edge = max(upper_vdd + RAIL / 2 + RAIL_GAP + rows[4].tallest(),
                       channels["s4"].base + channels["s4"].depth + 0.3)
    channels["g4"].base = rows[4].edge + rows[4].pad_depth(pads[4]) + 0.15
    top = channels["g4"].base + channels["g4"].depth + 0.3
    for channel in channels.values():
        channel.draw(layout)

    rails = {1: {"VDD": bottom_vdd}, 2: {"VSS": lower_vss}, 3: {"VSS": upper_vss},
             4: {"VDD": upper_vdd}}
    extents = {}
    for key, row in rows.items():
        gate_channel, sd_channel = (channels[name] for name in sides[key])
        extents[key] = draw_row(layout, row, pads[key], gate_channel, sd_channel, rails[key])

    # the input path, its gate exits down to s1 and the pair's columns up to s2 and the rail
    exits = draw_switch(layout, s["sw"])
    for net, (x, y) in exits.items():
        track = channels["s1"].y(net)
        layout.box("met1", x - HALF, min(y, track), x + HALF, max(y, track), net)
        layout.via(x, track, net)
    starts = draw_pair(layout, s["pair"], s["sw"])
    for index, net in enumerate(s["pair"].columns):
        x = s["pair"].column_x(index)
        y = lower_vss if net in SUPPLIES else channels["s2"].y(net)
        layout.box("met1", x - 0.115, starts[index], x + 0.115, y, net)
        if net in SUPPLIES:
            layout.contact(x, y, net)
        layout.via(x, y, net)

    # wells of the pmos rows, the switch's joined to the leg's
    left1, right1 = extents[1]
    box(cell, "nwell", left1 - 0.6, 0.0, right1 + 0.6, rows[1].edge + NWELL_OVER_DIFF)
    box(cell, "nwell", s["sw"].x - NWELL_OVER_DIFF, 0.0, left1 - 0.6,
        SWITCH_Y + s["sw"].width + NWELL_OVER_DIFF)
    left4, right4 = extents[4]
    box(cell, "nwell", left4 - 0.6, upper_vdd - RAIL / 2 - NWELL_OVER_DIFF, right4 + 0.6,
        rows[4].edge + NWELL_OVER_DIFF)

    # rails, joined at the left edge over the loads
    edge = RES_X[-1] + 0.8
    left2, right2 = extents[2]
    left3, right3 = extents[3]
    wide = (min(left3, left4) - 0.4, max(right3, right4) + 0.4)
    # the bottom vdd rail stops short of the input pins, which would each take about 0.15 ff
    # from crossing it, and its right half, which taps the switch's and the leg's well, is fed
    # down from the upper vdd rail just past the leg
    gap = INPUT_X + RAIL_CLEAR
    feed = right1 + 0.45
    layout.box("met2", -edge, bottom_vdd - RAIL / 2, -gap, bottom_vdd + RAIL / 2, "VDD")
    rail(layout, "VDD", bottom_vdd, gap, edge, gap, right1 + 0.4)
    rail(layout, "VSS", lower_vss, -edge, right2 + 0.4, left2 - 0.4, right2 + 0.4)
    rail(layout, "VSS", upper_vss, -edge, wide[1], *wide)
    rail(layout, "VDD", upper_vdd, -edge, max(wide[1], feed + 0.25), *wide)
    for net, x, ys in (("VDD", -edge + 0.4, (bottom_vdd, upper_vdd)),
                       ("VDD", feed, (bottom_vdd, upper_vdd)),
                       ("VSS", -edge + 1.1, (lower_vss, upper_vss))):
        layout.box("met3", x - RISER_HALF, ys[0] - 0.25, x + RISER_HALF, ys[1] + 0.25, net)
        for y in ys:
            layout.via2(x, y, net)

    # jumpers and risers
    for net, x, names in jumpers:
        ys = [y for name in names for y in channels[name].ys(net)]
        if net in top_pins:
            ys.append(top)
        layout.box("met1", x - HALF, min(ys) - 0.17, x + HALF, max(ys) + 0.17, net)
        for name in names:
            for y in channels[name].ys(net):
                layout.via(x, y, net)
    for net, x, names in risers:
        ys = [channels[name].y(net) for name in names]
        if net in top_pins:
            ys.append(top - 0.17)
        layout.box("met3", x - RISER_HALF, min(ys) - 0.17, x + RISER_HALF, max(ys) + 0.17, net)
        for name in names:
            layout.via2(x, channels[name].y(net), net)

    # loads: supply at the outer segment's foot, output at the inner one's top
    for side, net in ((-1, "on"), (1, "op")):
        heads = [resistor(cell, side * x, RES_Y, RES_WIDTH, RES_LENGTH) for x in RES_X]
        (inner_low, _), (middle_low, middle_high), (outer_low, outer_high) = heads
        layout.via(side * RES_X[0], channels["s2"].y(net), net)
        layout.box("met1", min(inner_low[0], middle_low[0]), inner_low[1],
                   max(inner_low[2], middle_low[2]), inner_low[1] + 0.5, f"r{net}2")
        layout.box("met1", min(middle_high[0], outer_high[0]), outer_high[3] - 0.5,
                   max(middle_high[2], outer_high[2]), outer_high[3], f"r{net}1")
        x = side * RES_X[2]
        layout.box("met1", x - HALF, bottom_vdd, x + HALF, outer_low[3], "VDD")
        layout.via(x, bottom_vdd, "VDD")

        # one implant and one nitride cut over each side's three
        x0, x1 = sorted((side * (RES_X[0] - RES_WIDTH / 2), side * (RES_X[2] + RES_WIDTH / 2)))
        box(cell, "psdm", x0 - 0.11, RES_Y - 0.11, x1 + 0.11, RES_Y + HEADS + RES_LENGTH + 0.11)
        box(cell, "npc", x0 - 0.095, RES_Y - 0.095, x1 + 0.095, RES_Y + HEADS + RES_LENGTH + 0.095)

    # low-pass caps on one bottom plate on vss, top plates out to the output tracks
    cap_y = lower_vss - CAP_SIDE / 2
    plate = CAP_GAP / 2 + CAP_SIDE + 0.2
    box(cell, "met3", -plate, cap_y - 0.2, plate, cap_y + CAP_SIDE + 0.2)
    box(cell, "via2", -0.1, lower_vss - 0.1, 0.1, lower_vss + 0.1)
    for side, net in ((-1, "on"), (1, "op")):
        x0 = CAP_GAP / 2 if side > 0 else -CAP_GAP / 2 - CAP_SIDE
        _, sheet = mim(cell, x0, cap_y, CAP_SIDE, CAP_SIDE)
        y = channels["s2"].y(net)
        x = side * LANDING
        layout.via2(x, y, net)
        box(cell, "met3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        box(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        inner = sheet[2] - 1.0 if side > 0 else sheet[0] + 1.0
        box(cell, "met4", min(inner, x - 0.3), y - 0.4, max(inner, x + 0.3), y + 0.4)

    # ports
    for net, layer in top_pins.items():
        x = next(x for name, x, _ in jumpers + risers if name == net)
        label(cell, net, layer, x, top - 0.17)
    label(cell, "INP", "met1", -INPUT_X, 0.1)
    label(cell, "INN", "met1", INPUT_X, 0.1)
    label(cell, "VDD", "met2", -edge + 0.3, bottom_vdd)
    label(cell, "VSS", "met2", -edge + 0.3, lower_vss)

    layout.check()
    return cell


if __name__ == "__main__":
    write_block(draw, sys.argv[1])
