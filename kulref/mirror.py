"""Ratioed common-centroid current mirror of sg13_hv_pmos units, with dummies and an n-well tie ring.

groups: [(name, units), ...]; the first group is the diode-connected input (its drains are the gate
net), the others are outputs. Units of all groups are interleaved point-symmetrically about the array
centre, so every group's centroid is the centre. Each row has `dummies` dummy units at both ends, and a
dummy row lies above and below. Rows alternate in orientation: two rows face each other across a
source/drain channel (Metal2 tracks: the groups' drains and VDD) or across a gate channel (gate bars,
an ntap strip to VDD, the gate's Metal2). Metal3 trunks right of the ring carry the groups' nets out;
the ring (Metal1) is VDD. Dummies have gate, source and drain on VDD.
"""

import klayout.db as db

from . import devices, guardring, route
from .devices import ParameterError, nm

# Layout constants in nm, built from the kit's rules (see the module docstring of route.py)
GAP_X = 600          # Activ to Activ between units in a row
BAR_NEAR, BAR_FAR = 250, 550   # gate bar's edges from the Activ edge, on the gate side
TAP_NEAR, TAP_FAR = 690, 1050  # ntap strip's Activ from the Activ edge in a gate channel
GATE_CH = TAP_NEAR + TAP_FAR  # Activ to Activ across a gate channel (the ntap strip in its middle)
TRACK_W, TRACK_PITCH, TRACK_EDGE = 290, 560, 450  # Metal2 tracks of a source/drain channel
TRUNK_W, TRUNK_PITCH, TRUNK_MIN = 400, 800, 800  # Metal3 trunks: width, pitch, least length
MARGIN = 600          # from the array's content to the ring's inner edge
PSD_X, PSD_Y = 180, 400  # row pSD beyond the units' Activ (pSD.c, pSD.i1)


