"""kulref.block: two primitives joined across a channel come out as one flat cell with only its ports
labelled, joined as asked and clean in the rule check; each limit just past fails, and so does a
garbled or missing input."""

import klayout.db as db
import pytest

from kulref import array, block, caparray, logic, resstring, route, rules, tech
from kulref.devices import ParameterError



def assert_rule_clean(layout, top, folder):
    """Write `top` and hold kulref's rule check to no finding and no error on it."""
    route.write(layout, top, folder / "top.gds")
    found, errors = rules.check_file(folder / "top.gds")
    assert found == [] and errors == []

def two_blocks(layout, top, upper_x=0):
    """An nmos pair below (nets GA DA GB DB S, ring VSS), a rppd string of 2 above (TOP = DA, BOT = DB)."""
    pair = array.array(layout, "lo", "nmosHV", [[("GA", "DA", "S"), ("GB", "DB", "S")]], 1.0, 0.5, ring_net="VSS")
    string = resstring.resstring(layout, "hi", "rppd", 2, 1.0, 2.0)
    lower = [block.place(top, pair, 0, -pair.bbox().height())]
    upper = [block.place(top, string, upper_x, 0, {"TOP": "DA", "BOT": "DB"})]
    return lower, upper


def nets_of(layout, top):
    """A probe: the net of a point on a metal, by KLayout's extraction through Metal1..Metal5 and vias."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    chain = [l2n.make_layer(layout.layer(*tech.layer(n)), n) for n in
             ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")]
    for a, b in zip(chain, chain[1:]):
        l2n.connect(a)
        l2n.connect(a, b)
    l2n.connect(chain[-1])
    l2n.extract_netlist()

    def net(level, point):
        n = l2n.probe_net(chain[2 * (level - 1)], point)
        return None if n is None else n.cluster_id
    return net


def test_two_blocks_join_flat_and_clean(tmp_path):
    layout = tech.new_layout()
    top = layout.create_cell("top")
    lower, upper = two_blocks(layout, top)
    box = block.channel(top, lower, upper, ports=["GA", "GB", "S", "VSS"])
    block.flatten(top)
    assert [c.name for c in layout.top_cells()] == ["top"]
    labels = sorted(s.text.string for li in layout.layer_indexes() for s in top.shapes(li).each() if s.is_text())
    assert labels == ["GA", "GB", "S", "VSS"]
    assert all(not layout.cell(i).name in ("lo", "hi") for i in top.each_child_cell())
    net = nets_of(layout, top)
    lo, hi = lower[0].pins, upper[0].pins
    for name in ("DA", "DB"):
        assert net(3, lo[name][0][1].center()) == net(2, hi[name][0][1].center()) is not None, name
    assert net(3, lo["DA"][0][1].center()) != net(3, lo["DB"][0][1].center())
    assert net(1, lo["VSS"][0][1].center()) == net(1, hi["VSS"][0][1].center())
    assert box.bottom > lower[0].box.top and box.top < upper[0].box.bottom
    assert_rule_clean(layout, top, tmp_path)


def test_risers_at_the_pitch_pass_and_just_closer_fail():
    below = [("A", 3, 0, -5000), ("B", 3, block.RISER_PITCH, -5000)]
    above = [("A", 3, 0, 5000), ("B", 3, block.RISER_PITCH, 5000)]
    rows, n, _ = block.plan({"below": below, "above": above})
    assert n == 2 and rows["A"] != rows["B"]
    for side in ("below", "above"):
        close = {"below": below, "above": above}
        close[side] = [close[side][0], ("B", 3, block.RISER_PITCH - 10, close[side][1][3])]
        with pytest.raises(ParameterError, match="apart"):
            block.plan(close)


def test_one_net_at_one_x_passes_and_near_it_fails():
    block.plan({"below": [("A", 3, 0, -5000), ("A", 3, 0, -9000)], "above": [("A", 3, 0, 5000)]})
    with pytest.raises(ParameterError, match="apart"):
        block.plan({"below": [("A", 3, 0, -5000), ("A", 3, 500, -9000)], "above": [("A", 3, 0, 5000)]})


def test_tracks_share_a_row_only_a_gap_apart():
    gap = block.RISER_W + block.TRACK_END_GAP     # from one net's last riser to the next net's first
    def rows(dx):
        below = [("A", 3, 0, -5000), ("A", 3, 2000, -5000), ("B", 3, 2000 + dx, -5000), ("B", 3, 4000 + dx, -5000)]
        return block.plan({"below": below, "above": []})[1]
    assert rows(gap) == 1
    assert rows(gap - 10) == 2


def test_ports_left_end_limit():
    ts = {"below": [("P", 3, 10000, -5000)], "above": [("P", 3, 12000, 5000)]}
    least = block.RISER_W // 2 + block.TRACK_END_GAP + block.PORT_PIN
    block.plan(ts, ports=["P"], left=10000 - least)
    with pytest.raises(ParameterError, match="left"):
        block.plan(ts, ports=["P"], left=10000 - least + 10)


@pytest.mark.parametrize("side_taps, ports", [
    ({"below": [("A", 3, 0, -5000)], "above": []}, ()),                 # one tap, not a port
    ({"below": [("A", 3, 0, -5000), ("A", 3, 900, -5000)], "above": []}, ["Q"]),   # a port with no tap
    ({"below": [], "above": []}, ()),                                     # nothing to route
    ({"below": [("A", 4, 0, -5000), ("A", 3, 900, -5000)], "above": []}, ()),      # a tap on Metal4
    ({"below": [("A", 3, 0.5, -5000), ("A", 3, 900, -5000)], "above": []}, ()),    # off the nm grid
    ({"below": [("A", 3, 0), ("A", 3, 900, -5000)], "above": []}, ()),             # garbled tuple
    ({"below": [("", 3, 0, -5000), ("", 3, 900, -5000)], "above": []}, ()),       # no net name
])
def test_bad_taps(side_taps, ports):
    with pytest.raises(ParameterError):
        block.plan(side_taps, ports=ports)


def test_bad_blocks():
    layout = tech.new_layout()
    top = layout.create_cell("top")
    lower, upper = two_blocks(layout, top)
    with pytest.raises(ParameterError, match="internal"):
        block.channel(top, lower, upper, ports=["GA", "GB", "S", "VSS"], internal=["DA"])   # in both blocks
    with pytest.raises(ParameterError, match="internal"):
        block.channel(top, lower, upper, ports=["GA", "GB", "S", "VSS"], internal=["NONE"])  # in none
    with pytest.raises(ParameterError, match="a row"):
        block.channel(top, lower, [], ports=["GA"])
    with pytest.raises(ParameterError, match="side"):
        block.taps(lower[0], "left")
    with pytest.raises(ParameterError, match="no pin"):
        block.place(top, layout.cell("hi"), 0, 0, {"MID": "X"})
    with pytest.raises(ParameterError, match="nothing drawn"):
        block.place(top, layout.create_cell("empty"), 0, 0)
    with pytest.raises(ParameterError, match="itself"):
        block.place(top, top, 0, 0)


def test_upper_row_over_the_lower_risers_keeps_nets_apart():
    """Risers of the two sides at one x do not meet: Metal3 below, Metal5 above."""
    layout = tech.new_layout()
    top = layout.create_cell("top")
    lower, upper = two_blocks(layout, top, upper_x=5680)   # the string's TOP over a trunk
    below = {t[2] for t in block.taps(lower[0], "below")}
    assert below & {t[2] for t in block.taps(upper[0], "above")}, "no riser above meets one below in x"
    block.channel(top, lower, upper, ports=["GA", "GB", "S", "VSS"])
    block.flatten(top)
    net = nets_of(layout, top)
    lo, hi = lower[0].pins, upper[0].pins
    found = [net(3, lo[n][0][1].center()) for n in ("GA", "DA", "GB", "DB", "S")] + [net(1, lo["VSS"][0][1].center())]
    assert None not in found and len(set(found)) == 6
    assert net(2, hi["DA"][0][1].center()) == found[1] and net(2, hi["DB"][0][1].center()) == found[3]


def test_overlapping_blocks_and_channel_metals_fail():
    layout = tech.new_layout()
    top = layout.create_cell("top")
    lower, upper = two_blocks(layout, top)
    other = block.place(top, layout.cell("lo"), lower[0].box.right - 10, lower[0].box.bottom)   # 10 nm over
    with pytest.raises(ParameterError, match="overlap"):
        block.channel(top, lower + [other], upper, ports=["GA", "GB", "S", "VSS"])
    m5 = layout.create_cell("m5")
    route.rect(m5, "Metal1", 0, 0, 5000, 5000)
    route.rect(m5, "Metal5", 0, 0, 1000, 1000)
    route.pin(m5, "Metal1", "VSS", db.Box(0, 0, 500, 500))
    with pytest.raises(ParameterError, match="Metal5"):
        block.place(top, m5, 0, 0)


# ---- place_block: a finished block (ports on Metal4 at its left edge) in a row of another ----

def finished_block(layout, name="sub"):
    """two_blocks joined and flattened into a cell of their own, ports GA, GB, S, VSS on Metal4."""
    sub = layout.create_cell(name)
    lower, upper = two_blocks(layout, sub)
    block.channel(sub, lower, upper, ports=["GA", "GB", "S", "VSS"])
    block.flatten(sub)
    return sub


@pytest.mark.parametrize("side", ["below", "above"])
def test_placed_block_joins_through_its_stubs(tmp_path, side):
    layout = tech.new_layout()
    sub = finished_block(layout)
    pins = {net: box for net, ps in block.pins(sub).items() for _, box in ps}
    string = resstring.resstring(layout, "r", "rppd", 2, 1.0, 2.0)
    top = layout.create_cell("top")
    if side == "below":
        placed = block.place_block(top, sub, 0, -sub.bbox().height(), side, {"GA": "X"})
        other = block.place(top, string, placed.box.right + 3000, 0, {"TOP": "X", "BOT": "S"})
        lower, upper = [placed], [other]
    else:
        other = block.place(top, string, 0, -string.bbox().height(), {"TOP": "X", "BOT": "S"})
        placed = block.place_block(top, sub, other.box.right + 3000, 0, side, {"GA": "X"})
        lower, upper = [other], [placed]
    assert placed.box.right - placed.box.left > sub.bbox().width()       # the stubs' column is in its box
    assert sorted(placed.pins) == ["GB", "S", "VSS", "X"] and all(lv == 3 for ps in placed.pins.values() for lv, _ in ps)
    block.channel(top, lower, upper, ports=["GB", "VSS"])
    t = placed.inst.trans     # where the finished block's own pins now lie
    block.flatten(top)
    assert [c.name for c in layout.top_cells()] == ["top"]
    labels = sorted(s.text.string for li in layout.layer_indexes() for s in top.shapes(li).each() if s.is_text())
    assert labels == ["GB", "VSS"]
    net = nets_of(layout, top)
    at = {n: net(4, box.transformed(t).center()) for n, box in pins.items()}
    assert None not in at.values() and len(set(at.values())) == 4
    assert at["GA"] == net(2, other.pins["X"][0][1].center())
    assert at["S"] == net(2, other.pins["S"][0][1].center())
    assert at["VSS"] == net(1, other.pins["VSS"][0][1].center())
    assert_rule_clean(layout, top, tmp_path)


def test_place_block_refuses():
    layout = tech.new_layout()
    top = layout.create_cell("top")
    lower, upper = two_blocks(layout, top)
    with pytest.raises(ParameterError, match="Metal4"):
        block.place_block(top, layout.cell("lo"), 0, 0, "below")     # a primitive: pins on Metal1 and Metal3
    sub = finished_block(layout)
    with pytest.raises(ParameterError, match="side"):
        block.place_block(top, sub, 0, 0, "left")
    with pytest.raises(ParameterError, match="no pin"):
        block.place_block(top, sub, 0, 0, "below", {"MID": "X"})
    inner = layout.create_cell("inner")     # a Metal4 pin away from the cell's left edge
    route.rect(inner, "Metal4", 0, 0, 5000, 400)
    route.pin(inner, "Metal4", "P", db.Box(1000, 0, 1800, 400))
    with pytest.raises(ParameterError, match="left edge"):
        block.place_block(top, inner, 0, 0, "below")
    with pytest.raises(ParameterError, match="nothing drawn"):
        block.place_block(top, layout.create_cell("empty"), 0, 0, "below")
    with pytest.raises(ParameterError, match="itself"):
        block.place_block(top, top, 0, 0, "below")


# ---- channel groups: each group's tracks in rows of their own, a shield row of VSS between groups
# and on both sides of a guarded net ----

GROUPS = [["DA"], ["DB", "GA", "GB", "S", "VSS"]]


def test_grouped_channel_puts_shields_where_it_says(tmp_path):
    layout = tech.new_layout()
    top = layout.create_cell("top")
    lower, upper = two_blocks(layout, top)
    side_taps = {"below": block.taps(lower[0], "below"), "above": block.taps(upper[0], "above")}
    rows, n, _, shields = block.grouped_plan(side_taps, GROUPS, guard=["DA"], ports=["GA", "GB", "S", "VSS"])
    assert shields == [rows["DA"] - 1, rows["DA"] + 1] == [0, 2]        # below and above the guarded net
    assert all(rows[net] > shields[-1] for net in GROUPS[1]) and n == 1 + max(rows.values())
    box = block.channel(top, lower, upper, ports=["GA", "GB", "S", "VSS"], groups=GROUPS, shield="VSS", guard=["DA"])
    block.flatten(top)
    net = nets_of(layout, top)
    vss = net(1, lower[0].pins["VSS"][0][1].center())
    m4 = db.Region(top.begin_shapes_rec(layout.layer(*tech.layer("Metal4"))))
    for r in shields:       # a Metal4 row the channel's length on VSS
        y = box.bottom + block.EDGE + r * block.TRACK_PITCH
        row = m4 & db.Region(db.Box(box.left, y - 10, box.right, y + 10))
        assert row.bbox().left == box.left and row.bbox().right == box.right
        assert net(4, db.Point((box.left + box.right) // 2, y)) == vss
    da = net(3, lower[0].pins["DA"][0][1].center())
    assert net(2, upper[0].pins["DA"][0][1].center()) == da != vss
    assert_rule_clean(layout, top, tmp_path)


def test_groups_without_guard_share_one_shield_row():
    layout = tech.new_layout()
    top = layout.create_cell("top")
    lower, upper = two_blocks(layout, top)
    side_taps = {"below": block.taps(lower[0], "below"), "above": block.taps(upper[0], "above")}
    rows, n, _, shields = block.grouped_plan(side_taps, GROUPS, ports=["GA", "GB", "S", "VSS"])
    assert rows["DA"] == 0 and shields == [1] and min(rows[net] for net in GROUPS[1]) == 2
    assert block.grouped_plan(side_taps, [sum(GROUPS, [])], ports=["GA", "GB", "S", "VSS"])[3] == []


@pytest.mark.parametrize("kw, match", [
    ({"groups": [["DA", "DB"], ["DB", "GA", "GB", "S", "VSS"]], "shield": "VSS"}, "more than one group"),
    ({"groups": [["DA"], ["GA", "GB", "S", "VSS"]], "shield": "VSS"}, "in no group"),          # DB left out
    ({"groups": [["DA", "NONE"], ["DB", "GA", "GB", "S", "VSS"]], "shield": "VSS"}, "not routed"),
    ({"groups": [["DA"], []], "shield": "VSS"}, "none empty"),
    ({"groups": GROUPS, "shield": "VSS", "guard": ["NONE"]}, "guarded net"),
    ({"groups": GROUPS, "shield": "VSS", "guard": ["VSS"]}, "cannot be guarded"),
    ({"groups": GROUPS, "shield": "NONE"}, "shield"),
    ({"groups": [["GA"], ["DA", "DB", "GB", "S", "VSS"]], "shield": "GA"}, "crosses it"),  # GA stops below its shield
    ({"guard": ["DA"], "shield": "VSS"}, "only with groups"),
])
def test_bad_groups(kw, match):
    layout = tech.new_layout()
    top = layout.create_cell("top")
    lower, upper = two_blocks(layout, top)
    with pytest.raises(ParameterError, match=match):
        block.channel(top, lower, upper, ports=["GA", "GB", "S", "VSS"], **kw)


def test_place_block_stub_order():
    layout = tech.new_layout()
    sub = finished_block(layout)
    top = layout.create_cell("top")
    order = ["S", "VSS", "GA", "GB"]           # nearest the cell first
    placed = block.place_block(top, sub, 0, 0, "below", order=order)
    xs = {net: ps[0][1].center().x for net, ps in placed.pins.items()}
    assert sorted(xs, key=lambda n: -xs[n]) == order
    assert xs["S"] == placed.ring.left - block.STUB_GAP
    with pytest.raises(ParameterError, match="order"):
        block.place_block(layout.create_cell("top2"), sub, 0, 0, "below", order=["S", "VSS", "GA"])


def test_apart_nets_get_empty_rows_and_join(tmp_path):
    layout = tech.new_layout()
    top = layout.create_cell("top")
    lower, upper = two_blocks(layout, top)
    side_taps = {"below": block.taps(lower[0], "below"), "above": block.taps(upper[0], "above")}
    groups = [["DA", "DB"], ["GA", "GB", "S", "VSS"]]
    rows, n, _, shields = block.grouped_plan(side_taps, groups, ports=["GA", "GB", "S", "VSS"], apart=["DA", "DB"])
    assert (rows["DA"], rows["DB"]) == (1, 3) and shields == [5]       # empty rows 0, 2, 4; the shield above
    assert not {0, 2, 4} & set(rows.values()) and n == 1 + max(rows.values())
    block.channel(top, lower, upper, ports=["GA", "GB", "S", "VSS"], groups=groups, shield="VSS", apart=["DA", "DB"])
    block.flatten(top)
    net = nets_of(layout, top)
    lo, hi = lower[0].pins, upper[0].pins
    for name in ("DA", "DB"):
        assert net(3, lo[name][0][1].center()) == net(2, hi[name][0][1].center()) is not None, name
    assert_rule_clean(layout, top, tmp_path)


@pytest.mark.parametrize("kw, match", [
    ({"groups": GROUPS, "shield": "VSS", "apart": ["NONE"]}, "kept apart: in no group"),
    ({"groups": GROUPS, "shield": "VSS", "guard": ["DA"], "apart": ["DA"]}, "both guarded and kept apart"),
    ({"groups": GROUPS, "shield": "VSS", "apart": ["VSS"]}, "cannot be kept apart"),
    ({"apart": ["DA"]}, "only with groups"),
])
def test_bad_apart(kw, match):
    layout = tech.new_layout()
    top = layout.create_cell("top")
    lower, upper = two_blocks(layout, top)
    with pytest.raises(ParameterError, match=match):
        block.channel(top, lower, upper, ports=["GA", "GB", "S", "VSS"], **kw)


def test_flipped_block_pins_face_the_channel(tmp_path):
    layout = tech.new_layout()
    pair = array.array(layout, "lo", "nmosHV", [[("GA", "DA", "S"), ("GB", "DB", "S")]], 1.0, 0.5, ring_net="VSS")
    box = pair.bbox()
    plain = block.place(layout.create_cell("plain"), pair, 0, 0)
    flipped = block.place(layout.create_cell("flipped"), pair, 0, 0, flip=True)
    assert flipped.box == plain.box == db.Box(0, 0, box.width(), box.height())
    for name, ps in plain.pins.items():      # mirrored about the box's middle line
        for (lv, b), (lv2, b2) in zip(ps, flipped.pins[name]):
            assert lv == lv2 and b2.left == b.left and b2.bottom == box.height() - b.top
    top = layout.create_cell("top")         # a flipped copy above the channel joins the one below
    lower = [block.place(top, pair, 0, -box.height())]
    upper = [block.place(top, pair, 0, 0, flip=True)]
    block.channel(top, lower, upper, ports=["GA", "GB", "S", "VSS"])
    block.flatten(top)
    net = nets_of(layout, top)
    for name in ("DA", "DB"):
        assert net(3, lower[0].pins[name][0][1].center()) == net(3, upper[0].pins[name][0][1].center()) is not None
    assert net(3, lower[0].pins["DA"][0][1].center()) != net(3, lower[0].pins["DB"][0][1].center())
    assert_rule_clean(layout, top, tmp_path)


# ---- place_caparray: a cap array's ports dropped from its buses and plane to taps outside it ----

def nets_to_top(layout, top):
    """As nets_of, through Via4, TopVia1 and TopMetal1 too: levels 1..5, and 6 for TopMetal1."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    names = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1")
    chain = [l2n.make_layer(layout.layer(*tech.layer(n)), n) for n in names]
    for a, b in zip(chain, chain[1:]):
        l2n.connect(a)
        l2n.connect(a, b)
    l2n.connect(chain[-1])
    l2n.extract_netlist()

    def net(level, point):
        n = l2n.probe_net(chain[2 * (level - 1)], point)
        return None if n is None else n.cluster_id
    return net


