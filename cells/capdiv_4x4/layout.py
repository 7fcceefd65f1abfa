"""capdiv_4x4: the read path's capacitive divider, groups T and B of 4 cap_cmim units each (7 um x 7 um), tap BO.

Writes the GDS named on the command line (make gds: build/gds/capdiv_4x4.gds).
"""

import sys

from kulref import caparray, route, tech

layout = tech.new_layout()
cell = caparray.caparray(layout, "capdiv_4x4", [("T", 4), ("B", 4)], unit_w=7.0, unit_l=7.0, rows=2, cols=4,
                         common_top="BO")
route.write(layout, cell, sys.argv[1])
