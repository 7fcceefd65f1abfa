"""pair_n64: ABBA matched pair of sg13_hv_nmos, A and B each 4 units of W = 8.0 um, L = 2.0 um, ng = 2
(64 um^2 of gate each), 2 row(s) of A B B A with end dummies, a dummy row above and below, and
the ptap (VSS) ring.

Writes the GDS named on the command line (make gds: build/gds/pair_n64.gds).
"""

import sys

from kulref import pair, route, tech

layout = tech.new_layout()
cell = pair.pair(layout, "pair_n64", "nmosHV", w=8.0, l=2.0, ng=2, rows=2)
route.write(layout, cell, sys.argv[1])
