"""sh: the sample switch and hold capacitor (cells/sh/sh.spice) from logic rows and a cap array."""

import sys

from kulref import block, caparray, logic, route, tech

GAP = 1000   # nm between blocks in a row
PORTS = ["BL", "S1", "RD2", "C1", "VDD", "VSS"]
# the channel's groups, bottom rows first: BL and BP; C1 between shield rows of VSS; everything else.
# BP's track in the bottom row keeps its path from XMB's trunk to the array on Metal5, beside no other
# riser, for all but the channel's first row.
GROUPS = [["BL", "BP"], ["C1"], ["S1", "RD2", "R2B", "R2D", "S1B", "GT", "NB", "GB", "GBD", "VDD", "VSS"]]


def draw(layout):
    """Draw sh into `layout` (its logic rows and C1's array are made there, then flattened into it);
    returns the cell sh."""
    # the sense amplifier's stand-in, at C1's port end of the channel
    stand_in = logic.row(layout, "sh_SA", "pmosHV", [("C1", "VDD", "VDD", 2.0, 1.0)], tap_net="VDD")
    # the top switch in a row of its own, so that BL's and C1's tracks are the lowest two over it and
    # their strips short; C1 on the middle strip, its trunk first, so that BL's riser stands between
    # C1's and GT's
    switch = logic.row(layout, "sh_T", "nmosHV", [("GT", "C1", "BL", 4.0, 0.45, 2)], tap_net="VSS",
                       order=["C1", "BL", "GT"])
    # the gate drivers and the bottom-plate switch XMB (beside XMGBN); XMOP1 and XMOP2 share o1. BP's
    # trunk stands beside R2D's, which is still while BP floats before XMT opens
    nmos = logic.row(layout, "sh_N", "nmosHV", [
        ("S1B", "GT", "VSS", 0.6, 2.0), ("S1", "S1B", "VSS", 1.0, 0.5), ("S1", "NB", "VSS", 1.0, 0.5),
        ("R2D", "NB", "VSS", 1.0, 0.5), ("NB", "GB", "VSS", 2.0, 0.5), ("GB", "BP", "VSS", 1.2, 0.45),
        ("GB", "GBD", "VSS", 0.5, 0.5),
        ("RD2", "R2B", "VSS", 1.0, 0.5), ("R2B", "R2D", "VSS", 1.0, 0.5)],
        tap_net="VSS", order=["BP", "R2D", "S1", "NB", "GB", "GBD", "S1B", "GT", "RD2", "R2B"])
    pmos = logic.row(layout, "sh_P", "pmosHV", [
        ("S1", "S1B", "VDD", 2.0, 0.5), ("S1B", "GT", "VDD", 2.0, 0.5), ("S1", "o1", "VDD", 4.0, 0.5),
        ("R2D", "NB", "o1", 4.0, 0.5), ("NB", "GB", "VDD", 4.0, 0.5), ("RD2", "R2B", "VDD", 2.0, 0.5),
        ("R2B", "R2D", "VDD", 2.0, 0.5), ("GB", "GBD", "VDD", 1.0, 0.5)], tap_net="VDD")
    cap = caparray.caparray(layout, "sh_C1", [("C1", 4)], unit_w=7.0, unit_l=7.0, rows=2, cols=2)

    top = layout.create_cell("sh")
    lower, x = [], 0
    for cell in (stand_in, switch, nmos, pmos):
        lower.append(block.place(top, cell, x, -cell.bbox().height()))
        x = lower[-1].box.right + GAP
    c1, bp = lower[1].pins["C1"][0][1].center().x, lower[2].pins["BP"][0][1].center().x
    # C1's array flipped, its bus facing the channel: C1 dropped from the bus's left end straight over
    # the switch's C1 trunk, so that C1's track ends there, short of every riser but its own and the
    # stand-in's; BP dropped over XMB's trunk
    label = next(s.text for s in cap.shapes(layout.layer(*tech.layer("TopMetal1.text"))).each() if s.text.string == "C1")
    bus = next(s.box for s in cap.shapes(layout.layer(*tech.layer("TopMetal1.pin"))).each()
               if s.box.contains(label.position()))
    x = c1 - block.DROP_W["TopMetal1"] // 2 - (bus.left - cap.bbox().left)
    upper = [block.place_caparray(top, cap, x, 0, "above", nets={"BOT": "BP"},
                                  at={"C1": c1, "BP": bp}, flip=True)]
    left = min(b.box.left for b in lower + upper)
    block.channel(top, lower, upper, ports=PORTS, internal=["o1"], left=left, groups=GROUPS, shield="VSS",
                  guard=["C1"])
    block.flatten(top)
    return top


if __name__ == "__main__":
    layout = tech.new_layout()
    route.write(layout, draw(layout), sys.argv[1])
