"""Resistor string of equal rhigh or rppd units, with an end dummy at both ends, taps on Metal2, inside
a ptap guard ring.

N units stand side by side (bodies along y) at one pitch and are joined in series at alternate ends
on Metal1: node 0 is the first unit's lower end (port TOP), node N the last unit's free end (port
BOT), node k lies between unit k and unit k + 1, at the upper ends for odd k and the lower ends for
even k. `taps` names the nodes brought out ({"TAP": 8}). Each port leaves on a Metal2 strip across
the ring (down from a lower node, up from an upper one) and ends in its pin. A dummy unit stands at
each end of the row, both its ends on the ring (VSS), which is the units' body terminal too.

paired=True lays a cap_cmim unit over each resistor unit, dummies included, its plates on the two
ends of its own resistor (the compensated divider of the architecture, section 6.3: the capacitive
ratio follows the resistive one, and a shorted unit moves both): the bottom plate (Metal5) reaches
down over the unit's lower end and meets it by a via stack; the top plate (TopMetal1) runs up past
the MIM to a TopVia1 on a Metal5 island, stacked down onto the unit's upper end. The pitch is then at
least TopMetal1's width and space (TM1.a + TM1.b); the MIM is as wide as the pitch allows and spans
the unit's length less the room its two ends need.
"""

import klayout.db as db

from . import devices, guardring, route, tech
from .devices import ParameterError, nm

KINDS = ("rhigh", "rppd")
GAP = 1000          # nm between the bodies of neighbouring units
MARGIN = 800        # nm from the units' drawn extent (implants) to the ring's inner edge
PORT_OUT = 1500     # nm a port's Metal2 strip runs beyond the ring
STRIP_W = 400       # nm, Metal2 port strips
TM1_W, TM1_SPACE = nm(tech.rule("TM1_a")), nm(tech.rule("TM1_b"))
MIM_IN_M5 = nm(tech.rule("Mim_c"))      # Metal5 enclosure of MIM (the PCell's plate)
TV1 = nm(tech.rule("TV1_a"))            # TopVia1 size
TV1_IN_M5 = nm(tech.rule("TV1_c"))      # Metal5 enclosure of TopVia1
MIM_END_LO = 600    # nm from the body's lower end to the MIM
MIM_END_HI = 1300   # nm from the MIM to the body's upper end: the plate's end, the M5 gap, the island
M5_GAP = 420        # nm between the bottom plate and the top plate's Metal5 island


