"""ring_ntap_20x10: a closed ntap guard ring on VDD around a 20.0 um x 10.0 um box, 1.0 um wide, contacted all
round on Metal1, holding one probe device (gate and source on the ring, drain on D).

Writes the GDS named on the command line (make gds: build/gds/ring_ntap_20x10.gds).
"""

import sys

from kulref import guardring, route, tech

layout = tech.new_layout()
cell = guardring.ring_cell(layout, "ring_ntap_20x10", "ntap", 20.0, 10.0, ring_width=1.0)
route.write(layout, cell, sys.argv[1])
