"""ring_ptap_20x10: a closed ptap guard ring on VSS around a 20.0 um x 10.0 um box, 0.5 um wide, contacted all
round on Metal1, holding one probe device (gate and source on the ring, drain on D).

Writes the GDS named on the command line (make gds: build/gds/ring_ptap_20x10.gds).
"""

import sys

from kulref import guardring, route, tech

layout = tech.new_layout()
cell = guardring.ring_cell(layout, "ring_ptap_20x10", "ptap", 20.0, 10.0, ring_width=0.5)
route.write(layout, cell, sys.argv[1])