def resstring(layout, name, kind, n, w, l, taps=None, dummies=1, ring_width=0.5, paired=False):
    """Draw the string as a new top cell `name`; returns the cell. w, l of one unit in um."""
    if kind not in KINDS:
        raise ParameterError(f"kind = {kind!r}: one of {', '.join(KINDS)}")
    if not isinstance(n, int) or n < 2:
        raise ParameterError(f"n = {n!r}: a whole number of units, 2 or more")
    if not isinstance(dummies, int) or dummies < 1:
        raise ParameterError(f"dummies = {dummies!r}: at least 1 dummy unit at each end")
    taps = dict(taps or {})
    for tap, node in taps.items():
        if tap in ("TOP", "BOT", "VSS") or not isinstance(tap, str) or not tap:
            raise ParameterError(f"tap name {tap!r}: a name of its own (not TOP, BOT or VSS)")
        if not isinstance(node, int) or not 0 < node < n:
            raise ParameterError(f"tap {tap} at node {node!r}: an inner node, 1 to {n - 1}")
    if len(set(taps.values())) != len(taps):
        raise ParameterError(f"taps {taps}: one name a node")
    unit = devices.resistor(layout, kind, w, l)
    top = layout.create_cell(name)
    pitch = unit.body.width() + GAP
    if paired:
        pitch = max(pitch, (TM1_W + TM1_SPACE + 9) // 10 * 10)
        cap_w = pitch - TM1_SPACE + 40          # the top plate (MIM less 20 nm a side) leaves TM1.b
        cap_l = unit.body.height() - MIM_END_LO - MIM_END_HI
        if cap_l < nm(tech.rule("Mim_a")):
            raise ParameterError(f"l = {l} um: too short to carry a cap_cmim unit over it")
        cap = devices.mim(layout, cap_w / 1000, cap_l / 1000)
    total = n + 2 * dummies
    x_of = [k * pitch for k in range(total)]
    for x in x_of:
        top.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(x, 0)))
    lo_pad, hi_pad = unit.pads          # Metal1 pads at the lower and upper end, in the unit's frame
    extent = unit.cell.bbox()
    inner = db.Box(x_of[0] + extent.left - MARGIN, extent.bottom - MARGIN,
                   x_of[-1] + extent.right + MARGIN, extent.top + MARGIN)
    band, outer = guardring.ring(top, inner, "ptap", ring_width)

    def pad(k, upper):
        p = hi_pad if upper else lo_pad
        return db.Box(x_of[k] + p.left, p.bottom, x_of[k] + p.right, p.top)

    first = dummies   # index of the first active unit
    # series joints: node k (1 .. n-1) joins unit k-1 and unit k (active indices) at the upper ends for odd k
    for k in range(1, n):
        a, b = pad(first + k - 1, k % 2 == 1), pad(first + k, k % 2 == 1)
        route.rect(top, "Metal1", a.left, a.bottom, b.right, a.top)
    # dummies: both ends on the ring, by Metal1 across to the ring's side
    for k in list(range(dummies)) + list(range(first + n, total)):
        for upper in (False, True):
            p = pad(k, upper)
            if k < first:
                route.rect(top, "Metal1", inner.left - 10, p.bottom, p.right, p.top)
            else:
                route.rect(top, "Metal1", p.left, p.bottom, inner.right + 10, p.top)
    # paired capacitors: one over each unit, plates on the unit's two ends
    if paired:
        for k in range(total):
            body = db.Box(x_of[k] + unit.body.left, unit.body.bottom, x_of[k] + unit.body.right, unit.body.top)
            cx = body.center().x
            mim = db.Box(cx - cap_w // 2, body.bottom + MIM_END_LO, cx + cap_w // 2, body.bottom + MIM_END_LO + cap_l)
            top.insert(db.CellInstArray(cap.cell.cell_index(), db.Trans(mim.left - cap.mim.left, mim.bottom - cap.mim.bottom)))
            lo, hi = pad(k, False), pad(k, True)
            plate = mim.enlarged(MIM_IN_M5, MIM_IN_M5)
            route.rect(top, "Metal5", plate.left, lo.center().y - 200, plate.right, plate.bottom + 10)
            route.stack(top, cx, lo.center().y, 5)
            isle = (TV1 + 2 * TV1_IN_M5) // 2
            route.stack(top, cx, hi.center().y, 5)
            route.rect(top, "Metal5", cx - isle, hi.center().y - isle, cx + isle, hi.center().y + isle)
            route.rect(top, "TopVia1", cx - TV1 // 2, hi.center().y - TV1 // 2, cx + TV1 // 2, hi.center().y + TV1 // 2)
            # the top plate's TopMetal1 over the whole MIM (the PCell draws a narrow MIM's under TM1.a)
            # and on up over the island
            tw = pitch - TM1_SPACE
            route.rect(top, "TopMetal1", cx - tw // 2, mim.bottom + 20, cx + tw // 2, hi.center().y + tw // 2)
            if plate.top + M5_GAP > hi.center().y - isle:
                raise RuntimeError("the paired capacitor's plate comes too near its top plate's island")

    # ports: node -> (x, y, upper)
    nodes = {"TOP": 0, "BOT": n, **taps}

    def node_place(k):
        if k == 0:
            p, upper = pad(first, False), False
        elif k == n:
            p, upper = pad(first + n - 1, n % 2 == 1), n % 2 == 1
        else:
            a = pad(first + k - 1, k % 2 == 1)
            b = pad(first + k, k % 2 == 1)
            p, upper = db.Box(a.left, a.bottom, b.right, a.top), k % 2 == 1
        return p.center().x, p.center().y, upper

    for port, k in nodes.items():
        x, y, upper = node_place(k)
        route.via(top, 1, x, y)
        end = outer.top + PORT_OUT if upper else outer.bottom - PORT_OUT
        route.rect(top, "Metal2", x - STRIP_W // 2, y, x + STRIP_W // 2, end)
        pin = db.Box(x - STRIP_W // 2, end - STRIP_W, x + STRIP_W // 2, end) if upper else \
            db.Box(x - STRIP_W // 2, end, x + STRIP_W // 2, end + STRIP_W)
        route.pin(top, "Metal2", port, pin)
    w_ring = nm(ring_width)
    route.pin(top, "Metal1", "VSS", db.Box(outer.left, outer.bottom, outer.left + w_ring, outer.bottom + w_ring))
    return top
