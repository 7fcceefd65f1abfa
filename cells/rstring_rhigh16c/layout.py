"""rstring_rhigh16c: the compensated string, rstring_rhigh16 (16 rhigh units of W = 2.3 um,
L = 180 um, tapped at node 8, an end dummy each side, ptap ring on VSS) with a cap_cmim unit over
each resistor unit, in parallel with it (dummies too, shorted on VSS). Ports TOP, TAP, BOT on Metal2.

Writes the GDS named on the command line (make gds: build/gds/rstring_rhigh16c.gds).
"""

import sys

from kulref import resstring, route, tech

layout = tech.new_layout()
cell = resstring.resstring(layout, "rstring_rhigh16c", "rhigh", n=16, w=2.3, l=180.0, taps={"TAP": 8}, paired=True)
route.write(layout, cell, sys.argv[1])
