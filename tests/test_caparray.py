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
