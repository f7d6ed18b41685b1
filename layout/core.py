import sys

import gdstk

import row_gm
import row_load
import row_quad
import row_tails
from parts import LAYER, box, label, ptap, via, write_block

# bottom up, current flowing from vss to vdd
ROWS = (row_tails, row_gm, row_quad, row_load)
RING = 0.5
RING_GAP = 0.3

# met3 risers between the rows, each from a pin of one row to a pin of the row above:
# (lower row, net, pin index), (upper row, net, pin index), x span. the gm row carries sp and
# sn on crossed bars, so sp lands on its left lower bar and its right upper bar
RISERS = [
    (("tails", "SP", 0), ("gm", "SP", 0), (-14.5, -13.5)),
    (("tails", "SP", 0), ("gm", "SP", 0), (-6.5, -5.5)),
    (("tails", "SP", 0), ("gm", "SP", 1), (5.5, 6.5)),
    (("tails", "SP", 0), ("gm", "SP", 1), (13.5, 14.5)),
    (("tails", "SN", 0), ("gm", "SN", 1), (-18.5, -17.5)),
    (("tails", "SN", 0), ("gm", "SN", 1), (-10.5, -9.5)),
    (("tails", "SN", 0), ("gm", "SN", 0), (9.5, 10.5)),
    (("tails", "SN", 0), ("gm", "SN", 0), (17.5, 18.5)),
    (("gm", "IOP", 0), ("quad", "IOP", 0), (-1.25, -0.65)),
    (("gm", "ION", 0), ("quad", "ION", 0), (0.65, 1.25)),
    (("quad", "OUTP", 0), ("load", "OUTP", 0), (-1.34, -0.34)),
    (("quad", "OUTN", 0), ("load", "OUTN", 0), (0.34, 1.34)),
]

# ports on the rows' met2 pins: (net, row, index of the pin)
PORTS = [("NBIAS", "tails", 0), ("GRFP", "gm", 0), ("GRFN", "gm", 0), ("GLOP", "quad", 0),
         ("GLON", "quad", 0), ("OUTP", "load", 0), ("OUTN", "load", 0), ("VCMO", "load", 0),
         ("VDD", "load", 0)]


def row_height(cell):
    tap_layer, tap_type = LAYER["tap"]
    tops = [polygon.bounding_box()[1][1] for polygon in cell.polygons
            if polygon.layer == tap_layer and polygon.datatype == tap_type]
    if not tops:
        raise SystemExit(f"core: {cell.name} has no tap strip to stack on")
    return max(tops)


def shifted(rectangle, dy):
    x0, y0, x1, y1 = rectangle
    return (x0, y0 + dy, x1, y1 + dy)


def riser(cell, x_span, lower, upper):
    x0, x1 = x_span
    for pin in (lower, upper):
        if pin[0] > x0 or pin[2] < x1:
            raise SystemExit(f"core: riser {x_span} is off the pin {pin}")
        via(cell, "via2", x0, pin[1], x1, pin[3])
    box(cell, "met3", x0, lower[1], x1, upper[3])


def draw(library):
    core = library.new_cell("lemixtrim_core")
    pins = {}
    base = {}
    rows = []
    y = 0.0
    for module in ROWS:
        name = module.__name__.split("_", 1)[1]
        cell, row_pins = module.draw(library)
        core.add(gdstk.Reference(cell, (0, y)))
        pins[name] = {net: [shifted(pin, y) for pin in rectangles]
                      for net, rectangles in row_pins.items()}
        base[name] = y
        rows.append(cell)
        y += row_height(cell)
    core.flatten()
    for cell in rows:
        library.remove(cell)

    # risers between the rows
    for (lower, lower_net, lower_index), (upper, upper_net, upper_index), x_span in RISERS:
        riser(core, x_span, pins[lower][lower_net][lower_index],
              pins[upper][upper_net][upper_index])

    # tap ring round the nmos rows, stepped in from the tails' width to the gm row's
    wide = max(abs(pin[0]) for pin in pins["tails"]["NBIAS"]) + RING_GAP
    narrow = max(abs(pin[0]) for pin in pins["gm"]["GRFP"]) + RING_GAP
    step = base["gm"]
    quad_top = base["load"]
    ptap(core, -wide - RING, 0, wide + RING, RING)
    ptap(core, -wide - RING, step - RING, wide + RING, step)
    ptap(core, -narrow - RING, quad_top - RING, narrow + RING, quad_top)
    for half, y0, y1 in ((wide, 0, step), (narrow, step - RING, quad_top)):
        for x0 in (-half - RING, half):
            # contacts stop short of the corners, where the strips' own arrays would collide
            ptap(core, x0, y0 + RING + 0.2, x0 + RING, y1 - RING - 0.2)
            for layer in ("tap", "li", "met1"):
                box(core, layer, x0, y0, x0 + RING, y1)
            # the implant closes the gap to the rows' own strips
            inner = x0 + RING + RING_GAP if x0 < 0 else x0 - RING_GAP
            box(core, "psdm", x0 + (RING if x0 > 0 else 0), y0, inner, y1)

    # ports, labelled on the rows' pins
    for net, row, index in PORTS:
        x0, y0, x1, y1 = pins[row][net][index]
        label(core, net, "met2", (x0 + x1) / 2, (y0 + y1) / 2)
    label(core, "VSS", "met1", -wide - RING / 2, step / 2)
    return core


if __name__ == "__main__":
    write_block(draw, sys.argv[1])
