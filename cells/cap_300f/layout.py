"""cap_300f: the hold capacitor C1, one cap_cmim group C of 4 units of 7 um x 7 um (about 300 fF).

2 x 2 active units in a ring of dummy units, every bottom plate on the Metal5 plane BOT, C's bus above.

Writes the GDS named on the command line (make gds: build/gds/cap_300f.gds).
"""

import sys

from kulref import caparray, route, tech

layout = tech.new_layout()
cell = caparray.caparray(layout, "cap_300f", [("C", 4)], unit_w=7.0, unit_l=7.0, rows=2, cols=2)
route.write(layout, cell, sys.argv[1])
