"""rstring_rhigh16: a string of 16 rhigh units of W = 2.3 um, L = 180.0 um in series, tapped at node 8 (the
half), a dummy unit at each end, inside a ptap ring on VSS. Ports TOP, TAP, BOT on Metal2.

Writes the GDS named on the command line (make gds: build/gds/rstring_rhigh16.gds).
"""

import sys

from kulref import resstring, route, tech

layout = tech.new_layout()
cell = resstring.resstring(layout, "rstring_rhigh16", "rhigh", n=16, w=2.3, l=180.0, taps={"TAP": 8})
route.write(layout, cell, sys.argv[1])
