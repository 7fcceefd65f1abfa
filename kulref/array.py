"""A matched array of thick-oxide MOS units with end dummies, dummy rows, tap strips and a guard ring.

The drawing that the mirror (kulref/mirror.py) and the ABBA pair (kulref/pair.py) share. The caller
gives a grid of units, each (gate net, drain net, source net) or None for a dummy; the array adds
`dummies` dummy units at both ends of every row and a dummy row below and above. Dummies have gate,
source and drain on the ring's net (netgen drops them). Rows alternate in orientation: two rows face
each other across a source/drain channel (Metal2 tracks of the strip nets, the ring net in the middle)
or across a gate channel (gate bars, one Metal2 track per gate net on each side, a tap strip to the
ring net in the middle). Metal3 trunks right of the ring carry every net but the ring's out, each
with its pin; the ring's net has its pin on the ring (Metal1).

pmosHV units sit in an n-well inside an ntap ring (net usually VDD); nmosHV units in the substrate
inside a ptap ring (net usually VSS). Source and drain strips of a unit alternate from the left:
even strips are the source, odd strips the drain.
"""

import klayout.db as db

from . import devices, guardring, route
from .devices import ParameterError, nm

# Layout constants in nm, built from the kit's rules (see the module docstring of route.py)
GAP_X = 600          # Activ to Activ between units in a row
BAR_NEAR, BAR_FAR = devices.GATE_BAR   # gate bar's edges from the Activ edge, on the gate side
TAP_NEAR, TAP_FAR = 690, 1050  # tap strip's Activ from the Activ edge in a gate channel (one gate net)
TAP_W = TAP_FAR - TAP_NEAR     # tap strip's Activ width
TRACK_W, TRACK_PITCH, TRACK_EDGE = 290, 560, 450  # Metal2 tracks of a channel
TRUNK_W, TRUNK_PITCH, TRUNK_MIN = 400, 800, 800  # Metal3 trunks: width, pitch, least length
MARGIN = 600          # from the array's content to the ring's inner edge
PSD_X, PSD_Y = 180, 400  # row pSD beyond the pmos units' Activ (pSD.c, pSD.i1)
TAP_PSD = 180         # ptap strip's pSD beyond its Activ (pSD.c)
RING_KIND = {"pmosHV": "ntap", "nmosHV": "ptap"}