def small_array(layout, name="cap"):
    return caparray.caparray(layout, name, [("C", 4)], unit_w=3.0, unit_l=3.0, rows=2, cols=2)


def label(cell, text):
    layout = cell.layout()
    return next(s.text.position() for s in cell.shapes(layout.layer(*tech.layer("TopMetal1.text"))).each()
                if s.text.string == text)


def bus_x(cell):
    """The x (in the cell's frame) of the middle of C's bus."""
    return label(cell, "C").x


@pytest.mark.parametrize("side", ["above", "below"])
def test_caparray_ports_reach_their_tracks(tmp_path, side):
    layout = tech.new_layout()
    cap = small_array(layout)
    row = logic.row(layout, "row", "nmosHV", [("G", "C", "B", 1.0, 0.5)], tap_net="VSS", order=["C", "B", "G"])
    top = layout.create_cell("top")
    if side == "above":
        lower = [block.place(top, row, 0, -row.bbox().height())]
        trunk = {net: ps[0][1].center().x for net, ps in lower[0].pins.items()}
        x = trunk["C"] - (bus_x(cap) - cap.bbox().left)
        upper = [block.place_caparray(top, cap, x, 0, side, {"BOT": "B"}, at={"C": trunk["C"], "B": trunk["B"]},
                                      flip=True)]
        arrays = upper
    else:
        upper = [block.place(top, row, 0, 0, flip=True)]
        trunk = {net: ps[0][1].center().x for net, ps in upper[0].pins.items()}
        x = trunk["C"] - (bus_x(cap) - cap.bbox().left)
        lower = [block.place_caparray(top, cap, x, -cap.bbox().height() - 5000, side, {"BOT": "B"},
                                      at={"C": trunk["C"], "B": trunk["B"]})]
        arrays = lower
    placed = arrays[0]
    assert sorted(placed.pins) == ["B", "C"]
    assert {lv for ps in placed.pins.values() for lv, _ in ps} == ({5} if side == "above" else {3})
    edge = placed.ring.bottom if side == "above" else placed.ring.top
    for ps in placed.pins.values():     # every tap DROP_DEPTH outside the array's edge facing the channel
        assert abs(ps[0][1].center().y - edge) == block.DROP_DEPTH
    block.channel(top, lower, upper, ports=["G", "VSS"])
    at_c, at_bot = (placed.inst.trans * label(cap, name) for name in ("C", "BOT"))
    block.flatten(top)
    net = nets_to_top(layout, top)
    row_block = lower[0] if side == "above" else upper[0]
    c, b = net(6, at_c), net(6, at_bot)
    assert None not in (c, b) and c != b
    assert c == net(3, row_block.pins["C"][0][1].center())
    assert b == net(3, row_block.pins["B"][0][1].center())
    assert_rule_clean(layout, top, tmp_path)


