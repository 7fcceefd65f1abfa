"""pair_n1: ABBA matched pair of sg13_hv_nmos, A and B each 2 units of W = 1.0 um, L = 0.5 um, ng = 1
(1 um^2 of gate each), 1 row(s) of A B B A with end dummies, a dummy row above and below, and
the ptap (VSS) ring.

Writes the GDS named on the command line (make gds: build/gds/pair_n1.gds).
"""

import sys

from kulref import pair, route, tech

layout = tech.new_layout()
cell = pair.pair(layout, "pair_n1", "nmosHV", w=1.0, l=0.5, ng=1, rows=1)
route.write(layout, cell, sys.argv[1])
