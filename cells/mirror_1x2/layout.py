"""mirror_1x2: a small 1:2 common-centroid PMOS mirror (one row: OUT IN OUT), dummies and n-well ring.

Writes the GDS named on the command line (make gds: build/gds/mirror_1x2.gds).
"""

import sys

from kulref import mirror, route, tech

layout = tech.new_layout()
cell = mirror.mirror(layout, "mirror_1x2", [("IN", 1), ("OUT", 2)], w=2.0, l=1.0, rows=1)
route.write(layout, cell, sys.argv[1])
