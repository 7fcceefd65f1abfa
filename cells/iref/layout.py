"""iref: the read current's reference (cells/iref/iref.spice); docs/iref.md, Layout, gives the plan."""

import sys

from kulref import array, block, logic, mirror, resstring, route, tech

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
    b = logic.row(layout, "B", "pmosHV", [("PD", "PDB", "VDD", 1.0, 0.5)]
                  + [(f"TRIM{k}", f"T{k}B", "VDD", 1.0, 0.5) for k in range(5)]
                  + [("PDB", "PB", "VDD", 1.0, 0.5), ("PD", "KX", "VDD", 1.0, 0.5), ("PDB", "ST", "VDD", 1.0, 0.5),
                     ("PD", "ST", "VDD", 0.3, 4.0)], tap_net="VDD")
    d = array.array(layout, "D", "nmosHV", grid([("NG", "ND", "VSS"), ("NG", "NC", "VSS")], [4, 10], 2),
                    w=1.0, l=2.0, ring_net="VSS")
    e = array.array(layout, "E", "nmosHV", grid([("NGD", "NGD", "VSS")] + [(f"G{k}", "NC", "VSS") for k in range(5)],
                                                [44, 1, 2, 4, 8, 16], 3), w=0.4, l=4.0, ring_net="VSS")
    f = array.array(layout, "F", "nmosHV", grid([("ND", "PC", "NG"), ("ND", "IOUT", "NC"), ("NG", "ST", "VSS"),
                                                 ("ST", "KX", "ND")], [8, 4, 6, 3], 3), w=2.0, l=1.0, ring_net="VSS")
    bits = []
    for k in range(5):
        bits += [(f"TRIM{k}", f"T{k}B", "VSS", 0.5, 0.5), (f"T{k}B", f"G{k}", "VSS", 0.5, 0.5),
                 (f"TRIM{k}", f"G{k}", "NGD", 0.5, 0.5)]
    g = logic.row(layout, "G", "nmosHV", bits + [
        ("PD", "PDB", "VSS", 0.5, 0.5), ("PD", "NG", "VSS", 0.5, 0.5), ("PD", "ND", "VSS", 0.5, 0.5),
        ("PD", "NGD", "VSS", 0.5, 0.5), ("ST", "NGD", "KX", 0.5, 0.5)], tap_net="VSS")
    rp = resstring.resstring(layout, "RP", "rppd", n=8, w=1.0, l=9.4)
    rb = resstring.resstring(layout, "RB", "rppd", n=3, w=1.0, l=9.4)
    rh = resstring.resstring(layout, "RH", "rhigh", n=2, w=2.0, l=3.5)

    top = layout.create_cell("iref")
    lower, x = [], 0
    for cell in (g, e, f):
        lower.append(block.place(top, cell, x, -cell.bbox().height()))
        x += cell.bbox().width() + GAP
    upper, x = [], 0
    for cell, nets in ((b, None), (a, None), (d, None), (rb, {"TOP": "PB", "BOT": "PC"}),
                       (rh, {"TOP": "NG", "BOT": "NX"}), (rp, {"TOP": "NX", "BOT": "VSS"})):
        upper.append(block.place(top, cell, x, 0, nets))
        x += cell.bbox().width() + GAP
    # the ports' pins at the blocks' left edge, where place_block() looks for them
    left = min(b.box.left for b in lower + upper)
    block.channel(top, lower, upper, ports=PORTS, internal=["PS1", "PS2", "PS3"], left=left)
    block.flatten(top)
    return top


if __name__ == "__main__":
    layout = tech.new_layout()
    route.write(layout, draw(layout), sys.argv[1])