def test_caparray_drops_at_the_pitch_pass_and_just_closer_fail():
    layout = tech.new_layout()
    cap = small_array(layout)
    xc = bus_x(cap) - cap.bbox().left
    placed = block.place_caparray(layout.create_cell("top"), cap, 0, 0, "above", at={"C": xc, "BOT": xc + block.RISER_PITCH},
                                  flip=True)
    assert placed.pins["BOT"][0][1].center().x - placed.pins["C"][0][1].center().x == block.RISER_PITCH
    with pytest.raises(ParameterError, match="apart"):
        block.place_caparray(layout.create_cell("top2"), cap, 0, 0, "above",
                             at={"C": xc, "BOT": xc + block.RISER_PITCH - 10}, flip=True)


def test_place_caparray_refuses():
    layout = tech.new_layout()
    cap = small_array(layout)
    top = layout.create_cell("top")
    xc = bus_x(cap) - cap.bbox().left
    with pytest.raises(ParameterError, match="side"):
        block.place_caparray(top, cap, 0, 0, "left")
    with pytest.raises(ParameterError, match="itself"):
        block.place_caparray(top, top, 0, 0, "above")
    with pytest.raises(ParameterError, match="nothing drawn"):
        block.place_caparray(top, layout.create_cell("empty"), 0, 0, "above")
    with pytest.raises(ParameterError, match="no pin"):
        block.place_caparray(top, cap, 0, 0, "above", {"MID": "X"})
    with pytest.raises(ParameterError, match="one net"):
        block.place_caparray(top, cap, 0, 0, "above", {"BOT": "C"})
    with pytest.raises(ParameterError, match="no port"):
        block.place_caparray(top, cap, 0, 0, "above", at={"X": 0}, flip=True)
    with pytest.raises(ParameterError, match="an x in nm"):
        block.place_caparray(top, cap, 0, 0, "above", at={"C": 1.5}, flip=True)
    with pytest.raises(ParameterError, match="dropped from"):     # a logic row: pins on Metal3
        block.place_caparray(top, logic.row(layout, "row", "nmosHV", [("G", "D", "S", 1.0, 0.5)], "VSS"), 0, 0, "above")
    # C's bus faces away from the channel unless flipped: its drop would cross the dummy ring
    with pytest.raises(ParameterError, match="port C: no drop.*another net's TopMetal1"):
        block.place_caparray(top, cap, 0, 0, "above", at={"C": xc, "BOT": xc + 2000})
    # off the bus: C has no shape there
    with pytest.raises(ParameterError, match="port C: no drop.*no shape"):
        block.place_caparray(top, cap, 0, 0, "above", at={"C": 100, "BOT": xc}, flip=True)
    # half over the bus's end
    bus = next(s.box for s in cap.shapes(layout.layer(*tech.layer("TopMetal1.pin"))).each()
               if s.box.contains(label(cap, "C")))
    with pytest.raises(ParameterError, match="narrower"):
        block.place_caparray(top, cap, 0, 0, "above", at={"C": bus.right - cap.bbox().left, "BOT": xc}, flip=True)