def array(layout, name, kind, grid, w, l, ng=1, dummies=1, ring_net="VDD", ring_width=0.5, order=None):
    """Draw the array as a new top cell `name`; returns the cell.

    grid: rows of units, each a (gate, drain, source) tuple of net names or None (a dummy inside the
    row). order: the nets' order on the trunks (default: as met in the grid)."""
    if kind not in RING_KIND:
        raise ParameterError(f"kind = {kind!r}: one of {', '.join(RING_KIND)}")
    if not isinstance(dummies, int) or dummies < 1:
        raise ParameterError(f"dummies = {dummies!r}: at least 1 dummy unit at each row end")
    if not grid or not grid[0] or any(len(row) != len(grid[0]) for row in grid):
        raise ParameterError("grid: rows of equal length, at least one unit")
    met = []
    for row in grid:
        for u in row:
            if u is not None:
                if len(u) != 3 or not all(isinstance(n, str) and n for n in u):
                    raise ParameterError(f"unit {u!r}: a (gate, drain, source) tuple of net names")
                met += [n for n in u if n != ring_net and n not in met]
    if not met:
        raise ParameterError("grid: no unit has a net other than the ring's")
    order = list(order or met)
    if sorted(order) != sorted(met):
        raise ParameterError(f"order {order!r}: each net of the grid but {ring_net} once ({met})")
    gate_nets = [n for n in order if any(u and u[0] == n for row in grid for u in row)]
    sd_nets = [n for n in order if any(u and n in u[1:] for row in grid for u in row)]

    unit = devices.mos(layout, kind, w, l, ng)
    top = layout.create_cell(name)
    m, q = len(sd_nets), len(gate_nets)
    ax, ay = unit.active.width(), unit.active.height()
    cols = len(grid[0]) + 2 * dummies
    layout_rows = [[None] * cols] + [[None] * dummies + list(row) + [None] * dummies for row in grid] + [[None] * cols]
    pitch = ax + GAP_X
    sd_ch = 2 * TRACK_EDGE + 2 * m * TRACK_PITCH
    tap_near = TAP_NEAR + (q - 1) * TRACK_PITCH
    gate_ch = 2 * tap_near + TAP_W

    # Rows from the bottom: even rows have their gates below, odd rows above.
    bottoms, y = [], gate_ch // 2
    for r in range(len(layout_rows)):
        bottoms.append(y)
        y += ay + (sd_ch if r % 2 == 0 else gate_ch)
    taps = [0] + [bottoms[r] + ay + gate_ch // 2 for r in range(len(layout_rows)) if r % 2 == 1]
    x_of = [c * pitch for c in range(cols)]

    vias = {ring_net: [], **{n: [] for n in order}}   # Metal2 track points (y, x) to a trunk or the ring
    for r, row in enumerate(layout_rows):
        normal = r % 2 == 0
        lo, hi = bottoms[r], bottoms[r] + ay
        gate_edge, gdir = (lo, -1) if normal else (hi, 1)
        sd_edge, sdir = (hi, 1) if normal else (lo, -1)
        # the channel's track of each net: lower half for the row below it, upper half for the row above
        base = hi if normal else lo - sd_ch
        track = {ring_net: base + TRACK_EDGE + m * TRACK_PITCH}
        for j, net in enumerate(sd_nets):
            k = j if normal else m + 1 + j
            track[net] = base + TRACK_EDGE + k * TRACK_PITCH
        if kind == "pmosHV":
            route.rect(top, "pSD", x_of[0] - PSD_X, lo - PSD_Y, x_of[-1] + ax + PSD_X, hi + PSD_Y)
        for c, u in enumerate(row):
            x0 = x_of[c]
            trans = db.Trans(x0, lo) if normal else db.Trans(db.Trans.M0, x0, hi)
            top.insert(db.CellInstArray(unit.cell.cell_index(), trans))
            # gate: fingers joined by a contacted bar on the gate side
            g0, g1 = x0 + unit.gates[0].left, x0 + unit.gates[-1].right
            for finger in unit.gates:
                route.rect(top, "GatPoly", x0 + finger.left, gate_edge, x0 + finger.right, gate_edge + gdir * BAR_FAR)
            route.rect(top, "GatPoly", g0, gate_edge + gdir * BAR_NEAR, g1, gate_edge + gdir * BAR_FAR)
            bar = db.Box(g0, gate_edge + gdir * BAR_NEAR, g1, gate_edge + gdir * BAR_FAR)
            route.contacts(top, bar, route.CNT_IN_POLY)
            pad_y = gate_edge + gdir * (BAR_NEAR + BAR_FAR) // 2
            route.rect(top, "Metal1", g0, pad_y - 130, g1, pad_y + 130)
            gx = (g0 + g1) // 2
            if u is None:  # dummy: gate to the tap strip (ring net) of its gate channel
                route.rect(top, "Metal1", gx - 145, pad_y, gx + 145, gate_edge + gdir * (tap_near + TAP_W // 2))
            else:  # gate net j on the j-th track out from the bar (a Metal1 jog for j > 0)
                ty = pad_y + gdir * gate_nets.index(u[0]) * TRACK_PITCH
                if ty != pad_y:
                    route.rect(top, "Metal1", gx - 145, pad_y, gx + 145, ty)
                route.via(top, 1, gx, ty)
                vias[u[0]].append((ty, gx))
            # source and drain strips to their tracks
            for k, strip in enumerate(unit.strips):
                net = ring_net if u is None else (u[2] if k % 2 == 0 else u[1])
                sx, ty = x0 + (strip.left + strip.right) // 2, track[net]
                route.rect(top, "Metal1", x0 + strip.left, sd_edge - sdir * 10, x0 + strip.right, ty + sdir * 145)
                route.via(top, 1, sx, ty)
                vias[net].append((ty, sx))
    # the ring's inner box
    x_lo, x_hi = x_of[0] - MARGIN, x_of[-1] + ax + MARGIN
    y_lo = taps[0] - TAP_W // 2 - MARGIN
    last = len(layout_rows) - 1
    if last % 2 == 0:
        y_hi = bottoms[last] + ay + TRACK_EDGE + m * TRACK_PITCH + TRACK_W // 2 + MARGIN
    else:
        y_hi = taps[-1] + TAP_W // 2 + MARGIN
    inner = db.Box(x_lo, y_lo, x_hi, y_hi)
    # tap strips along every gate channel, full width; ptap strips in their own pSD, which joins the
    # ring's pSD where a strip lies next to the ring (else a pSD notch under pSD.b)
    rw = nm(ring_width)
    for yc in taps:
        strip = db.Box(x_lo - rw // 2, yc - TAP_W // 2, x_hi + rw // 2, yc + TAP_W // 2)
        route.rect(top, "Activ", strip.left, strip.bottom, strip.right, strip.top)
        route.rect(top, "Metal1", strip.left, yc - 100, strip.right, yc + 100)
        route.contacts(top, db.Box(x_lo, strip.bottom, x_hi, strip.top), route.CNT_IN_ACT)
        if kind == "nmosHV":
            p_lo = y_lo if yc == taps[0] else strip.bottom - TAP_PSD
            p_hi = y_hi if (yc == taps[-1] and last % 2 == 1) else strip.top + TAP_PSD
            route.rect(top, "pSD", x_lo, p_lo, x_hi, p_hi)
    # the ring around it all
    band, outer = guardring.ring(top, inner, RING_KIND[kind], ring_width, thick=True)
    tgo = outer.enlarged(340, 340)  # TGO.a/TGO.c: one thick-oxide region over ring and array
    route.rect(top, "ThickGateOx", tgo.left, tgo.bottom, tgo.right, tgo.top)
    # Metal2 tracks: the ring net's end on the ring's right side, each other net's runs to its trunk
    ring_x = outer.right - rw // 2
    trunk_x = {n: outer.right + 800 + k * TRUNK_PITCH for k, n in enumerate(order)}
    for net, points in vias.items():
        for ty in sorted({p[0] for p in points}):
            left = min(p[1] for p in points if p[0] == ty) - 145
            right = ring_x if net == ring_net else trunk_x[net]
            route.rect(top, "Metal2", left, ty - TRACK_W // 2, right + 145, ty + TRACK_W // 2)
            route.via(top, 1 if net == ring_net else 2, right, ty)
    # Metal3 trunks, each with its port
    for net in order:
        ys = sorted({p[0] for p in vias[net]})
        x = trunk_x[net]
        y0, y1 = ys[0] - 145, max(ys[-1] + 145, ys[0] - 145 + TRUNK_MIN)  # M3.d: a trunk of one via keeps its area
        route.rect(top, "Metal3", x - TRUNK_W // 2, y0, x + TRUNK_W // 2, y1)
        route.pin(top, "Metal3", net, db.Box(x - TRUNK_W // 2, ys[-1] - 145, x + TRUNK_W // 2, ys[-1] + 145))
    route.pin(top, "Metal1", ring_net, db.Box(outer.left, outer.bottom, outer.left + rw, outer.bottom + rw))
    return top
