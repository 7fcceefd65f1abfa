"""kulref.caparray: bad parameters give a clear error; every group's centroid is the array centre; the
drawn cells carry their ports."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kulref import caparray, tech
from kulref.devices import ParameterError

ROOT = Path(__file__).resolve().parents[1]
TWO = [("A", 8), ("B", 8)]


@pytest.fixture(scope="module")
def layout():
    return tech.new_layout()


def boxes(cell, name):
    return [it.shape().box.transformed(it.trans()) for it in cell.begin_shapes_rec(cell.layout().layer(*tech.layer(name)))
            if it.shape().is_box()]


# ---- bad parameters: each bound just past ----

@pytest.mark.parametrize("groups, rows, cols", [
    ([("A", 8), ("B", 7)], 4, 4),          # 15 units for 16 places
    ([("A", 8), ("B", 9)], 4, 4),          # 17 units for 16 places
    ([("A", 6), ("B", 10)], 4, 4),         # 6 units are no whole columns of 4 rows
    ([("B", 10), ("A", 6)], 4, 4),         # the same, the other order
    ([("A", 4), ("B", 12)], 4, 4),         # one column and three: two odd column counts
    ([("B", 12), ("A", 4)], 4, 4),         # the same, the other order
    ([("A", 4), ("B", 4), ("C", 4)], 4, 3),  # three groups of one column each
    ([], 4, 4),                            # no group
    ([("BOT", 8), ("B", 8)], 4, 4),        # a group named as the bottom plate's port
    ([("A", 8), ("bot", 8)], 4, 4),        # the same in lower case (SPICE names ignore case)
    ([("A", 8), ("A", 8)], 4, 4),          # one name twice
    ([("A B", 8), ("C", 8)], 4, 4),        # a name with a space
    ([("A", 16), ("B", 0)], 4, 4),         # an empty group
    ([("A", 8.0), ("B", 8)], 4, 4),        # a count that is no whole number
    ([("A", 8, 1), ("B", 8)], 4, 4),       # not a (name, units) pair
    (TWO, 0, 4),                           # no row
    (TWO, 4, 0),                           # no column
    (TWO, 4.0, 4),                         # rows not a whole number
])
def test_bad_groups(layout, groups, rows, cols):
    with pytest.raises(ParameterError):
        caparray.caparray(layout, "bad", groups, 7.0, 7.0, rows, cols)


@pytest.mark.parametrize("ring", [0, -1, 1.5, True])
def test_bad_dummy_ring(layout, ring):
    with pytest.raises(ParameterError):
        caparray.caparray(layout, "bad", TWO, 7.0, 7.0, 4, 4, dummy_ring=ring)


@pytest.mark.parametrize("w, l", [
    (1.135, 7.0),      # width one grid step under MIM.a (1.14 um)
    (7.0, 1.135),      # length one grid step under MIM.a
    (1.14, 1.14),      # both at MIM.a, but 1.2996 um^2 is under MIM.f (1.3 um^2)
    (7.002, 7.0),      # width off the 5 nm grid
    (7.0, 7.002),      # length off the 5 nm grid
    (75.0, 75.005),    # 5625.375 um^2, over MIM.g (5625 um^2)
    (75.005, 75.0),    # the same, the other order
    ("7u", 7.0),       # a string, not a number
    (-7.0, 7.0),       # negative
])
def test_bad_unit(layout, w, l):
    with pytest.raises(ParameterError):
        caparray.caparray(layout, "bad", TWO, w, l, 4, 4)


@pytest.mark.parametrize("w, l", [(1.14, 1.145), (1.145, 1.14), (75.0, 75.0)])
def test_unit_bounds_just_inside_draw(layout, w, l):
    cell = caparray.caparray(layout, "edge", [("A", 2), ("B", 2)], w, l, 1, 4)
    mims = boxes(cell, "MIM")
    assert len(mims) == 7 * 3                       # 4 active + 1 separating + 2 ring columns, 3 rows
    assert {(b.width(), b.height()) for b in mims} == {(round(w * 1000), round(l * 1000))}


# ---- placement: every group's centroid at the array centre ----

SHAPES = [
    (TWO, 4, 4),
    ([("A", 16), ("B", 16)], 4, 8),
    ([("A", 6), ("B", 9)], 3, 5),                   # B takes the centre column
    ([("A", 4), ("B", 8), ("C", 4)], 2, 8),
    ([("C", 4)], 2, 2),
    ([("C", 3)], 1, 3),
]


@pytest.mark.parametrize("groups, rows, cols", SHAPES)
@pytest.mark.parametrize("separate", [True, False])
def test_placement_is_common_centroid(groups, rows, cols, separate):
    columns = caparray.placement(groups, rows, cols, dummy_ring=1, separate=separate)
    assert columns[0] is None and columns[-1] is None
    centre = (len(columns) - 1) / 2
    for g, (_, units) in enumerate(groups):
        xs = [i for i, c in enumerate(columns) if c == g]
        assert len(xs) * rows == units
        assert sum(xs) / len(xs) == pytest.approx(centre)
    if separate and len(groups) > 1:   # no two neighbouring columns of one group
        assert all(a is None or a != b for a, b in zip(columns, columns[1:]))


def test_two_groups_of_two_columns_abba():
    assert caparray.placement(TWO, 4, 4) == [None, 0, 1, None, 1, 0, None]
    assert caparray.placement(TWO, 4, 4, separate=False) == [None, 0, 1, 1, 0, None]
    assert caparray.placement([("C", 4)], 2, 2) == [None, 0, 0, None]


@pytest.mark.parametrize("groups, rows, cols", SHAPES[:4])
def test_drawn_centroid(layout, groups, rows, cols):
    # From the drawing: each group's TopMetal2 hops (one per column) land on its bus, whose pin label
    # names it; their mean x is the MIM array's centre, and there are units / rows of them.
    cell = caparray.caparray(layout, "centroid", groups, 5.0, 5.0, rows, cols)
    mims = boxes(cell, "MIM")
    array = mims[0]
    for b in mims:
        array += b
    pins = {s.text_string: s.text_pos for s in cell.shapes(layout.layer(*tech.layer("TopMetal1.text"))).each()}
    buses = boxes(cell, "TopMetal1.pin")
    hops = boxes(cell, "TopMetal2")
    for name, units in groups:
        bus = next(b for b in buses if b.contains(pins[name]))
        mine = [h for h in hops if h.overlaps(bus) and (h.top == bus.top or h.bottom == bus.bottom)]
        assert len(mine) * rows == units
        assert sum(h.center().x for h in mine) / len(mine) == pytest.approx(array.center().x, abs=5)
    # the active rows sit between equal numbers of dummy rows
    ys = sorted({b.bottom for b in mims})
    assert len(ys) == rows + 2


# ---- the drawn cells: every port a labelled pin on TopMetal1 in the top cell ----

@pytest.mark.parametrize("cell_name, ports, units", [("cap_2x8", {"A", "B", "BOT"}, 7 * 6),
                                                    ("cap_300f", {"C", "BOT"}, 4 * 4)])
def test_cells_have_their_ports(tmp_path, cell_name, ports, units):
    gds = tmp_path / f"{cell_name}.gds"
    subprocess.run([sys.executable, str(ROOT / "cells" / cell_name / "layout.py"), str(gds)], cwd=ROOT,
                   env={**os.environ, "PYTHONPATH": str(ROOT)}, check=True,
                   capture_output=True)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell_name)
    assert top is not None and layout.top_cells() == [top]
    pin_layer = layout.layer(*tech.layer("TopMetal1.pin"))
    pins = [s.box for s in top.shapes(pin_layer).each()]
    labels = {s.text_string: s.text_pos for s in top.shapes(layout.layer(*tech.layer("TopMetal1.text"))).each()}
    assert set(labels) == ports
    for name, pos in labels.items():
        assert any(p.contains(pos) for p in pins), f"{name}: label on no pin shape"
    assert len(boxes(top, "MIM")) == units


# ---- common_top: one top-plate port, a bottom-plate port per group ----

@pytest.mark.parametrize("groups, common_top", [
    (TWO, "A"),                            # a group's name
    (TWO, "b"),                            # the same in lower case
    (TWO, "BOT"),                          # the dummies' port
    (TWO, "bot"),
    (TWO, "B O"),                          # a space
    (TWO, ""),                             # empty
    (TWO, 5),                              # not a string
    (TWO, ("BO",)),
    ([("A", 4), ("B", 8), ("C", 4)], "BO"),  # three groups: one feed beside each dummy row
])
def test_bad_common_top(layout, groups, common_top):
    rows, cols = (4, 4) if len(groups) == 2 else (2, 8)
    with pytest.raises(ParameterError, match="common_top"):
        caparray.caparray(layout, "bad", groups, 7.0, 7.0, rows, cols, common_top=common_top)


def test_common_top_keeps_the_placement(layout):
    plain = caparray.caparray(layout, "plain", TWO, 7.0, 7.0, 4, 4)
    common = caparray.caparray(layout, "common", TWO, 7.0, 7.0, 4, 4, common_top="BO")
    for cell in (plain, common):
        xs = sorted({b.left for b in boxes(cell, "MIM")})
        assert len(xs) == len(caparray.placement(TWO, 4, 4)) and len(boxes(cell, "MIM")) == 7 * 6


CONNECTED = ["Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]


def traced(layout, cell):
    """KLayout's netlist extraction of the cell: (probe(layer, point) -> net id, {label: net id})."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    lay = {name: l2n.make_layer(layout.layer(*tech.layer(name)), name) for name in CONNECTED + ["MIM", "Vmim"]}
    for name in lay:
        l2n.connect(lay[name])
    for a, b in zip(CONNECTED, CONNECTED[1:]):
        l2n.connect(lay[a], lay[b])
    l2n.connect(lay["MIM"], lay["Vmim"])
    l2n.connect(lay["Vmim"], lay["TopMetal1"])
    l2n.extract_netlist()

    def probe(name, point):
        net = l2n.probe_net(lay[name], point)
        assert net is not None, f"nothing on {name} at {point}"
        return net.cluster_id

    ports = {}
    for metal in ("TopMetal1", "Metal4"):
        for s in cell.shapes(layout.layer(*tech.layer(f"{metal}.text"))).each():
            ports[s.text_string] = probe(metal, s.text_pos)
    return probe, ports


