"""logic_n4: an nmos logic row, a 3-input NAND's stack (shared diffusion) and an inverter's pull-down."""

import sys

from kulref import logic, route, tech

layout = tech.new_layout()
cell = logic.row(layout, "logic_n4", "nmosHV", [
    ("A", "Y", "n1", 1.0, 0.5), ("B", "n1", "n2", 1.0, 0.5), ("C", "n2", "VSS", 1.0, 0.5),
    ("Y", "Z", "VSS", 0.5, 0.5)], tap_net="VSS")
route.write(layout, cell, sys.argv[1])
