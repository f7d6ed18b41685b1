# the kit's poly.7 on every gate. sky130A_mr.drc leaves the rule out, and magic's tech file
# holds it on standard-vt fets only, so a low-vt or high-vt device escapes both

source($input, $top_cell)
report("poly.7 on every gate", $report)
deep
threads(1)

diff = input(65, 20)
poly = input(66, 20)
gate = diff & poly

diff.enclosing(gate, 0.25, projection).polygons.without_area(0).output("poly.7", "poly.7 : min. source/drain length : 0.25um")
