"""div: the capacitive divider with reset and SLT2 (cells/div/div.spice) from logic rows and a cap array."""

import sys

import klayout.db as db

from kulref import block, caparray, devices, logic, route, tech

CR_SIDE = 2.345   # um, the replica XCR's MIM a side
GAP = 1000        # nm between blocks in a row
PORTS = ["BL", "RD2", "BLDIS", "BO", "VDD", "VSS"]
# the channel's groups, bottom rows first: SLT2's nets; the tap between shield rows of VSS; the rest
GROUPS = [["BL", "DIN"], ["BO"], ["RD2", "R2B", "G2", "BLDIS", "GRB", "GR", "GD", "VDD", "VSS"]]


def replica(layout):
    """The replica XCR as a cell: one cap_cmim, its top plate hopped on TopMetal2 to a TopMetal1 pad
    below the MIM (pin BO), its Metal5 bottom plate the pin DIN."""
    unit = devices.mim(layout, CR_SIDE, CR_SIDE)
    cell = layout.create_cell("div_CR")
    cell.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans()))
    plate = unit.cell.bbox_per_layer(layout.layer(*tech.layer("TopMetal1")))
    bottom = unit.cell.bbox_per_layer(layout.layer(*tech.layer("Metal5")))
    # a plate smaller than TopVia2's landing grows to it about its centre, as in the arrays
    c = plate.center()
    plate += db.Box(c.x - caparray.PAD // 2, c.y - caparray.PAD // 2, c.x + caparray.PAD - caparray.PAD // 2,
                    c.y + caparray.PAD - caparray.PAD // 2)
    route.rect(cell, "TopMetal1", plate.left, plate.bottom, plate.right, plate.top)

    # the pad below the MIM (MIM.e) and the plate (TM1.b), the hop over the gap
    top = min(unit.mim.bottom - caparray.MIM_TO_TM1, plate.bottom - caparray.TM1_SPACE)
    cx = plate.center().x
    pad = db.Box(cx - caparray.PAD // 2, top - caparray.PAD, cx + caparray.PAD - caparray.PAD // 2, top)
    route.rect(cell, "TopMetal1", pad.left, pad.bottom, pad.right, pad.top)
    hop = db.Box(cx - caparray.HOP // 2, pad.bottom, cx + caparray.HOP - caparray.HOP // 2, plate.top)
    route.rect(cell, "TopMetal2", hop.left, hop.bottom, hop.right, hop.top)
    for land in (hop & plate, hop & pad):
        route.cut_array(cell, "TopVia2", land, caparray.TV2, caparray.TV2_SPACE, caparray.TV2_IN_TM1)
    route.pin(cell, "TopMetal1", "BO", pad)
    route.pin(cell, "Metal5", "DIN", db.Box(bottom.right - block.RISER_W, bottom.bottom, bottom.right, bottom.top))
    return cell


def draw(layout):
    """Draw div into `layout` (its logic rows and arrays are made there, then flattened into it);
    returns the cell div."""
    # the sense amplifier's stand-in and the resets at BO's port end of the channel; BO's trunk first in
    # the resets' row, so that BO's track ends short of every gate net's riser
    stand_in = logic.row(layout, "div_SA", "pmosHV", [("BO", "VDD", "VDD", 2.0, 1.0)], tap_net="VDD")
    resets = logic.row(layout, "div_R", "nmosHV", [
        ("GR", "DIN", "VSS", 0.3, 0.45), ("GR", "BO", "VSS", 0.6, 0.45), ("GD", "BO", "BO", 0.3, 0.45)],
        tap_net="VSS", order=["BO", "DIN", "GR", "GD"])
    # SLT2 in a row of its own, DIN on the middle strip
    switch = logic.row(layout, "div_S", "nmosHV", [("G2", "DIN", "BL", 4.0, 0.45, 2)], tap_net="VSS",
                       order=["DIN", "BL", "G2"])
    # the inverters: RD2 to G2, BLDIS to GR and GD
    nmos = logic.row(layout, "div_N", "nmosHV", [
        ("RD2", "R2B", "VSS", 0.5, 0.5), ("R2B", "G2", "VSS", 1.0, 0.5), ("BLDIS", "GRB", "VSS", 0.5, 0.5),
        ("GRB", "GR", "VSS", 0.5, 0.5), ("GR", "GD", "VSS", 0.5, 0.5)], tap_net="VSS")
    pmos = logic.row(layout, "div_P", "pmosHV", [
        ("RD2", "R2B", "VDD", 1.0, 0.5), ("R2B", "G2", "VDD", 2.0, 0.5), ("BLDIS", "GRB", "VDD", 1.0, 0.5),
        ("GRB", "GR", "VDD", 1.0, 0.5), ("GR", "GD", "VDD", 1.0, 0.5)], tap_net="VDD")
    cap = caparray.caparray(layout, "div_C", [("T", 4), ("B", 4)], unit_w=7.0, unit_l=7.0, rows=2, cols=4,
                            common_top="BO")
    cr = replica(layout)

    # lower row: the replica (its drops facing the channel), the stand-in, the resets, SLT2, the inverters
    top = layout.create_cell("div")
    lower, x = [], 0
    for cell in (cr, stand_in, resets, switch, nmos, pmos):
        if cell is cr:
            placed = block.place_caparray(top, cr, x, 0, "below", flip=True)
            placed.move(0, -placed.box.top)
        else:
            placed = block.place(top, cell, x, -cell.bbox().height())
        lower.append(placed)
        x = placed.box.right + GAP

    # the array flipped, its bus facing the channel: BO dropped from the bus's left end straight over
    # the resets' BO trunk, T's feed where it leaves the array, B's feed led out past T's end. BOT (the
    # dummies) is dropped from the left tie onto DIN, not VSS, so that its coupling to the tap lies
    # beside C_t instead of loading the tap.
    bo = lower[2].pins["BO"][0][1].center().x
    ports = {s.text.string: s.text.position() for name in ("TopMetal1.text", "Metal4.text")
             for s in cap.shapes(layout.layer(*tech.layer(name))).each()}
    bus = next(s.box for s in cap.shapes(layout.layer(*tech.layer("TopMetal1.pin"))).each()
               if s.box.contains(ports["BO"]))
    feed = next(s.box for s in cap.shapes(layout.layer(*tech.layer("Metal4.pin"))).each()
                if s.box.contains(ports["T"]))
    tie = next(s.box for s in cap.shapes(layout.layer(*tech.layer("TopMetal1.pin"))).each()
               if s.box.contains(ports["BOT"]))
    half = block.DROP_W["TopMetal1"] // 2
    x = bo - half - (bus.left - cap.bbox().left)
    shift = x - cap.bbox().left
    at = {"BO": bo, "T": feed.center().x + shift, "BOT": tie.center().x + shift,
          "VSS": x - block.ARRAY_SPACE["Metal4"] - block.RISER_W // 2}
    upper = [block.place_caparray(top, cap, x, 0, "above", nets={"T": "DIN", "B": "VSS", "BOT": "DIN"},
                                  at=at, flip=True)]
    every = [t[2] for side, row in (("below", lower), ("above", upper)) for b in row for t in block.taps(b, side)]
    left = min(min(b.box.left for b in lower + upper),
               min(every) - block.RISER_W // 2 - block.TRACK_END_GAP - block.PORT_PIN)
    block.channel(top, lower, upper, ports=PORTS, left=left, groups=GROUPS, shield="VSS", guard=["BO"])
    block.flatten(top)
    return top


if __name__ == "__main__":
    layout = tech.new_layout()
    route.write(layout, draw(layout), sys.argv[1])
