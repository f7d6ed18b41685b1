import sys

from parts import (CONTACT, DIFF_END, IMPLANT_OVER_DIFF, TAP, box, cuts, finger_pitch, gate_bar,
                   column, label, mos, mos_width, ntap, pmos, ptap, via, via_stack, write_block)

# unit sinks, two to a diffusion with the source column shared
UNIT_WIDTH = 7.0
UNIT_LENGTH = 4.0
ISLAND = mos_width(2, UNIT_LENGTH)
ISLAND_GAP = 0.4
ISLANDS = 9
BELOW = 0.62
ABOVE = 0.75
ROW_PITCH = TAP + BELOW + UNIT_WIDTH + ABOVE
ROWS = 6
ARRAY_HALF = (ISLANDS * ISLAND + (ISLANDS - 1) * ISLAND_GAP) / 2
RING_GAP = 0.4
EDGE = ARRAY_HALF + RING_GAP + TAP

# one quadrant of the 4 x 16 slots, mirrored about both axes; c marks the centre four
QUADRANT = ("45354525", "5454535c")
CENTRE = {(1, 7): "1", (1, 8): "0", (2, 7): "spare", (2, 8): "1"}

# drain tracks over each row, tail0 lowest
TRACK = 0.5
TRACK_PITCH = 1.1
TRACK_START = 0.5
BUS = 0.6
NDAC_STRIP = (0.15, 0.55)
NDAC_BUSES = (-20.0, 20.0)

# steering row: bit cells left to right, each an inverter, the trim line and the pair
BITS = (5, 4, 3, 2, 1, 0)
CELL_PITCH = 4.0
SWITCH_WIDTH = {5: 3.36, 4: 1.68, 3: 0.84, 2: 0.42, 1: 0.42, 0: 0.42}
SWITCH_LENGTH = 0.15
TAIL_COLUMN = DIFF_END + CONTACT / 2 + finger_pitch(SWITCH_LENGTH)
INVERTER_WIDTH = 0.42
TRIM_X = 1.15
PAIR_X = 1.6
PAD = 0.175
CONTACT_PAD = 0.16

# steering row heights above its diffusion
GATE_PAD_Y = 3.88
PMOS_Y = 4.5
WELL = (3.8, 6.26)
NTAP = (5.54, 6.04)
OUTP_LINE = (2.2, 2.8)
OUTN_LINE = (3.2, 3.8)


def slots():
    """Net of every slot, ring included, bottom row first."""
    grid = [["dummy"] * (2 * ISLANDS)]
    for row in range(4):
        half = QUADRANT[min(row, 3 - row)]
        names = list(half + half[::-1])
        for column, name in enumerate(names):
            names[column] = CENTRE[(row, column)] if name == "c" else name
        grid.append(["dummy"] + names + ["dummy"])
    grid.append(["dummy"] * (2 * ISLANDS))
    return grid


def gate_contact(cell, x, bar_y):
    """mcon, met1 pad and via on the li of a gate bar's contacts at x."""
    middle = bar_y + 0.165
    box(cell, "mcon", x - 0.085, bar_y + 0.08, x + 0.085, bar_y + 0.25)
    via(cell, "via", x - CONTACT_PAD, middle - CONTACT_PAD, x + CONTACT_PAD, middle + CONTACT_PAD)


def tail_track(diff_y, bit):
    y0 = diff_y + TRACK_START + bit * TRACK_PITCH
    return y0, y0 + TRACK


