"""cap_2x8: two cap_cmim groups A and B of 8 units each, unit 7 um x 7 um (74.6 fF), 4 x 4 active.

Whole columns A B | B A with a dummy column between the two B columns, a ring of dummy units all
round, every bottom plate on the Metal5 plane BOT. A's bus above, B's below. The unit size and count
hold the ratio's 3 sigma under 0.3 % (signoff/primitives.toml, cap2_ratio).

Writes the GDS named on the command line (make gds: build/gds/cap_2x8.gds).
"""

import sys

from kulref import caparray, route, tech

layout = tech.new_layout()
cell = caparray.caparray(layout, "cap_2x8", [("A", 8), ("B", 8)], unit_w=7.0, unit_l=7.0, rows=4, cols=4)
route.write(layout, cell, sys.argv[1])