def plates(layout, cell, groups, rows, cols, dummy_ring=1, separate=True):
    """[(group index, or None for a dummy, top plate net, bottom plate net)] of every unit, by its place."""
    probe, ports = traced(layout, cell)
    columns = caparray.placement(groups, rows, cols, dummy_ring, separate)
    mims = boxes(cell, "MIM")
    xs, ys = sorted({b.left for b in mims}), sorted({b.bottom for b in mims})
    assert len(xs) == len(columns) and len(ys) == rows + 2 * dummy_ring

    def group(b):
        active_row = dummy_ring <= ys.index(b.bottom) < dummy_ring + rows
        return columns[xs.index(b.left)] if active_row else None

    units = [(group(b), probe("MIM", b.center()), probe("Metal5", b.center())) for b in mims]
    return units, ports


@pytest.mark.parametrize("groups, unit, rows, cols, ring, separate", [
    (TWO, 7.0, 4, 4, 1, True),
    ([("T", 4), ("B", 4)], 7.0, 2, 4, 1, True),
    ([("A", 2), ("B", 2)], 2.0, 1, 4, 2, True),     # one row, two dummy rings (the wide Metal5 space)
    ([("A", 4), ("B", 4)], 3.0, 2, 4, 1, False),    # no separating column
    ([("C", 4)], 5.0, 2, 2, 1, True),               # one group
])
def test_common_top_nets(layout, groups, unit, rows, cols, ring, separate):
    cell = caparray.caparray(layout, "nets", groups, unit, unit, rows, cols, dummy_ring=ring, separate=separate,
                             common_top="BO")
    units, ports = plates(layout, cell, groups, rows, cols, ring, separate)
    names = [g[0] for g in groups]
    assert set(ports) == set(names) | {"BO", "BOT"}
    assert len(set(ports.values())) == len(ports)             # every port a net of its own
    active = [u for u in units if u[0] is not None]
    assert len(active) == sum(g[1] for g in groups)
    assert {top for _, top, _ in active} == {ports["BO"]}
    for g, name in enumerate(names):
        assert {bottom for k, _, bottom in active if k == g} == {ports[name]}
    dummies = [u for u in units if u[0] is None]
    assert dummies and all(top == bottom == ports["BOT"] for _, top, bottom in dummies)


