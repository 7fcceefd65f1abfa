"""Common-centroid array of cap_cmim units with a ring of dummy units, bottom plates on one plane.

groups: [(name, units), ...] over a rows x cols grid of active units. Each group takes whole columns
(units / rows of them), placed in a mirror-symmetric order about the array's centre column line, the
groups interleaved along each half (A B | B A, A B A B | B A B A): every group's centroid is the array
centre. With two or more groups, a column of dummy units stands between two neighbouring columns of the
same group, so that every active column has a dummy or another group's column on both sides: each
group then sees the same lateral wiring capacitance per unit (its plates' sidewalls face a dummy or
another port, both held at AC ground when one group is measured), and the ratio carries no systematic
part from the outer columns alone facing the ring. A ring of `dummy_ring` dummy units lies all round.

Wiring (coordinates in nm, the PCell's MIM of unit_w x unit_l at its origin):
- Metal5: one plane under every unit, dummies included, the port BOT.
- TopMetal1: the top plates of a column joined into one strip (a pad of at least 1.9 um, TopVia2's
  landing, around each plate for small units); every dummy column and dummy row is one such strip, and
  the two outer dummy columns reach past their MIM edge to rows of TopVia1 onto the plane, so every
  dummy's top plate is on BOT (netgen drops them as shorted devices).
- TopMetal2: from the top unit of each active column over the dummy ring (TopVia2 at both ends) to the
  group's bus, a TopMetal1 bar outside the ring: the first group's above, the second's below, further
  groups alternately further out (TopMetal2 crosses the nearer buses). Every bus spans all the active
  columns, so the buses are alike; each carries its group's pin (TopMetal1). BOT's pin is on the left tie.

With common_top the plates swap roles: every active top plate hops up to one bus (the port common_top),
and each active column's bottom plate is a Metal5 island of its own, widened on the right to a column
of Via4 (MIM.c + M5.b off every MIM) onto a Metal4 strip. The first group's strips run up, the second's
down, to a Metal4 feed in the margin between the dummy row's MIMs and the islands, under the dummies'
Metal5; each feed leaves the array on the left to its group's pin (Metal4). The dummies' Metal5 is one
plane round the islands, a Metal5 space from them, tied to the dummies' top plates as before (BOT).
"""

import math

import klayout.db as db

from . import devices, route, tech
from .devices import ParameterError, check_length, nm

BOT = "BOT"
UNIT_MIN = tech.rule("Mim_a")         # um, MIM.a: the least MIM width (the PCell's cmim_minLW)
AREA_MIN = tech.rule("Mim_f")         # um^2, MIM.f: the least MIM area of a device
AREA_MAX = tech.rule("Mim_g")         # um^2, MIM.g: the largest MIM area of a device
MIM_SPACE = nm(tech.rule("Mim_b"))    # MIM to MIM
MIM_TO_TM1 = nm(tech.rule("Mim_e"))   # TopMetal1 to a MIM it does not cover
TM1_MIN, TM1_SPACE = nm(tech.rule("TM1_a")), nm(tech.rule("TM1_b"))
TM2_MIN, TM2_SPACE = nm(tech.rule("TM2_a")), nm(tech.rule("TM2_b"))
TV1, TV1_SPACE, TV1_IN_TM1 = nm(tech.rule("TV1_a")), nm(tech.rule("TV1_b")), nm(tech.rule("TV1_d"))
TV2, TV2_SPACE = nm(tech.rule("TV2_a")), nm(tech.rule("TV2_b"))
TV2_IN_TM1, TV2_IN_TM2 = nm(tech.rule("TV2_c")), nm(tech.rule("TV2_d"))
# TopVia1 off the MIM by MIM.c + M5.b: the kit's Magic rules keep it MIM.c + MIM.d + M5.b (1.17 um)
# from the Vmim cuts, which lie MIM.d inside the MIM edge.
TV1_OFF_MIM = nm(tech.rule("Mim_c")) + nm(tech.rule("Mn_b"))
PAD = max(TM1_MIN, TV2 + 2 * TV2_IN_TM1)       # least TopMetal1 around a plate: TopVia2's landing
HOP = max(TM2_MIN, TV2 + 2 * TV2_IN_TM2)       # TopMetal2 width
BUS = PAD                                      # TopMetal1 bus width
TIE = TV1_OFF_MIM + TV1 + TV1_IN_TM1           # the outer dummy columns' TopMetal1 past their MIM edge

