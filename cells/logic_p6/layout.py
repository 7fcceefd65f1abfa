"""logic_p6: a pmos logic row, a 3-input NAND's pull-ups (two fingers each, sharing Y and VDD), a driver
of four fingers and a long weak pull-up."""

import sys

from kulref import logic, route, tech

layout = tech.new_layout()
cell = logic.row(layout, "logic_p6", "pmosHV", [
    ("A", "Y", "VDD", 4.0, 0.5, 2), ("B", "Y", "VDD", 4.0, 0.5, 2), ("C", "Y", "VDD", 4.0, 0.5, 2),
    ("Y", "Z", "VDD", 8.0, 0.5, 4), ("Z", "W", "VDD", 1.0, 0.5), ("EN", "W", "VDD", 0.3, 4.0)], tap_net="VDD")
route.write(layout, cell, sys.argv[1])