def test_without_common_top_the_groups_are_top_plates(layout):
    # the reverse, today's cells: each group's top plates on its port, every bottom plate on BOT
    units, ports = plates(layout, caparray.caparray(layout, "old", TWO, 7.0, 7.0, 4, 4), TWO, 4, 4)
    for g, name in enumerate(["A", "B"]):
        assert {(top, bottom) for k, top, bottom in units if k == g} == {(ports[name], ports["BOT"])}


def metal5_spaces(cell):
    m5 = db.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.layer("Metal5")))).merged()
    return m5, m5.sized(-caparray.M5_WIDE // 2).sized(caparray.M5_WIDE // 2)


@pytest.mark.parametrize("unit, wide", [(7.295, False), (7.3, True)])
def test_metal5_space_at_the_wide_width(layout, unit, wide):
    # the outer dummy band is TIE + unit + STRIP wide: 9.995 um, then 10.0 um, M5.f's width (the kit's
    # deck finds 10.2 um with the narrow space and passes 10.0 um: we take the width itself as wide)
    cell = caparray.caparray(layout, "wide", TWO, unit, 7.0, 4, 4, common_top="BO")
    m5, _ = metal5_spaces(cell)
    gap = caparray.M5_SPACE_WIDE if wide else caparray.M5_SPACE
    assert m5.space_check(gap).is_empty()
    assert m5.space_check(gap + 5).is_empty() is False    # the gap is exactly that space


@pytest.mark.parametrize("groups, unit, rows, cols, ring", [(TWO, 7.0, 4, 4, 1), (TWO, 7.0, 4, 4, 2),
                                                            ([("A", 2), ("B", 2)], 12.0, 1, 4, 1)])
def test_metal5_spaces_hold_the_kit_rules(layout, groups, unit, rows, cols, ring):
    # M5.e everywhere; M5.f (0.6 um) from any part wider than 10 um, as the kit's deck finds it
    cell = caparray.caparray(layout, "spaces", groups, unit, unit, rows, cols, dummy_ring=ring, common_top="BO")
    m5, wide = metal5_spaces(cell)
    assert m5.space_check(caparray.M5_SPACE).is_empty()
    if not wide.is_empty():
        assert m5.space_check(caparray.M5_SPACE_WIDE).is_empty()


def test_via4_off_every_mim(layout):
    cell = caparray.caparray(layout, "v4", TWO, 7.0, 7.0, 4, 4, common_top="BO")
    vias = db.Region(boxes(cell, "Via4"))
    mims = db.Region(boxes(cell, "MIM"))
    assert vias.count() > 0
    assert vias.separation_check(mims, caparray.V4_OFF_MIM).is_empty()
    assert vias.separation_check(mims, caparray.V4_OFF_MIM + 5).is_empty() is False


def test_capdiv_has_its_ports(tmp_path):
    gds = tmp_path / "capdiv_4x4.gds"
    subprocess.run([sys.executable, str(ROOT / "cells" / "capdiv_4x4" / "layout.py"), str(gds)], cwd=ROOT,
                   env={**os.environ, "PYTHONPATH": str(ROOT)}, check=True, capture_output=True)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("capdiv_4x4")
    assert top is not None and layout.top_cells() == [top]
    found = {}
    for metal in ("TopMetal1", "Metal4"):
        pins = [s.box for s in top.shapes(layout.layer(*tech.layer(f"{metal}.pin"))).each()]
        for s in top.shapes(layout.layer(*tech.layer(f"{metal}.text"))).each():
            assert any(p.contains(s.text_pos) for p in pins), f"{s.text_string}: label on no {metal} pin"
            found[s.text_string] = metal
    assert found == {"BO": "TopMetal1", "BOT": "TopMetal1", "T": "Metal4", "B": "Metal4"}
    assert len(boxes(top, "MIM")) == 7 * 4
    units, ports = plates(layout, top, [("T", 4), ("B", 4)], 2, 4)
    assert sum(1 for u in units if u[0] is None) == 20