# common_top: Metal5 islands, Via4 and Metal4
M5_SPACE, M5_SPACE_WIDE, M5_WIDE = nm(tech.rule("Mn_e")), nm(tech.rule("Mn_f")), nm(tech.rule("Mn_f_w"))
M5_AROUND = nm(tech.rule("Mim_c"))
V4, V4_SPACE, V4_END = nm(tech.rule("Vn_a")), nm(tech.rule("Vn_b")), nm(tech.rule("Vn_c1"))
# Via4 off the MIM by MIM.c + M5.b: the kit's Magic rules keep Via4 0.81 um from a MIM (MIM.i).
V4_OFF_MIM = nm(tech.rule("Mim_c")) + nm(tech.rule("Mn_b"))
STRIP = V4_OFF_MIM + V4 + V4_END               # an island's Metal5 right of its MIM edge
FEED = V4 + 2 * V4_END                         # Metal4 feed width, as the strips
EXIT = 2000                                    # Metal4 feed past the dummy plane, the group's pin


def snap_up(value):
    step = round(tech.GRID * 1000)
    return int(math.ceil(value / step)) * step


def column_order(groups, rows, cols):
    """The active columns from the left, each a group index: whole columns per group, the order
    mirror-symmetric about the centre, the groups interleaved along each half. Checks the groups."""
    for key, value, least in (("rows", rows, 1), ("cols", cols, 1)):
        if not isinstance(value, int) or isinstance(value, bool) or value < least:
            raise ParameterError(f"{key} = {value!r}: a whole number, {least} or more")
    if not isinstance(groups, (list, tuple)) or not groups:
        raise ParameterError(f"groups = {groups!r}: at least one group (name, units)")
    names = []
    for g in groups:
        if not isinstance(g, (list, tuple)) or len(g) != 2:
            raise ParameterError(f"group {g!r}: a (name, units) pair")
        name, units = g
        if not isinstance(name, str) or not name or any(ch.isspace() for ch in name):
            raise ParameterError(f"group {g!r}: a net name without spaces")
        if name.upper() == BOT:
            raise ParameterError(f"group {name!r}: {BOT} is the bottom plate's port")
        if name in names:
            raise ParameterError(f"group {name!r}: named twice")
        if not isinstance(units, int) or isinstance(units, bool) or units < 1:
            raise ParameterError(f"group {name!r}: units = {units!r}, a whole number, 1 or more")
        names.append(name)
    counts = [g[1] for g in groups]
    if sum(counts) != rows * cols:
        raise ParameterError(f"groups: {sum(counts)} units do not fill the {rows} x {cols} = {rows * cols} active units")
    for name, units in groups:
        if units % rows:
            raise ParameterError(f"group {name!r}: {units} units are no whole number of columns of {rows} rows")
    ncols = [units // rows for _, units in groups]
    odd = [k for k, n in enumerate(ncols) if n % 2]
    if len(odd) > 1:
        raise ParameterError(f"groups {', '.join(names[k] for k in odd)}: an odd number of columns each; "
                             "only one group may take the centre column, so no mirror-symmetric order exists")
    half, pairs = cols // 2, [n // 2 for n in ncols]
    order, given = [], [0] * len(groups)
    for k in range(half):  # from the outer edge inwards, each slot to the group furthest behind its share
        g = max((g for g in range(len(groups)) if given[g] < pairs[g]),
                key=lambda g: (pairs[g] * (k + 1) / half - given[g], -g))
        given[g] += 1
        order.append(g)
    return order + odd + order[::-1]


def placement(groups, rows, cols, dummy_ring=1, separate=True):
    """The physical columns from the left: a group index, or None for a dummy column (the ring's
    `dummy_ring` columns at both sides, and, with two or more groups and `separate`, one between two
    neighbouring columns of the same group)."""
    if not isinstance(dummy_ring, int) or isinstance(dummy_ring, bool) or dummy_ring < 1:
        raise ParameterError(f"dummy_ring = {dummy_ring!r}: a whole number of dummy units, 1 or more")
    order = column_order(groups, rows, cols)
    inner = []
    for g in order:
        if separate and len(groups) > 1 and inner and inner[-1] == g:
            inner.append(None)
        inner.append(g)
    return [None] * dummy_ring + inner + [None] * dummy_ring


def check_common_top(common_top, groups):
    if common_top is None:
        return
    if not isinstance(common_top, str) or not common_top or any(ch.isspace() for ch in common_top):
        raise ParameterError(f"common_top = {common_top!r}: a net name without spaces")
    if len(groups) > 2:
        raise ParameterError(f"common_top = {common_top!r}: one or two groups, one feed beside each dummy row "
                             f"(given {len(groups)})")
    taken = [BOT] + [g[0].upper() for g in groups]
    if common_top.upper() in taken:
        raise ParameterError(f"common_top = {common_top!r}: already the name of a group or of {BOT}")


def caparray(layout, name, groups, unit_w, unit_l, rows, cols, dummy_ring=1, separate=True, common_top=None):
    """Draw the array as a new top cell `name`; returns the cell. unit_w, unit_l: one unit's MIM in um
    (x and y), at least MIM.a a side and MIM.f in area, on the 5 nm grid. Ports: each group's name (its
    top plates) and BOT (every bottom plate). separate=False leaves out the dummy columns between
    neighbouring columns of one group (measured on cap_2x8: the ratio then carries +0.97 % from the
    outer columns' wiring capacitance to the ring, against +0.01 % with them).
    common_top: a port name for every active top plate; each group's port is then its bottom plates
    and BOT holds the dummies alone."""
    columns = placement(groups, rows, cols, dummy_ring, separate)
    check_common_top(common_top, groups)
    for key, value in (("unit_w", unit_w), ("unit_l", unit_l)):
        check_length(key, value, UNIT_MIN, tech.GRID)
    if unit_w * unit_l < AREA_MIN - 1e-9 or unit_w * unit_l > AREA_MAX + 1e-9:
        raise ParameterError(f"unit_w x unit_l = {unit_w * unit_l:.4f} um^2: the kit's MIM area is "
                             f"{AREA_MIN} to {AREA_MAX} um^2 a device (MIM.f, MIM.g)")
    names = [g[0] for g in groups]

    unit = devices.mim(layout, unit_w, unit_l).cell
    w, l = nm(unit_w), nm(unit_l)
    plate = unit.bbox_per_layer(layout.layer(*tech.layer("TopMetal1")))
    if plate.empty():
        raise RuntimeError(f"the PCell cmim drew no top plate for {unit_w} x {unit_l} um")
    # TopMetal1 around one plate: the plate, grown to PAD about the unit's centre where it is smaller
    step = round(tech.GRID * 1000)
    mx, my = (w - PAD) // 2 // step * step, (l - PAD) // 2 // step * step   # on the grid, within 5 nm of centred
    pad = plate + db.Box(mx, my, mx + PAD, my + PAD)
    # pitches: MIM.b, TM1.b between pads, MIM.e from a pad to the next MIM, TM2.b between hops (x)
    px = snap_up(max(w + MIM_SPACE, pad.width() + TM1_SPACE, w - pad.left + MIM_TO_TM1,
                     pad.right + MIM_TO_TM1, HOP + TM2_SPACE))
    py = snap_up(max(l + MIM_SPACE, pad.height() + TM1_SPACE, l - pad.bottom + MIM_TO_TM1,
                     pad.top + MIM_TO_TM1))
    if common_top is not None:
        # islands and plane a Metal5 space apart; the wide-metal space where any band reaches M5.f's width
        base_x, base_y = px, py
        for gap in (M5_SPACE, M5_SPACE_WIDE):
            px = snap_up(max(base_x, w + M5_AROUND + STRIP + gap))
            py = snap_up(max(base_y, l + 2 * M5_AROUND + gap))
            bands = (TIE + (dummy_ring - 1) * px + w + STRIP, 2 * px - w - STRIP - M5_AROUND - 2 * gap,
                     (dummy_ring - 1) * px + w + M5_AROUND + TIE, dummy_ring * py - gap)
            if max(bands) < M5_WIDE:
                break
        m5_gap = gap

    top = layout.create_cell(name)
    ring = dummy_ring
    nx, ny = len(columns), rows + 2 * ring
    active_rows = range(ring, ring + rows)
    for i in range(nx):
        for j in range(ny):
            top.insert(db.CellInstArray(unit.cell_index(), db.Trans(i * px, j * py)))

    def pad_at(i, j):
        return pad.moved(i * px, j * py)

    # TopMetal1: active column strips, dummy column strips (full height), dummy row strips (full width)
    for i, g in enumerate(columns):
        j0, j1 = (ring, ring + rows - 1) if g is not None else (0, ny - 1)
        box = pad_at(i, j0) + pad_at(i, j1)
        route.rect(top, "TopMetal1", box.left, box.bottom, box.right, box.top)
    for j in list(range(ring)) + list(range(ring + rows, ny)):
        box = pad_at(0, j) + pad_at(nx - 1, j)
        route.rect(top, "TopMetal1", box.left, box.bottom, box.right, box.top)
    # the outer dummy columns' ties: TopMetal1 past the MIM edge, TopVia1 onto the plane
    y0, y1 = pad_at(0, 0).bottom, pad_at(0, ny - 1).top
    ties = []
    for edge, side in ((0, -1), ((nx - 1) * px + w, 1)):
        out = edge + side * TIE
        tie = db.Box(min(edge, out), y0, max(edge, out), y1)
        inner_edge = pad_at(0, 0).right if side < 0 else pad_at(nx - 1, 0).left
        route.rect(top, "TopMetal1", min(out, inner_edge), y0, max(out, inner_edge), y1)
        lo, hi = (out, edge - TV1_OFF_MIM + TV1_IN_TM1) if side < 0 else (edge + TV1_OFF_MIM - TV1_IN_TM1, out)
        route.cut_array(top, "TopVia1", db.Box(lo, y0, hi, y1), TV1, TV1_SPACE, TV1_IN_TM1)
        ties.append(tie)

    # buses: TopMetal1 bars outside the dummy rows, each across all the active columns
    half = w // 2 // step * step
    centres = [i * px + half for i, g in enumerate(columns) if g is not None]
    x_lo, x_hi = min(centres) - HOP // 2, max(centres) + HOP - HOP // 2
    ring_top = pad_at(0, ny - 1).top
    ring_bottom = pad_at(0, 0).bottom
    first_up = max(ring_top + TM1_SPACE, (ny - 1) * py + l + MIM_TO_TM1)
    first_down = min(ring_bottom - TM1_SPACE, -MIM_TO_TM1)
    buses = {}
    if common_top is not None:
        buses[common_top] = db.Box(x_lo, first_up, x_hi, first_up + BUS)
        route.rect(top, "TopMetal1", x_lo, first_up, x_hi, first_up + BUS)
        route.pin(top, "TopMetal1", common_top, buses[common_top])
    for k, gname in enumerate(names if common_top is None else []):
        level = k // 2
        if k % 2 == 0:
            b0 = first_up + level * (BUS + TM1_SPACE)
            buses[gname] = db.Box(x_lo, b0, x_hi, b0 + BUS)
        else:
            b1 = first_down - level * (BUS + TM1_SPACE)
            buses[gname] = db.Box(x_lo, b1 - BUS, x_hi, b1)
        b = buses[gname]
        route.rect(top, "TopMetal1", b.left, b.bottom, b.right, b.top)
        route.pin(top, "TopMetal1", gname, b)

    # hops: TopMetal2 from each active column's end unit over the ring to its bus, TopVia2 at both ends
    def vias2(box):
        route.cut_array(top, "TopVia2", box, TV2, TV2_SPACE, TV2_IN_TM1)

    for i, g in enumerate(columns):
        if g is None:
            continue
        bus = buses[names[g] if common_top is None else common_top]
        cx = i * px + half
        up = g % 2 == 0 or common_top is not None
        end = pad_at(i, ring + rows - 1) if up else pad_at(i, ring)
        hop = db.Box(cx - HOP // 2, end.bottom if up else bus.bottom, cx + HOP - HOP // 2, bus.top if up else end.top)
        route.rect(top, "TopMetal2", hop.left, hop.bottom, hop.right, hop.top)
        vias2(db.Box(hop.left, end.bottom, hop.right, end.top) & end)
        vias2(db.Box(hop.left, bus.bottom, hop.right, bus.top))

    if common_top is not None:
        bottoms(top, columns, names, px, py, w, l, ring, rows, m5_gap, ties)
        left = ties[0]
        route.pin(top, "TopMetal1", BOT, db.Box(left.left, left.bottom, left.right, left.top))
        return top

    # Metal5: one plane under all of it
    plane = db.Box(-nm(tech.rule("Mim_c")), -nm(tech.rule("Mim_c")),
                   (nx - 1) * px + w + nm(tech.rule("Mim_c")), (ny - 1) * py + l + nm(tech.rule("Mim_c")))
    for box in ties + list(buses.values()):
        plane += box
    route.rect(top, "Metal5", plane.left, plane.bottom, plane.right, plane.top)
    left = ties[0]
    route.pin(top, "TopMetal1", BOT, db.Box(left.left, left.bottom, left.right, left.top))
    return top


def bottoms(top, columns, names, px, py, w, l, ring, rows, gap, ties):
    """common_top: each active column's Metal5 island, Via4 and Metal4 strip, the groups' feeds and
    pins, and the dummies' plane."""
    nx, ny = len(columns), rows + 2 * ring
    island_lo, island_hi = ring * py - M5_AROUND, (ring + rows - 1) * py + l + M5_AROUND
    plane = db.Region(db.Box(-TIE, -M5_AROUND, (nx - 1) * px + w + TIE, (ny - 1) * py + l + M5_AROUND))
    for box in ties:
        plane.insert(box)
    plane.merge()
    # Each feed runs in the dummy row's Metal5 margin, off its MIMs: Magic takes no shield from the Metal5
    # under a MIM, and a feed under the top row's MIMs gave its group 0.08 fF more to the hops (+0.03 %).
    feed_y = {0: (ring + rows) * py - M5_AROUND // 2, 1: (ring - 1) * py + l + M5_AROUND // 2}
    strips = {}
    for i, g in enumerate(columns):
        if g is None:
            continue
        island = db.Box(i * px - M5_AROUND, island_lo, i * px + w + STRIP, island_hi)
        route.rect(top, "Metal5", island.left, island.bottom, island.right, island.top)
        plane -= db.Region(island.enlarged(gap, gap))

        # Via4 column in the island's strip, on a Metal4 strip reaching the group's feed
        x0 = i * px + w + V4_OFF_MIM
        route.cut_array(top, "Via4", db.Box(x0 - V4_END, island.bottom, x0 + V4 + V4_END, island.top), V4, V4_SPACE, V4_END)
        side = 0 if g == 0 else 1
        y = feed_y[side]
        lo, hi = (island.bottom, y + FEED // 2) if side == 0 else (y - FEED // 2, island.top)
        route.rect(top, "Metal4", x0 - V4_END, lo, x0 + V4 + V4_END, hi)
        strips.setdefault(g, []).append(x0 + V4 + V4_END)

    for poly in plane.each():
        top.shapes(top.layout().layer(*tech.layer("Metal5"))).insert(poly)

    # feeds: Metal4 from the group's last strip out past the plane's left edge, the pin at the end
    left = -TIE - EXIT
    for g, name in enumerate(names):
        y = feed_y[0 if g == 0 else 1]
        route.rect(top, "Metal4", left, y - FEED // 2, max(strips[g]), y + FEED // 2)
        route.pin(top, "Metal4", name, db.Box(left, y - FEED // 2, -TIE, y + FEED // 2))
