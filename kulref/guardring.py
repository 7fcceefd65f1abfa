"""Guard rings: a closed substrate ring (ptap, to VSS) or n-well ring (ntap in NWell, to VDD).

The ring is drawn, not taken from the kit's ntap1/ptap1 PCells: Activ all round, a contact row along
every side, Metal1 over it all round. An ntap ring sits in an NWell that encloses it; a ptap ring is
covered by pSD. Returns the ring's Metal1 as a region (nm) and its outer box.
"""

import klayout.db as db

from . import devices, route, tech
from .devices import ParameterError, check_length, nm

KINDS = ("ntap", "ptap")
NW_OVER_TAP = {False: nm(tech.rule("NW_e")), True: nm(tech.rule("NW_e1"))}  # NWell enclosure of an n+ tie (NW.e, NW.e1 in ThickGateOx)
PSD_OVER_ACT = nm(tech.rule("pSD_c"))    # pSD enclosure of p+ Activ
WIDTH_MIN = 2 * tech.rule("Cnt_c") + tech.rule("Cnt_a")  # one contact row with its Activ enclosure


def ring(cell, inner, kind="ntap", width=0.5, thick=False):
    """A closed ring around the box `inner` (nm): its inner edge on the box. width in um (Activ).
    thick: the ring lies inside ThickGateOx (drawn by the caller), which needs more NWell around it."""
    if kind not in KINDS:
        raise ParameterError(f"kind = {kind!r}: one of {', '.join(KINDS)}")
    check_length("width", width, WIDTH_MIN, tech.GRID)
    if inner.empty() or inner.width() <= 0 or inner.height() <= 0:
        raise ParameterError("inner: the ring needs a box with area inside it")
    w = nm(width)
    outer = inner.enlarged(w, w)
    band = db.Region(outer) - db.Region(inner)
    route.shapes(cell, "Activ").insert(band)
    route.shapes(cell, "Metal1").insert(band)
    inset = route.CNT_IN_ACT
    sides = [db.Box(outer.left, outer.bottom, outer.right, inner.bottom),      # bottom, whole length
             db.Box(outer.left, inner.top, outer.right, outer.top),            # top
             db.Box(outer.left, inner.bottom, inner.left, inner.top),          # left, between the two
             db.Box(inner.right, inner.bottom, outer.right, inner.top)]        # right
    for k, side in enumerate(sides):
        if k < 2:
            route.contacts(cell, side, inset)
        else:  # keep the side's contacts one contact space away from the rows above and below
            route.contacts(cell, db.Box(side.left, side.bottom + route.CNT_SPACE - inset,
                                        side.right, side.top - route.CNT_SPACE + inset), inset)
    if kind == "ntap":
        route.shapes(cell, "NWell").insert(outer.enlarged(NW_OVER_TAP[thick], NW_OVER_TAP[thick]))
    else:
        route.shapes(cell, "pSD").insert(db.Region(outer.enlarged(PSD_OVER_ACT, PSD_OVER_ACT)) - db.Region(inner.enlarged(-PSD_OVER_ACT, -PSD_OVER_ACT)))
    return band, outer



PROBE_W, PROBE_L = 2.0, 1.0   # um, the probe device of a stand-alone ring cell
PROBE_DEVICE = {"ntap": "pmosHV", "ptap": "nmosHV"}


def ring_cell(layout, name, kind, width_um, height_um, ring_width=0.5, net=None):
    """A stand-alone ring as a new top cell `name`: its inner box width_um x height_um (um) at the
    origin, the ring's net (default VDD for ntap, VSS for ptap) pinned on Metal1. Returns the cell.

    The ring holds a probe device at its centre, one unit of W 2 um, L 1 um of the kind the ring
    serves (sg13_hv_pmos in an ntap ring, sg13_hv_nmos in a ptap ring), gate and source on the ring's
    net and drain the port D, so that LVS sees the ring tie the device's body (well or substrate)."""
    if kind not in KINDS:
        raise ParameterError(f"kind = {kind!r}: one of {', '.join(KINDS)}")
    check_length("width_um", width_um, 8.0, tech.GRID)   # room for the probe and its wiring
    check_length("height_um", height_um, 6.0, tech.GRID)
    net = net or {"ntap": "VDD", "ptap": "VSS"}[kind]
    top = layout.create_cell(name)
    box = db.Box(0, 0, nm(width_um), nm(height_um))
    band, outer = ring(top, box, kind, ring_width)
    w = nm(ring_width)
    route.pin(top, "Metal1", net, db.Box(outer.left, outer.bottom, outer.left + w, outer.bottom + w))
    # the probe device at the centre, gate bar below it
    unit = devices.mos(layout, PROBE_DEVICE[kind], PROBE_W, PROBE_L)
    x0 = (box.width() - unit.active.width()) // 2 // 10 * 10
    y0 = (box.height() - unit.active.height()) // 2 // 10 * 10
    top.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(x0, y0)))
    g = unit.gates[0]
    near, far = devices.GATE_BAR
    route.rect(top, "GatPoly", x0 + g.left, y0, x0 + g.right, y0 - far)
    bar = db.Box(x0 + g.left, y0 - far, x0 + g.right, y0 - near)
    route.contacts(top, bar, route.CNT_IN_POLY)
    route.rect(top, "Metal1", bar.left, bar.center().y - 130, bar.right, bar.center().y + 130)
    gx = bar.center().x
    route.rect(top, "Metal1", gx - 145, bar.center().y, gx + 145, 0)            # gate to the ring
    source, drain = unit.strips[0], unit.strips[1]
    route.rect(top, "Metal1", x0 + source.left, y0 + source.top - 10, x0 + source.right, box.top)  # source to the ring
    route.pin(top, "Metal1", "D", db.Box(x0 + drain.left, y0 + drain.bottom, x0 + drain.right, y0 + drain.top))
    return top