def draw_array(cell, bus_x):
    """Sink array in its dummy ring and tap ring.

    Returns the drain tracks and NDAC strips of the active rows, and the top of the array.
    """
    grid = slots()
    tracks = []
    strips = []
    for row, names in enumerate(grid):
        tap_y = row * ROW_PITCH
        diff_y = tap_y + TAP + BELOW
        diff_top = diff_y + UNIT_WIDTH
        active = any(name != "dummy" for name in names)

        gates = []
        drains = []
        sources = []
        for island in range(ISLANDS):
            x0 = -ARRAY_HALF + island * (ISLAND + ISLAND_GAP)
            device = mos(cell, x0, diff_y, UNIT_WIDTH, UNIT_LENGTH, 2)
            gates += device["gates"]
            drains += [device["columns"][0], device["columns"][2]]
            sources.append(device["columns"][1])
        box(cell, "nsdm", -ARRAY_HALF - IMPLANT_OVER_DIFF, diff_y - IMPLANT_OVER_DIFF,
            ARRAY_HALF + IMPLANT_OVER_DIFF, diff_top + IMPLANT_OVER_DIFF)

        # sources, and the drains of dummies and the spare, down to the strip
        for x in sources:
            column(cell, x, tap_y + TAP - 0.1, diff_y)
        for x, name in zip(drains, names):
            if name in ("dummy", "spare"):
                column(cell, x, tap_y + TAP - 0.1, diff_y)

        # dummy and spare gates tied to the strip below
        for (left, right), name in zip(gates, names):
            if name in ("dummy", "spare"):
                gate_bar(cell, left, right, diff_y - 0.46)
                box(cell, "li", left + 0.1, tap_y + TAP - 0.1, right - 0.1, diff_y - 0.3)
        if not active:
            continue

        # gate bars on NDAC above the row, broken round the spare
        runs = []
        for index, ((left, right), name) in enumerate(zip(gates, names)):
            if name in ("dummy", "spare"):
                continue
            if runs and runs[-1][2] == index - 1:
                runs[-1] = (runs[-1][0], right, index)
            else:
                runs.append((left, right, index))
        for left, right, _ in runs:
            gate_bar(cell, left, right, diff_top + 0.13)
            cuts(cell, "mcon", left, diff_top + 0.21, right, diff_top + 0.38)
        strip = (diff_top + NDAC_STRIP[0], diff_top + NDAC_STRIP[1])
        box(cell, "met1", runs[0][0], strip[0], runs[-1][1], strip[1])
        for x in NDAC_BUSES:
            via_stack(cell, x, (strip[0] + strip[1]) / 2, "met1", "met3", BUS, strip[1] - strip[0])
        strips.append(strip)

        # drain tracks, each bit's drains on its own
        row_tracks = {}
        for bit in range(6):
            y0, y1 = tail_track(diff_y, bit)
            row_tracks[bit] = box(cell, "met2", -ARRAY_HALF, y0, ARRAY_HALF, y1)
            via(cell, "via2", bus_x[bit] - BUS / 2, y0, bus_x[bit] + BUS / 2, y1)
        for x, name in zip(drains, names):
            if name in ("dummy", "spare"):
                continue
            y0, y1 = tail_track(diff_y, int(name))
            via(cell, "via", x - 0.16, y0, x + 0.16, y1)
        tracks.append(row_tracks)

    # strips between the rows and the ring
    height = ROWS * ROW_PITCH + TAP
    for row in range(ROWS + 1):
        ptap(cell, -EDGE, row * ROW_PITCH, EDGE, row * ROW_PITCH + TAP)
    for row in range(ROWS):
        y0 = row * ROW_PITCH + TAP
        y1 = (row + 1) * ROW_PITCH
        for x0 in (-EDGE, EDGE - TAP):
            ptap(cell, x0, y0 + 0.2, x0 + TAP, y1 - 0.2)
            for layer in ("tap", "li", "met1"):
                box(cell, layer, x0, y0, x0 + TAP, y1)
            box(cell, "psdm", x0 - IMPLANT_OVER_DIFF, y0, x0 + TAP + IMPLANT_OVER_DIFF, y1)
    return tracks, strips, height


