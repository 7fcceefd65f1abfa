"""mirror_28x13: the read source's proportion, 4 input units, 28 units for I2 (O2) and 13 for I1 (O1).

45 units in 3 rows of 15, point-symmetric about the centre (the odd O1 unit sits there), a dummy at
each row end, a dummy row above and below, and the n-well ring. Writes the GDS named on the command line.
"""

import sys

from kulref import mirror, route, tech

layout = tech.new_layout()
cell = mirror.mirror(layout, "mirror_28x13", [("IN", 4), ("O2", 28), ("O1", 13)], w=4.0, l=4.0, rows=3)
route.write(layout, cell, sys.argv[1])
