"""Guard rings: a closed substrate ring (ptap, to VSS) or n-well ring (ntap in NWell, to VDD).

The ring is drawn, not taken from the kit's ntap1/ptap1 PCells: Activ all round, a contact row along
every side, Metal1 over it all round. An ntap ring sits in an NWell that encloses it; a ptap ring is
covered by pSD. Returns the ring's Metal1 as a region (nm) and its outer box.
"""

import klayout.db as db

from . import route, tech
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