def draw_bit(cell, bit, x0, diff_y, tail_bottom):
    width = SWITCH_WIDTH[bit]
    trim_x = x0 + TRIM_X

    # inverter, nmos below and pmos in the well
    lower = mos(cell, x0, diff_y, INVERTER_WIDTH, SWITCH_LENGTH, 1)
    upper = pmos(cell, x0, diff_y + PMOS_Y, INVERTER_WIDTH, SWITCH_LENGTH, 1)
    rail, output = lower["columns"]
    gate_left, gate_right = lower["gates"][0]
    box(cell, "poly", gate_left, diff_y + INVERTER_WIDTH, gate_right, diff_y + PMOS_Y)
    column(cell, rail, diff_y - BELOW - 0.1, diff_y)
    column(cell, upper["columns"][0], upper["y1"], diff_y + NTAP[0] + 0.1)
    box(cell, "li", output - 0.085, lower["y1"], output + 0.085, diff_y + PMOS_Y)
    gate_bar(cell, gate_left, trim_x + PAD, diff_y + GATE_PAD_Y, trim_x - PAD, trim_x + PAD)
    gate_contact(cell, trim_x, diff_y + GATE_PAD_Y)

    # steering pair: OUTP, tail, OUTN columns; TRIM gate from below, complement from above
    pair = mos(cell, x0 + PAIR_X, diff_y, width, SWITCH_LENGTH, 2)
    outp, tail, outn = pair["columns"]

    (_, trim_right), (complement_left, complement_right) = pair["gates"]
    gate_bar(cell, trim_x - PAD, trim_right, diff_y - 0.46, trim_x - PAD, trim_x + PAD)
    gate_contact(cell, trim_x, diff_y - 0.46)
    middle = (complement_left + complement_right) / 2
    gate_bar(cell, middle - PAD, middle + PAD, pair["y1"] + 0.13)
    box(cell, "li", output - 0.085, pair["y1"] + 0.21, middle + PAD, pair["y1"] + 0.38)

    # trim line from the top edge down to the lower contact
    box(cell, "met2", trim_x - CONTACT_PAD, diff_y - 0.46 + 0.165 - CONTACT_PAD,
        trim_x + CONTACT_PAD, diff_y + WELL[1])

    # tail from its bus, outputs up to their lines
    landing = diff_y + width / 2
    via_stack(cell, tail, landing, "met1", "met3", 0.4, 0.4)
    box(cell, "met3", tail - BUS / 2, tail_bottom, tail + BUS / 2, landing + 0.2)
    for x, line in ((outp, OUTP_LINE), (outn, OUTN_LINE)):
        centre = diff_y + (line[0] + line[1]) / 2
        column(cell, x, pair["y1"], centre + 0.2)
        via_stack(cell, x, centre, "met1", "met3", 0.4, 0.4)
    return trim_x, outn


def draw(library):
    dac = library.new_cell("lemixtrim_dac")
    bus_x = {bit: (index - (len(BITS) - 1) / 2) * CELL_PITCH for index, bit in enumerate(BITS)}
    origins = {bit: x - PAIR_X - TAIL_COLUMN for bit, x in bus_x.items()}
    tracks, strips, array_top = draw_array(dac, bus_x)

    # steering row over the array
    diff_y = array_top + BELOW
    trims = {}
    right = None
    for bit in BITS:
        trims[bit], right = draw_bit(dac, bit, origins[bit], diff_y, tracks[0][bit][1])
    left = origins[BITS[0]]
    box(dac, "nwell", left - 1.0, diff_y + WELL[0], right + 1.0, diff_y + WELL[1])
    ntap(dac, left - 0.8, diff_y + NTAP[0], right + 0.8, diff_y + NTAP[1])
    lines = {}
    for net, line in (("OUTP", OUTP_LINE), ("OUTN", OUTN_LINE)):
        lines[net] = box(dac, "met3", -EDGE, diff_y + line[0], right + 0.2, diff_y + line[1])

    # ports
    top = diff_y + WELL[1]
    for bit, x in trims.items():
        label(dac, f"TRIM{bit}", "met2", x, top - 0.2)
    for net, (x0, y0, x1, y1) in lines.items():
        label(dac, net, "met3", x0 + 0.3, (y0 + y1) / 2)
    for x in NDAC_BUSES:
        bottom = 0 if x == NDAC_BUSES[0] else strips[0][0]
        box(dac, "met3", x - BUS / 2, bottom, x + BUS / 2, strips[-1][1])
    label(dac, "NDAC", "met3", NDAC_BUSES[0], 0.3)
    label(dac, "VSS", "met1", -EDGE + TAP / 2, ROW_PITCH / 2)
    label(dac, "VDD", "met1", left, diff_y + (NTAP[0] + NTAP[1]) / 2)
    for bit in range(6):
        y0, y1 = tracks[0][bit][1], tracks[0][bit][3]
        label(dac, f"tail{bit}", "met2", -ARRAY_HALF + 0.5, (y0 + y1) / 2, pin=False)
    return dac


if __name__ == "__main__":
    write_block(draw, sys.argv[1])