def centroid_grid(counts, rows):
    """A rows x cols grid of group indices, point-symmetric about its centre (every group's centroid
    at the centre) and interleaved in raster order. Raises ParameterError where that cannot be."""
    if not isinstance(rows, int) or rows < 1:
        raise ParameterError(f"rows = {rows!r}: a whole number, 1 or more")
    if not counts or any(not isinstance(c, int) or c < 1 for c in counts):
        raise ParameterError(f"unit counts {counts!r}: whole numbers, 1 or more each")
    total = sum(counts)
    if total % rows:
        raise ParameterError(f"rows = {rows}: the {total} units do not fill whole rows (a divisor of {total} is needed)")
    cols = total // rows
    odd = [k for k, c in enumerate(counts) if c % 2]
    if total % 2 == 0 and odd or len(odd) > 1:
        raise ParameterError(f"unit counts {counts}: a common-centroid placement takes at most one odd count, "
                             "and none when the total is even")
    half = total // 2
    pairs = [c // 2 for c in counts]
    order, given = [], [0] * len(counts)
    for k in range(half):  # each slot to the group furthest behind its even share
        group = max(range(len(counts)), key=lambda g: (pairs[g] * (k + 1) / half - given[g], -g) if given[g] < pairs[g] else (-1e9, 0))
        given[group] += 1
        order.append(group)
    grid = [[None] * cols for _ in range(rows)]
    sites = [(r, c) for r in range(rows) for c in range(cols)]
    for (r, c), group in zip(sites[:half], order):
        grid[r][c] = group
        grid[rows - 1 - r][cols - 1 - c] = group
    if odd:
        grid[rows // 2][cols // 2] = odd[0]
    return grid


def mirror(layout, name, groups, w, l, ng=1, rows=1, dummies=1, ring_width=0.5):
    """Draw the mirror as a new top cell `name`; returns the cell. Ports: VDD and each group's name."""
    names = [g[0] for g in groups]
    if len(groups) < 2 or len(set(names)) != len(names) or "VDD" in names:
        raise ParameterError(f"groups {groups!r}: an input and at least one output, each with its own name (not VDD)")
    if not isinstance(dummies, int) or dummies < 1:
        raise ParameterError(f"dummies = {dummies!r}: at least 1 dummy unit at each row end")
    grid = centroid_grid([g[1] for g in groups], rows)
    unit = devices.mos(layout, "pmosHV", w, l, ng)
    top = layout.create_cell(name)
    n = len(groups)
    ax, ay = unit.active.width(), unit.active.height()
    cols = len(grid[0]) + 2 * dummies
    layout_rows = [[None] * cols] + [[None] * dummies + row + [None] * dummies for row in grid] + [[None] * cols]
    pitch = ax + GAP_X
    sd_ch = 2 * TRACK_EDGE + 2 * n * TRACK_PITCH
    gate_ch = GATE_CH

    # Rows from the bottom: even rows have their gates below, odd rows above.
    bottoms, y = [], (TAP_NEAR + TAP_FAR) // 2
    for r in range(len(layout_rows)):
        bottoms.append(y)
        y += ay + (sd_ch if r % 2 == 0 else gate_ch)
    taps = [0] + [bottoms[r] + ay + gate_ch // 2 for r in range(len(layout_rows)) if r % 2 == 1]
    x_of = [c * pitch for c in range(cols)]

    vias = {"VDD": [], **{g: [] for g in names}}   # Metal2 track points (y) that need a trunk or ring
    tracks = {}   # (net, y) -> [x_min, x_max] of the Metal2 track
    for r, row in enumerate(layout_rows):
        normal = r % 2 == 0
        lo, hi = bottoms[r], bottoms[r] + ay
        gate_edge, gdir = (lo, -1) if normal else (hi, 1)
        sd_edge, sdir = (hi, 1) if normal else (lo, -1)
        # the channel's track of each net: lower half for the row below it, upper half for the row above
        base = hi if normal else lo - sd_ch
        track = {"VDD": base + TRACK_EDGE + n * TRACK_PITCH}
        for g, gname in enumerate(names):
            k = g if normal else n + 1 + g
            track[gname] = base + TRACK_EDGE + k * TRACK_PITCH
        route.rect(top, "pSD", x_of[0] - PSD_X, lo - PSD_Y, x_of[-1] + ax + PSD_X, hi + PSD_Y)
        for c, group in enumerate(row):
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
            pad_y = (gate_edge + gdir * (BAR_NEAR + BAR_FAR) // 2)
            route.rect(top, "Metal1", g0, pad_y - 130, g1, pad_y + 130)
            gx = (g0 + g1) // 2
            if group is None:  # dummy: gate to the ntap strip (VDD) of its gate channel
                route.rect(top, "Metal1", gx - 145, pad_y, gx + 145, gate_edge + gdir * (TAP_NEAR + TAP_FAR) // 2)
            else:
                route.via(top, 1, gx, pad_y)
                vias[names[0]].append((pad_y, gx))
            # source and drain strips to their tracks
            for k, strip in enumerate(unit.strips):
                net = "VDD" if group is None or k % 2 == 0 else names[group]
                sx, ty = x0 + (strip.left + strip.right) // 2, track[net]
                route.rect(top, "Metal1", x0 + strip.left, sd_edge - sdir * 10, x0 + strip.right, ty + sdir * 145)
                route.via(top, 1, sx, ty)
                vias[net].append((ty, sx))
    # ntap strips along every gate channel, full width
    x_lo, x_hi = x_of[0] - MARGIN, x_of[-1] + ax + MARGIN
    rw = nm(ring_width)
    for yc in taps:
        strip = db.Box(x_lo - rw // 2, yc - (TAP_FAR - TAP_NEAR) // 2, x_hi + rw // 2, yc + (TAP_FAR - TAP_NEAR) // 2)
        route.rect(top, "Activ", strip.left, strip.bottom, strip.right, strip.top)
        route.rect(top, "Metal1", strip.left, yc - 100, strip.right, yc + 100)
        route.contacts(top, db.Box(x_lo, strip.bottom, x_hi, strip.top), route.CNT_IN_ACT)
    # the ring around it all
    y_lo = taps[0] - (TAP_FAR - TAP_NEAR) // 2 - MARGIN
    last = len(layout_rows) - 1
    y_hi = (bottoms[last] + ay + TRACK_EDGE + n * TRACK_PITCH + TRACK_W // 2 + MARGIN) if last % 2 == 0 else taps[-1] + (TAP_FAR - TAP_NEAR) // 2 + MARGIN
    inner = db.Box(x_lo, y_lo, x_hi, y_hi)
    band, outer = guardring.ring(top, inner, "ntap", ring_width, thick=True)
    tgo = outer.enlarged(340, 340)  # TGO.a/TGO.c: one thick-oxide region over ring and array
    route.rect(top, "ThickGateOx", tgo.left, tgo.bottom, tgo.right, tgo.top)
    # Metal2 tracks: VDD ends on the ring's right side, each group runs to its Metal3 trunk
    ring_x = outer.right - rw // 2
    trunk_x = {g: outer.right + 800 + k * TRUNK_PITCH for k, g in enumerate(names)}
    for net, points in vias.items():
        for ty in sorted({p[0] for p in points}):
            left = min(p[1] for p in points if p[0] == ty) - 145
            right = ring_x if net == "VDD" else trunk_x[net]
            route.rect(top, "Metal2", left, ty - TRACK_W // 2, right + 145, ty + TRACK_W // 2)
            route.via(top, 1 if net == "VDD" else 2, right, ty)
    # Metal3 trunks, each with its port
    for net in names:
        ys = sorted({p[0] for p in vias[net]})
        x = trunk_x[net]
        y0, y1 = ys[0] - 145, max(ys[-1] + 145, ys[0] - 145 + TRUNK_MIN)  # M3.d: a trunk of one via keeps its area
        route.rect(top, "Metal3", x - TRUNK_W // 2, y0, x + TRUNK_W // 2, y1)
        route.pin(top, "Metal3", net, db.Box(x - TRUNK_W // 2, ys[-1] - 145, x + TRUNK_W // 2, ys[-1] + 145))
    route.pin(top, "Metal1", "VDD", db.Box(outer.left, outer.bottom, outer.left + rw, outer.bottom + rw))
    return top
