"""iref: the read current's reference (cells/iref/iref.spice), a trimmed sink of 27.43 uA.

Every device stands in a matched array (kulref/array.py: end dummies, a dummy row below and above,
tap strips, a guard ring) or a resistor string (kulref/resstring.py), one size a block:

  block  devices                                  unit (W x L, um)       units  grid    ring
  A      MP2 8, MP1 2, MP3 4 (row 1), cascodes    pmos 3 x 2             28     2 x 14  ntap VDD
         MP2C, MP1C, MP3C above each (row 2)
  B      XMIP, XMTP0..4, XMPD1, XMPX, XMPST       pmos 1 x 0.5           9      1 x 9   ntap VDD
  C      XMPS                                     pmos 0.3 x 4           1      1 x 1   ntap VDD
  D      MN1 4, XMB 10                            nmos 1 x 2             14     2 x 7   ptap VSS
  E      XMDD 44, XMB0..4 1, 2, 4, 8, 16          nmos 0.4 x 4           75     3 x 25  ptap VSS
  F      MN2 8, XMNC 4, XMNS 6, XMST 3            nmos 2 x 1             21     3 x 7   ptap VSS
  G      XMIN, XMTN0..4, XMS0..4, XMR0..4,        nmos 0.5 x 0.5         20     1 x 20  ptap VSS
         XMND1, XMND2, XMND4, XMSTD
  RP     8 units, NX to VSS                       rppd 1 x 9.4           8      string  ptap VSS
  RB     3 units, PB to PC                        rppd 1 x 9.4           3      string  ptap VSS
  RH     2 units, NG to NX                        rhigh 2 x 3.5          2      string  ptap VSS

A's mirror row, D, E and F are common-centroid (mirror.centroid_grid: every group's centroid at the
array's centre, the one odd group at the centre). Placement (kulref/block.py): G, E, F below a Metal4
routing channel, tops aligned; B, C, A, D, RB, RH, RP above it, bottoms aligned; 3 um between blocks.
The primitives are flattened into iref without their labels; the ports IOUT, PD, TRIM0..4, VDD and
VSS are pinned on Metal4 at the channel's left end.

draw(layout) draws the cell into a given layout and returns it (cells/rcs/layout.py places it so);
run as a script, it writes the GDS named on the command line (make gds: build/gds/iref.gds).
"""

import sys

from kulref import array, block, mirror, resstring, route, tech

GAP = 3000   # nm between blocks in a row
PORTS = ["IOUT", "PD", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "VDD", "VSS"]


def grid(units, counts, rows):
    """A common-centroid grid of (gate, drain, source) units, group k with counts[k] units."""
    return [[units[g] for g in row] for row in mirror.centroid_grid(counts, rows)]


def draw(layout):
    """Draw iref into `layout` (its primitives A..G, RP, RB, RH are made there, then flattened into
    it); returns the cell iref."""
    # A: mirror row MP2, MP1, MP3 and above it each unit's cascode
    mir = {0: ("PB", "PS2", "VDD"), 1: ("PB", "PS1", "VDD"), 2: ("PB", "PS3", "VDD")}
    cas = {0: ("PC", "PB", "PS2"), 1: ("PC", "ND", "PS1"), 2: ("PC", "NGD", "PS3")}
    order = mirror.centroid_grid([8, 2, 4], 1)[0]
    a = array.array(layout, "A", "pmosHV", [[mir[g] for g in order], [cas[g] for g in order]], w=3.0, l=2.0)
    b = array.array(layout, "B", "pmosHV", [[("PD", "PDB", "VDD")] + [(f"TRIM{k}", f"T{k}B", "VDD") for k in range(5)]
                                            + [("PDB", "PB", "VDD"), ("PD", "KX", "VDD"), ("PDB", "ST", "VDD")]], w=1.0, l=0.5)
    c = array.array(layout, "C", "pmosHV", [[("PD", "ST", "VDD")]], w=0.3, l=4.0)
    d = array.array(layout, "D", "nmosHV", grid([("NG", "ND", "VSS"), ("NG", "NC", "VSS")], [4, 10], 2),
                    w=1.0, l=2.0, ring_net="VSS")
    e = array.array(layout, "E", "nmosHV", grid([("NGD", "NGD", "VSS")] + [(f"G{k}", "NC", "VSS") for k in range(5)],
                                                [44, 1, 2, 4, 8, 16], 3), w=0.4, l=4.0, ring_net="VSS")
    f = array.array(layout, "F", "nmosHV", grid([("ND", "PC", "NG"), ("ND", "IOUT", "NC"), ("NG", "ST", "VSS"),
                                                 ("ST", "KX", "ND")], [8, 4, 6, 3], 3), w=2.0, l=1.0, ring_net="VSS")
    g = array.array(layout, "G", "nmosHV", [[("PD", "PDB", "VSS")] + [(f"TRIM{k}", f"T{k}B", "VSS") for k in range(5)]
                                            + [(f"TRIM{k}", f"G{k}", "NGD") for k in range(5)]
                                            + [(f"T{k}B", f"G{k}", "VSS") for k in range(5)]
                                            + [("PD", n, "VSS") for n in ("NG", "ND", "NGD")] + [("ST", "NGD", "KX")]],
                    w=0.5, l=0.5, ring_net="VSS")
    rp = resstring.resstring(layout, "RP", "rppd", n=8, w=1.0, l=9.4)
    rb = resstring.resstring(layout, "RB", "rppd", n=3, w=1.0, l=9.4)
    rh = resstring.resstring(layout, "RH", "rhigh", n=2, w=2.0, l=3.5)

    top = layout.create_cell("iref")
    lower, x = [], 0
    for cell in (g, e, f):
        lower.append(block.place(top, cell, x, -cell.bbox().height()))
        x += cell.bbox().width() + GAP
    upper, x = [], 0
    for cell, nets in ((b, None), (c, None), (a, None), (d, None), (rb, {"TOP": "PB", "BOT": "PC"}),
                       (rh, {"TOP": "NG", "BOT": "NX"}), (rp, {"TOP": "NX", "BOT": "VSS"})):
        upper.append(block.place(top, cell, x, 0, nets))
        x += cell.bbox().width() + GAP
    block.channel(top, lower, upper, ports=PORTS, internal=["PS1", "PS2", "PS3"])
    block.flatten(top)
    return top


if __name__ == "__main__":
    layout = tech.new_layout()
    route.write(layout, draw(layout), sys.argv[1])