def test_caparray_far_bus_refused_near_bus_dropped():
    """A two-group array: the first group's bus lies above it, the second's below; from above the
    channel only the bus facing it drops."""
    layout = tech.new_layout()
    two = caparray.caparray(layout, "two", [("A", 2), ("B", 2)], unit_w=3.0, unit_l=3.0, rows=1, cols=4)
    at = {name: label(two, name).x - two.bbox().left for name in ("A", "B", "BOT")}
    at["A"] -= block.DROP_W["TopMetal1"]            # the two TopMetal1 drops a space apart
    at["B"] += block.DROP_W["TopMetal1"]
    with pytest.raises(ParameterError, match="port A: no drop.*another net's TopMetal1"):
        block.place_caparray(layout.create_cell("top"), two, 0, 0, "above", at=at)
    with pytest.raises(ParameterError, match="port B: no drop.*another net's TopMetal1"):
        block.place_caparray(layout.create_cell("top2"), two, 0, 0, "above", at=at, flip=True)


def test_tap_on_metal5_only_above():
    block.plan({"below": [("A", 3, 0, -5000)], "above": [("A", 5, 0, 5000)]})
    with pytest.raises(ParameterError, match="below"):
        block.plan({"below": [("A", 5, 0, -5000)], "above": [("A", 3, 0, 5000)]})
    with pytest.raises(ParameterError, match="above"):
        block.plan({"below": [("A", 3, 0, -5000)], "above": [("A", 4, 0, 5000)]})


