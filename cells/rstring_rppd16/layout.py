"""rstring_rppd16: a string of 16 rppd units of W = 2.0 um, L = 20.0 um in series, tapped at node 8 (the
half), a dummy unit at each end, inside a ptap ring on VSS. Ports TOP, TAP, BOT on Metal2.

Writes the GDS named on the command line (make gds: build/gds/rstring_rppd16.gds).
"""

import sys

from kulref import resstring, route, tech

layout = tech.new_layout()
cell = resstring.resstring(layout, "rstring_rppd16", "rppd", n=16, w=2.0, l=20.0, taps={"TAP": 8})
route.write(layout, cell, sys.argv[1])
