"""pair_n8: ABBA matched pair of sg13_hv_nmos, A and B each 4 units of W = 2.0 um, L = 1.0 um, ng = 1
(8 um^2 of gate each), 2 row(s) of A B B A with end dummies, a dummy row above and below, and
the ptap (VSS) ring.

Writes the GDS named on the command line (make gds: build/gds/pair_n8.gds).
"""

import sys

from kulref import pair, route, tech

layout = tech.new_layout()
cell = pair.pair(layout, "pair_n8", "nmosHV", w=2.0, l=1.0, ng=1, rows=2)
route.write(layout, cell, sys.argv[1])