# ---- place_caparray with a common top plate: Metal4 feeds on the left, the tap's bus, BOT onto a group ----

def common_top_array(layout, name="cd"):
    return caparray.caparray(layout, name, [("T", 2), ("B", 2)], unit_w=3.0, unit_l=3.0, rows=1, cols=4,
                             common_top="BO")


def pin_box(cell, metal, text):
    layout = cell.layout()
    point = next(s.text.position() for s in cell.shapes(layout.layer(*tech.layer(f"{metal}.text"))).each()
                 if s.text.string == text)
    return next(s.box for s in cell.shapes(layout.layer(*tech.layer(f"{metal}.pin"))).each() if s.box.contains(point))


def common_top_at(cap, lead_gap=None):
    """Drops at x = 0 for the array's box left: T where its feed leaves, BOT on the left tie, BO at the
    bus's left end, B led out `lead_gap` (default the array space) left of T's feed end."""
    shift = -cap.bbox().left
    gap = block.ARRAY_SPACE["Metal4"] if lead_gap is None else lead_gap
    return {"T": pin_box(cap, "Metal4", "T").center().x + shift,
            "BOT": pin_box(cap, "TopMetal1", "BOT").center().x + shift,
            "BO": pin_box(cap, "TopMetal1", "BO").left + shift + block.DROP_W["TopMetal1"] // 2,
            "B": -gap - block.RISER_W // 2}


def test_common_top_feeds_and_bus_reach_their_tracks(tmp_path):
    """The far group's feed (B, above T's once flipped) is led out past T's end; T and BOT renamed to
    one net D are dropped each and joined by the channel; B and BO stay apart."""
    layout = tech.new_layout()
    cap = common_top_array(layout)
    feeds = {g: pin_box(cap, "Metal4", g) for g in ("T", "B")}
    assert feeds["T"].left == feeds["B"].left == cap.bbox().left and feeds["T"].bottom > feeds["B"].top
    top = layout.create_cell("top")
    at = common_top_at(cap)
    at["S"] = at.pop("B")
    placed = block.place_caparray(top, cap, 0, 0, "above", nets={"T": "D", "BOT": "D", "B": "S"}, at=at,
                                  flip=True)
    assert sorted(placed.pins) == ["BO", "D", "S"] and len(placed.pins["D"]) == 2
    assert placed.box.left == at["S"] - block.RISER_W // 2 < placed.ring.left == 0
    row = logic.row(layout, "row", "nmosHV", [("G", "D", "S", 1.0, 0.5), ("G", "BO", "S", 1.0, 0.5)],
                    tap_net="S")
    lower = [block.place(top, row, placed.ring.right - row.bbox().width(), -row.bbox().height())]
    block.channel(top, lower, [placed], ports=["G"])
    at_pin = {name: placed.inst.trans * pin_box(cap, metal, name).center()
              for name, metal in (("T", "Metal4"), ("B", "Metal4"), ("BO", "TopMetal1"), ("BOT", "TopMetal1"))}
    block.flatten(top)
    net = nets_to_top(layout, top)
    t, b, bo, bot = net(4, at_pin["T"]), net(4, at_pin["B"]), net(6, at_pin["BO"]), net(6, at_pin["BOT"])
    assert None not in (t, b, bo, bot) and t == bot and len({t, b, bo}) == 3
    trunk = {n: ps[0][1].center() for n, ps in lower[0].pins.items()}
    assert (net(3, trunk["D"]), net(3, trunk["S"]), net(3, trunk["BO"])) == (t, b, bo)
    assert_rule_clean(layout, top, tmp_path)


def test_feed_lead_at_the_space_passes_and_just_closer_fails():
    layout = tech.new_layout()
    cap = common_top_array(layout)
    block.place_caparray(layout.create_cell("top"), cap, 0, 0, "above", at=common_top_at(cap), flip=True)
    close = common_top_at(cap, block.ARRAY_SPACE["Metal4"] - 10)
    with pytest.raises(ParameterError, match="port B: no drop.*another net's Metal4"):
        block.place_caparray(layout.create_cell("top2"), cap, 0, 0, "above", at=close, flip=True)


def test_far_feed_over_the_array_refused_and_no_feed_on_the_right():
    layout = tech.new_layout()
    cap = common_top_array(layout)
    at = common_top_at(cap)
    # B dropped where its feed leaves the array: it would cross T's feed
    over = dict(at, B=at["T"], T=at["T"] + block.RISER_PITCH)
    with pytest.raises(ParameterError, match="port B: no drop.*another net's Metal4"):
        block.place_caparray(layout.create_cell("top"), cap, 0, 0, "above", at=over, flip=True)
    # right of the array: no feed of T ends at that edge
    right = dict(at, T=cap.bbox().width() + 2000)
    with pytest.raises(ParameterError, match="port T: no drop.*no shape"):
        block.place_caparray(layout.create_cell("top2"), cap, 0, 0, "above", at=right, flip=True)


def test_two_ports_on_one_net_need_their_own_x():
    layout = tech.new_layout()
    cap = common_top_array(layout)
    at = common_top_at(cap)
    nets = {"T": "D", "BOT": "D"}
    top = layout.create_cell("top")
    missing = {k: v for k, v in at.items() if k != "BOT"}
    with pytest.raises(ParameterError, match="one net D"):
        block.place_caparray(top, cap, 0, 0, "above", nets=nets, at=missing, flip=True)
    by_net = dict(missing, D=at["BOT"])
    with pytest.raises(ParameterError, match="name the port"):
        block.place_caparray(top, cap, 0, 0, "above", nets=nets, at=by_net, flip=True)
    with pytest.raises(ParameterError, match="given twice"):
        block.place_caparray(top, cap, 0, 0, "above", nets={"B": "S"}, at=dict(at, S=at["B"]), flip=True)
    with pytest.raises(ParameterError, match="an x in nm"):
        block.place_caparray(top, cap, 0, 0, "above", nets=nets, at=dict(at, BOT=float(at["BOT"])), flip=True)
    # two drops of one net at the riser pitch pass, just closer fail
    pitch = dict(at, T=at["BOT"] - block.RISER_PITCH)
    placed = block.place_caparray(top, cap, 0, 0, "above", nets=nets, at=pitch, flip=True)
    assert sorted(b.center().x for _, b in placed.pins["D"]) == [at["BOT"] - block.RISER_PITCH, at["BOT"]]
    with pytest.raises(ParameterError, match="apart"):
        block.place_caparray(layout.create_cell("top2"), cap, 0, 0, "above", nets=nets,
                             at=dict(at, T=at["BOT"] - block.RISER_PITCH + 10), flip=True)
