import sys

import gdstk

import row_gm
import row_load
import row_quad
import row_tails
from parts import LAYER, box, label, via, write_block

# met3 risers between the rows, each through the pins that it lands on, as (row, net, index of
# the pin), over an x span. both pairs of tail sub-rows carry their own SP and SN bars, and the
# gm row carries sp and sn on crossed bars, so sp lands on its left lower bar and its right
# upper bar. IOP and ION rise straight from the gm row's drain pins to the quad's sources, as
# narrow as one via2 allows
RISERS = [
    ((("tails", "SP", 0), ("tails", "SP", 1), ("gm", "SP", 0)), (-14.0, -13.0)),
    ((("tails", "SP", 0), ("tails", "SP", 1), ("gm", "SP", 0)), (-6.5, -5.5)),
    ((("tails", "SP", 0), ("tails", "SP", 1), ("gm", "SP", 1)), (2.0, 3.0)),
    ((("tails", "SP", 0), ("tails", "SP", 1), ("gm", "SP", 1)), (9.5, 10.5)),
    ((("tails", "SN", 0), ("tails", "SN", 1), ("gm", "SN", 1)), (-10.5, -9.5)),
    ((("tails", "SN", 0), ("tails", "SN", 1), ("gm", "SN", 1)), (-3.0, -2.0)),
    ((("tails", "SN", 0), ("tails", "SN", 1), ("gm", "SN", 0)), (5.5, 6.5)),
    ((("tails", "SN", 0), ("tails", "SN", 1), ("gm", "SN", 0)), (13.0, 14.0)),
    ((("gm", "IOP", 0), ("quad", "IOP", 0)), (-1.4, -1.0)),
    ((("gm", "ION", 0), ("quad", "ION", 0)), (1.0, 1.4)),
]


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


def riser(cell, x_span, pins):
    x0, x1 = x_span
    for pin in pins:
        if pin[0] > x0 or pin[2] < x1:
            raise SystemExit(f"core: riser {x_span} is off the pin {pin}")
        via(cell, "via2", x0, pin[1], x1, pin[3])
    box(cell, "met3", x0, min(pin[1] for pin in pins), x1, max(pin[3] for pin in pins))


def place(core, cell, row_pins, y):
    core.add(gdstk.Reference(cell, (0, y)))
    return {net: [shifted(pin, y) for pin in rectangles] for net, rectangles in row_pins.items()}


def draw(library):
    core = library.new_cell("lemixtrim_core")
    pins = {}
    cells = []

    # tails, gm row and quad stacked on their tap strips, loads on the quad's flanks
    y = 0.0
    for name, module in (("tails", row_tails), ("gm", row_gm), ("quad", row_quad)):
        cell, row_pins = module.draw(library)
        pins[name] = place(core, cell, row_pins, y)
        cells.append(cell)
        base = y
        y += row_height(cell)
    half = row_tails.HALF
    bars = {net: (pins["quad"][net][0][1] - base, pins["quad"][net][0][3] - base)
            for net in ("OUTN", "OUTP", "VCMO", "VDD")}
    cell, row_pins = row_load.draw(library, bars, row_quad.RING_OUT, half)
    pins["load"] = place(core, cell, row_pins, base)
    cells.append(cell)
    core.flatten()
    for cell in cells:
        library.remove(cell)

    # risers between the rows
    for landings, x_span in RISERS:
        riser(core, x_span, [pins[row][net][index] for row, net, index in landings])

    # gate pins out to the core's sides in met2, LO under the loads
    for net, side in (("GRFP", -1), ("GRFN", 1), ("GLOP", -1), ("GLON", 1)):
        row = "gm" if net.startswith("GRF") else "quad"
        x0, y0, x1, y1 = pins[row][net][0]
        outer = side * half
        box(core, "met2", min(x0, outer), y0, max(x1, outer), y1)
        label(core, net, "met2", outer - side * 0.5, (y0 + y1) / 2)

    # ports
    x0, y0, x1, y1 = pins["tails"]["NBIAS"][0]
    label(core, "NBIAS", "met2", (x0 + x1) / 2, (y0 + y1) / 2)
    for net in ("OUTP", "OUTN", "VCMO", "VDD"):
        x0, y0, x1, y1 = pins["load"][net][0]
        label(core, net, "met2", 0, (y0 + y1) / 2)
    x0, y0, x1, y1 = pins["quad"]["VSS"][0]
    label(core, "VSS", "met1", (x0 + x1) / 2, (y0 + y1) / 2)
    return core


if __name__ == "__main__":
    write_block(draw, sys.argv[1])
