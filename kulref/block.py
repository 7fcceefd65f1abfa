"""A block of primitives in one cell: place them, flatten them, and join their pins across a channel.

Blocks stand in two rows, one below and one above a horizontal routing channel. Each net has one
Metal4 track in the channel (nets whose tracks do not overlap in x share a row of the channel, left
edge first). A pin below the channel rises to its track on Metal3, a pin above falls to it on Metal5,
each at the pin's own x, with a via stack from the pin's metal; Metal3 and Metal5 never meet, so a
riser crosses every track but its own freely. Risers of one side stand at least RISER_PITCH apart in
x (checked), and blocks of one row may not overlap in x (checked), so that a block's risers pass no
other block. A primitive's ring net (its pin on Metal1) is tapped at the ring's corner nearest the
channel. A primitive may draw on Metal3 only under its own pins' risers (an array's trunks) and not
on Metal4 or Metal5 (checked; a paired string does). Ports run on their track out to the channel's
left end and are pinned there on Metal4.

A finished block (drawn so: its ports pinned on Metal4 at its channel's left end, its primitives
flattened into it) may stand in a row too: place_block() runs a Metal4 stub from each of its port
pins out to the left of it, each to its own x, and ends the stub in a Via3 on a Metal3 pad, which is
the pin that the channel's riser meets.

channel() may keep groups of nets apart (groups=, shield=, guard=): each group's tracks in rows of
their own, bottom group first, a shield row of a static net (VSS) the channel's length between two
groups and on both sides of each guarded net's track, joined by a via wherever that net's risers
cross it. The caller chooses the placement so that a riser crosses few rows of another group. A net
kept apart (apart=) has an empty row on both sides of its track, for less capacitance to its
neighbours. place(flip=True) mirrors a block above the channel top to bottom, so that an array's
pins (at its trunks' top ends) face the channel.

A cap array draws on Metal5 (its bottom plane lies under its buses too) and the top metals, so no
riser may cross it: place_caparray() drops each of its ports, at an x the caller chooses, from the
port's own shape straight out past the array's edge that faces the channel, on the first of Metal5,
Metal4 and TopMetal1 that holds the port's net there and stays clear of the array's other nets, and
ends the drop in a tap (Metal5 above the channel, where the riser starts without a stack; Metal3
below). A drop that would come too close to another net, or that finds no shape of its net, is
refused, so that a bus on the array's far side must be turned to the channel (flip=True). A feed
that leaves the array on Metal4 at its side (a common top plate's groups) may be led out beside the
array first and dropped there, so that the far side's feed passes the near one's end.

flatten() then makes the block one cell: the primitives' own labels and pin shapes go, so that after
Magic flattens the layout no net is named or joined by a label other than the block's ports.
Coordinates in nm.
"""

import dataclasses

import klayout.db as db

from . import route, tech
from .devices import ParameterError, nm

RISER_W = 400        # Metal3 and Metal5 risers, Metal4 tracks (as array.TRUNK_W)
RISER_PITCH = 800    # least distance in x between two risers of one side (as array.TRUNK_PITCH)
TRACK_PITCH = 800    # rows of the channel
TRACK_END_GAP = 800  # least gap between two tracks in one row of the channel
EDGE = 1000          # from the channel's edge to its first and last row's centre
PORT_PIN = 800       # length of a port's pin at the track's left end
CHANNEL_METALS = ("Metal4", "Metal5")   # a placed primitive may not draw on these
METALS = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5"}


@dataclasses.dataclass
class Block:
    """A placed primitive: its instance, box, ring (the outer box of its Metal1) and pins, in nm."""

    inst: db.Instance
    box: db.Box
    ring: db.Box
    pins: dict       # net -> [(metal level, box)]
    parts: list = dataclasses.field(default_factory=list)   # more instances that move with it (stubs)

    def move(self, dx, dy):
        t = db.Trans(dx, dy)
        self.inst.transform(t)
        for part in self.parts:
            part.transform(t)
        self.box, self.ring = self.box.transformed(t), self.ring.transformed(t)
        self.pins = {n: [(lv, b.transformed(t)) for lv, b in ps] for n, ps in self.pins.items()}


def pins(cell):
    """{net: [(metal level, pin box)]} of the labels on Metal1..Metal5 in `cell` itself."""
    layout = cell.layout()
    found = {}
    for level, metal in METALS.items():
        text = layout.find_layer(*tech.layer(f"{metal}.text"))
        pin = layout.find_layer(*tech.layer(f"{metal}.pin"))
        if text is None:
            continue
        boxes = [s.box for s in cell.shapes(pin).each() if s.is_box()] if pin is not None else []
        for s in cell.shapes(text).each():
            if not s.is_text():
                continue
            p = db.Point(s.text.x, s.text.y)
            box = next((b for b in boxes if b.contains(p)), db.Box(p.x - 100, p.y - 100, p.x + 100, p.y + 100))
            found.setdefault(s.text.string, []).append((level, box))
    return found


def place(top, cell, x, y, nets=None, flip=False):
    """Insert `cell` into `top` with the lower-left corner of its box at (x, y) (nm); returns a Block.
    nets: the block's pins renamed to the nets they join ({"TOP": "NX"}); other pins keep their names.
    flip: mirror the cell top to bottom first. An array pins each trunk at its top end, so an array
    above the channel, flipped, has its pins at the trunks' ends nearest the channel, and its Metal5
    risers do not run back along its trunks."""
    if cell.cell_index() == top.cell_index():
        raise ParameterError(f"cell {cell.name}: a cell cannot be placed into itself")
    box = cell.bbox()
    if box.empty():
        raise ParameterError(f"cell {cell.name}: nothing drawn to place")
    for metal in CHANNEL_METALS:
        index = cell.layout().find_layer(*tech.layer(metal))
        if index is not None and not db.Region(cell.begin_shapes_rec(index)).is_empty():
            raise ParameterError(f"cell {cell.name}: it draws on {metal}, which the channel's routes use")
    m1 = cell.layout().find_layer(*tech.layer("Metal1"))
    ring = db.Region(cell.begin_shapes_rec(m1)).bbox() if m1 is not None else db.Box()
    if ring.empty():
        raise ParameterError(f"cell {cell.name}: no Metal1 ring")
    t = db.Trans(db.Trans.M0, x - box.left, y + box.top) if flip else db.Trans(x - box.left, y - box.bottom)
    inst = top.insert(db.CellInstArray(cell.cell_index(), t))
    found, nets = pins(cell), dict(nets or {})
    for pin in nets:
        if pin not in found:
            raise ParameterError(f"cell {cell.name}: no pin {pin!r} to rename (pins: {', '.join(found)})")
    placed = {}
    for pin, ps in found.items():
        placed.setdefault(nets.get(pin, pin), []).extend((lv, b.transformed(t)) for lv, b in ps)
    if not placed:
        raise ParameterError(f"cell {cell.name}: no pin to join")
    return Block(inst, box.transformed(t), ring.transformed(t), placed)


STUB_GAP = 1000     # nm from a placed block's left edge to the riser of its nearest stub


def _placeable(top, cell, side):
    """The box of `cell`, once it is checked to be a drawn cell other than `top` and `side` is known."""
    if side not in ("below", "above"):
        raise ParameterError(f"side = {side!r}: 'below' or 'above' the channel")
    if cell.cell_index() == top.cell_index():
        raise ParameterError(f"cell {cell.name}: a cell cannot be placed into itself")
    box = cell.bbox()
    if box.empty():
        raise ParameterError(f"cell {cell.name}: nothing drawn to place")
    return box


def place_block(top, cell, x, y, side, nets=None, order=None):
    """Insert a finished block `cell` into `top` to stand `side` ('below' or 'above') the channel, with
    the lower-left corner of its box and its stubs at (x, y) (nm); returns a Block.

    cell: its ports pinned on Metal4 at its box's left edge and no other pin (as channel() pins them).
    Each pin gets a Metal4 stub of the pin's height out to the left, to its own x: the first STUB_GAP
    from the cell, each next one RISER_PITCH further; the pin nearest the channel takes the nearest x,
    so that no riser crosses another pin's stub. The stub ends in a Via3 on a Metal3 pad of the least
    area, the Block's pin there (level 3). The Block's box spans the cell and its stubs, so that no
    block of the row stands over them. nets: the pins renamed to the nets they join ({"IOUT": "D"}).
    order (optional): the nets (as renamed) from the stub nearest the cell outward, each port once, so
    that a quiet net's riser can stand between two static ones; a riser then crosses the Metal4 stubs
    of the pins nearer the channel than its own that stand further out."""
    box = _placeable(top, cell, side)
    found, nets = pins(cell), dict(nets or {})
    for pin in nets:
        if pin not in found:
            raise ParameterError(f"cell {cell.name}: no pin {pin!r} to rename (pins: {', '.join(found)})")
    ports = []
    for net, ps in found.items():
        for level, b in ps:
            if level != 4:
                raise ParameterError(f"cell {cell.name}: pin {net} on {METALS[level]}; a placed block's ports are on Metal4")
            if b.left != box.left:
                raise ParameterError(f"cell {cell.name}: pin {net} is not at the cell's left edge ({b.left} nm, edge {box.left})")
            ports.append((nets.get(net, net), b))
    if not ports:
        raise ParameterError(f"cell {cell.name}: no Metal4 port pin to join")
    ports.sort(key=lambda p: p[1].center().y, reverse=(side == "below"))
    if order is not None:
        if sorted(order) != sorted(net for net, _ in ports):
            raise ParameterError(f"order {list(order)!r}: each port of {cell.name} once "
                                 f"({', '.join(net for net, _ in ports)})")
        ports.sort(key=lambda p: list(order).index(p[0]))
    width = STUB_GAP + (len(ports) - 1) * RISER_PITCH + RISER_W // 2     # the stubs' column, left of the cell
    t = db.Trans(x + width - box.left, y - box.bottom)
    inst = top.insert(db.CellInstArray(cell.cell_index(), t))
    stubs = top.layout().create_cell(f"{cell.name}_stubs")   # its own cell, so that the stubs move with it
    placed, half = {}, RISER_W // 2
    pad = (int((route.MN_AREA ** 0.5) * 1000) // 10 + 1) * 10      # a lone Metal3 pad of the least area
    for k, (net, b) in enumerate(ports):
        b = b.transformed(t)
        sx, sy = b.left - STUB_GAP - k * RISER_PITCH, b.center().y
        route.rect(stubs, "Metal4", sx - half, b.bottom, b.center().x, b.top)
        route.via(stubs, 3, sx, sy)
        route.rect(stubs, "Metal3", sx - pad // 2, sy - pad // 2, sx + pad // 2, sy + pad // 2)
        placed.setdefault(net, []).append((3, db.Box(sx - half, sy - half, sx + half, sy + half)))
    part = top.insert(db.CellInstArray(stubs.cell_index(), db.Trans()))
    cell_box = box.transformed(t)
    return Block(inst, db.Box(x, cell_box.bottom, cell_box.right, cell_box.top), cell_box, placed, [part])


# a cap array's drops
DROP_METALS = ("Metal5", "Metal4", "TopMetal1")   # tried in this order at a drop's x
DROP_W = {"Metal4": RISER_W, "Metal5": RISER_W, "TopMetal1": nm(tech.rule("TM1_a"))}
# from a drop to the array's other nets: on Metal4 and Metal5 the wide-metal space (Mn.f), since the
# array's plane is wider than 10 um; between two drops, whose shapes are narrow, Mn.b and TM1.b
ARRAY_SPACE = {"Metal3": nm(tech.rule("Mn_f")), "Metal4": nm(tech.rule("Mn_f")), "Metal5": nm(tech.rule("Mn_f")),
               "TopMetal1": nm(tech.rule("TM1_b"))}
DROP_SPACE = {"Metal3": nm(tech.rule("Mn_b")), "Metal4": nm(tech.rule("Mn_b")), "Metal5": nm(tech.rule("Mn_b")),
              "TopMetal1": nm(tech.rule("TM1_b"))}
MIM_TO_TM1 = nm(tech.rule("Mim_e"))
TV1, TV1_IN_M5, TV1_IN_TM1 = nm(tech.rule("TV1_a")), nm(tech.rule("TV1_c")), nm(tech.rule("TV1_d"))
LANDING = TV1 + 2 * TV1_IN_M5                      # the Metal5 pad under a drop's TopVia1
DROP_DEPTH = ARRAY_SPACE["Metal5"] + LANDING // 2  # from the array's edge to its taps
STACK_PAD = (int((route.MN_AREA ** 0.5) * 1000) // 10 + 1) * 10   # a lone via pad of the least area (Mn.d)
CAP_CHAIN = ("Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")


def _cap_ports(cell):
    """{port: (metal, label point)} of the labels in `cell` itself; a label on a metal that no drop
    starts from is refused."""
    layout = cell.layout()
    found = {}
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        text = layout.find_layer(*tech.layer(f"{metal}.text"))
        if text is None:
            continue
        for s in cell.shapes(text).each():
            if not s.is_text():
                continue
            if metal not in DROP_METALS:
                raise ParameterError(f"cell {cell.name}: pin {s.text.string} on {metal}; a cap array's ports "
                                     f"are dropped from {', '.join(DROP_METALS)}")
            found.setdefault(s.text.string, (metal, db.Point(s.text.x, s.text.y)))
    if not found:
        raise ParameterError(f"cell {cell.name}: no pin on {', '.join(DROP_METALS)} to drop")
    return found


def _cap_regions(cell, ports):
    """({port: {metal: its net's shapes}}, {metal: every shape}, MIM) of the array in its own frame, by
    KLayout's netlist extraction over Metal4 .. TopMetal2."""
    layout = cell.layout()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    chain = {}
    for name in CAP_CHAIN:
        index = layout.find_layer(*tech.layer(name))
        chain[name] = l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)
    layers = list(chain.values())
    for a, b in zip(layers, layers[1:]):
        l2n.connect(a)
        l2n.connect(a, b)
    l2n.connect(layers[-1])
    l2n.extract_netlist()
    own = {}
    for port, (metal, point) in ports.items():
        net = l2n.probe_net(chain[metal], point)
        if net is None:
            raise ParameterError(f"cell {cell.name}: pin {port}'s label lies on no {metal} shape")
        own[port] = {m: l2n.shapes_of_net(net, chain[m], True).merged() for m in DROP_METALS}
    every = {}
    for m in ("Metal3",) + DROP_METALS:
        index = layout.find_layer(*tech.layer(m))
        every[m] = db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()
    index = layout.find_layer(*tech.layer("MIM"))
    mim = db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()
    return own, every, mim


def _square(layer, x, y, side):
    return (layer, db.Box(x - side // 2, y - side // 2, x + side - side // 2, y + side - side // 2))


def _drop(port, px, own, foreign, mim, box, side):
    """One port's drop at x = px: ([(layer, box)], tap level, tap y). A tongue on the first metal of
    DROP_METALS that holds the port's net at px, from that net's edge nearest the channel out to the
    taps' line DROP_DEPTH beyond the array's edge, then vias to the channel's riser metal. Where px
    lies beside the array and the net reaches that side of it on Metal4 (a feed), the feed is led out
    to px on Metal4 first and the tongue starts from the lead."""
    out = -1 if side == "above" else 1
    edge = box.bottom if side == "above" else box.top
    y = edge + out * DROP_DEPTH
    reasons = []
    for metal in DROP_METALS:
        half = DROP_W[metal] // 2
        strip = own[metal] & db.Region(db.Box(px - half, box.bottom - 1, px + half, box.top + 1))
        if strip.is_empty():
            continue
        yc = strip.bbox().bottom if side == "above" else strip.bbox().top
        seam = db.Box(px - half, yc, px + half, yc - out * 10)
        if not (db.Region(seam) - own[metal]).is_empty():
            reasons.append(f"its {metal} at x = {px} is narrower than the {2 * half} nm drop")
            continue
        found = _tongue(metal, px, yc, y, side, [], own, foreign, mim, reasons)
        if found:
            return found, (5 if side == "above" else 3), y
    lead = _lead(px, own, box, side, reasons)
    if lead is not None:
        yc = lead.top if side == "above" else lead.bottom
        found = _tongue("Metal4", px, yc, y, side, [("Metal4", lead)], own, foreign, mim, reasons)
        if found:
            return found, (5 if side == "above" else 3), y
    raise ParameterError(f"port {port}: no drop to the channel at x = {px}: "
                         + ("; ".join(reasons) if reasons else f"no shape of it on {', '.join(DROP_METALS)} there"))


def _lead(px, own, box, side, reasons):
    """The Metal4 lead from the port's feed at the array's left or right edge out to a drop at px
    beside the array, or None where px is over the array or no feed of the port ends at that edge."""
    half = RISER_W // 2
    if px + half <= box.left:
        end, near = db.Box(box.left, box.bottom, box.left + 10, box.top), box.left + 10
    elif px - half >= box.right:
        end, near = db.Box(box.right - 10, box.bottom, box.right, box.top), box.right - 10
    else:
        return None
    feed = own["Metal4"] & db.Region(end)
    if feed.is_empty():
        return None
    if feed.count() != 1:
        reasons.append(f"{feed.count()} of its Metal4 shapes end at the array's edge; one feed is led out")
        return None
    span = feed.bbox()
    return db.Box(min(px - half, near), span.bottom, max(px + half, near), span.top)


def _tongue(metal, px, yc, y, side, lead, own, foreign, mim, reasons):
    """The tongue on `metal` at px from yc to the taps' line y and its vias, after `lead` (shapes that
    come first); the shapes, or None (with the reason) where they come too close to another net."""
    out = -1 if side == "above" else 1
    half = DROP_W[metal] // 2
    reach = y + out * (TV1 // 2 + TV1_IN_TM1 if metal == "TopMetal1" else half)
    shapes = [(metal, db.Box(px - half, min(yc, reach), px + half, max(yc, reach)))] + lead
    if metal == "TopMetal1":
        shapes += [_square("TopVia1", px, y, TV1), _square("Metal5", px, y, LANDING)]
    if side == "below" and metal != "Metal4":
        shapes += [_square("Via4", px, y, route.VIA), _square("Metal4", px, y, STACK_PAD)]
    if side == "below":
        shapes += [_square("Via3", px, y, route.VIA), _square("Metal3", px, y, STACK_PAD)]
    elif metal == "Metal4":
        shapes += [_square("Via4", px, y, route.VIA), _square("Metal5", px, y, STACK_PAD)]
    near = [m for m, b in shapes if m in ARRAY_SPACE
            and not (db.Region(b).sized(ARRAY_SPACE[m] - 1) & foreign[m]).is_empty()]
    if near:
        reasons.append(f"its {metal} drop at x = {px} comes within {ARRAY_SPACE[near[0]]} nm of another "
                       f"net's {near[0]}")
        return None
    tongue = db.Region(shapes[0][1])
    if metal == "TopMetal1" and not (tongue.sized(MIM_TO_TM1 - 1) & (mim - own[metal])).is_empty():
        reasons.append(f"its TopMetal1 drop at x = {px} comes within {MIM_TO_TM1} nm of a MIM it does not cover")
        return None
    return shapes


def place_caparray(top, cell, x, y, side, nets=None, at=None, flip=False):
    """Insert a cap array `cell` (kulref.caparray, or a cell labelled as one) into `top` to stand `side`
    ('below' or 'above') the channel, the lower-left corner of its box at (x, y) (nm); returns a Block
    whose taps lie DROP_DEPTH beyond the array's edge that faces the channel.

    The ports are the cell's labels on Metal4, Metal5 and TopMetal1: buses and ties on TopMetal1 (BOT's
    net its Metal5 plane), or, with a common top plate, the groups' Metal4 feeds that leave the array on
    its left. Each port is dropped at its own x (at: {name: x in nm}, a name being a net as renamed that
    one port holds, or a port's own name; default the x of the port's label): a tongue, RISER_W wide on
    Metal5 or Metal4, TM1.a wide on TopMetal1, leaves the port's net at its edge nearest the channel, on
    the first of DROP_METALS that the net has at that x, and runs straight out past the array; a
    TopMetal1 tongue ends in a TopVia1 on a Metal5 landing. A drop beside the array (left of its box, or
    right) is led out to its x on Metal4 from the port's feed at that edge, so that a feed on the far
    side passes the nearer one's end. Above the channel the tap is on that Metal5 (the riser starts
    there); below, a Via4 and a Via3 take it down to Metal3. A drop is refused where it would come
    within the layer's space of another net of the array (on Metal4 and Metal5 the wide-metal space
    Mn.f) or of another net's drop, or within MIM.e of a MIM that it does not cover, and where the
    port's net has no shape at its x. So a bus on the array's far side cannot be dropped: place the
    array with the buses to be dropped facing the channel (flip=True mirrors it top to bottom, as
    place() does). nets: the ports renamed to the nets they join ({"BOT": "BP"}); two ports renamed
    to one net are each dropped at the x that `at` gives it by the port's name, and the channel joins
    their taps."""
    box = _placeable(top, cell, side)
    ports, nets = _cap_ports(cell), dict(nets or {})
    for pin in nets:
        if pin not in ports:
            raise ParameterError(f"cell {cell.name}: no pin {pin!r} to rename (pins: {', '.join(ports)})")
    net_of = {p: nets.get(p, p) for p in ports}
    held = {}
    for port, net in net_of.items():
        held.setdefault(net, []).append(port)
    chosen = {}
    for name, px in dict(at or {}).items():
        if name in held and len(held[name]) == 1:
            port = held[name][0]
        elif name in held:
            raise ParameterError(f"at: {name!r} is held by ports {', '.join(held[name])}; name the port")
        elif name in ports:
            port = name
        else:
            raise ParameterError(f"at: {name!r} is no port of {cell.name} (as renamed: {', '.join(held)}; "
                                 f"ports: {', '.join(ports)})")
        if not isinstance(px, int) or isinstance(px, bool):
            raise ParameterError(f"at[{name!r}] = {px!r}: an x in nm")
        if port in chosen:
            raise ParameterError(f"at: port {port} given twice")
        chosen[port] = px
    for net, shared in held.items():
        if len(shared) > 1 and any(p not in chosen for p in shared):
            raise ParameterError(f"nets {nets!r}: ports {', '.join(shared)} of {cell.name} renamed to one net "
                                 f"{net}; give each its own x in at, by the port's name")

    t = db.Trans(db.Trans.M0, x - box.left, y + box.top) if flip else db.Trans(x - box.left, y - box.bottom)
    placed = box.transformed(t)
    own, every, mim = _cap_regions(cell, ports)
    every = {m: r.transformed(t) for m, r in every.items()}
    mim = mim.transformed(t)
    drops = {}
    for port, net in net_of.items():
        mine = {m: r.transformed(t) for m, r in own[port].items()}
        foreign = {m: every[m] - mine.get(m, db.Region()) for m in every}
        px = chosen.get(port, (t * ports[port][1]).x)
        drops[port] = (net, px) + _drop(port, px, mine, foreign, mim, placed, side)
    xs = sorted((d[1], d[0]) for d in drops.values())
    for (xa, a), (xb, b) in zip(xs, xs[1:]):
        if xb - xa < RISER_PITCH:
            raise ParameterError(f"drops of {a} and {b}: {xb - xa} nm apart (at least {RISER_PITCH})")
    for a, _, shapes_a, _, _ in drops.values():
        for b, _, shapes_b, _, _ in drops.values():
            for layer, box_a in (s for s in shapes_a if a < b and s[0] in DROP_SPACE):
                for _, box_b in (s for s in shapes_b if s[0] == layer):
                    if not (db.Region(box_a).sized(DROP_SPACE[layer] - 1) & db.Region(box_b)).is_empty():
                        raise ParameterError(f"drops of {a} and {b}: within {DROP_SPACE[layer]} nm on {layer}")

    cut = top.layout().create_cell(f"{cell.name}_drops")   # its own cell, so that the drops move with the array
    span, taps_at, half = db.Box(placed), {}, RISER_W // 2
    for net, px, shapes, level, ty in drops.values():
        for layer, b in shapes:
            route.rect(cut, layer, b.left, b.bottom, b.right, b.top)
            span += b
        taps_at.setdefault(net, []).append((level, db.Box(px - half, ty - half, px + half, ty + half)))
    inst = top.insert(db.CellInstArray(cell.cell_index(), t))
    part = top.insert(db.CellInstArray(cut.cell_index(), db.Trans()))
    return Block(inst, span, placed, taps_at, [part])


def flatten(top):
    """Flatten the placed primitives into `top` (one level: the kit's device cells stay cells), less
    every label and pin shape of theirs; the labels of `top` itself (its ports) stay."""
    layout = top.layout()
    marks = [layout.find_layer(*tech.layer(name)) for name in tech.layers()
             if name.endswith(".pin") or name.endswith(".text")]
    for index in top.each_child_cell():
        for layer in marks:
            if layer is not None:
                layout.cell(index).shapes(layer).clear()
    top.flatten(1, True)


def taps(block, side):
    """The block's pins as channel taps (net, metal level, x, y): every pin on Metal2, Metal3 or (a cap
    array's drops above the channel) Metal5 at its centre; the ring's net (Metal1) at the ring's corner on the channel's side ('below' the channel:
    the top left corner; 'above': the bottom left)."""
    if side not in ("below", "above"):
        raise ParameterError(f"side = {side!r}: 'below' or 'above' the channel")
    out = []
    for net, ps in block.pins.items():
        for level, box in ps:
            if level == 1:
                half = min(box.width(), box.height()) // 2
                x = block.ring.left + half
                y = block.ring.top - half if side == "below" else block.ring.bottom + half
            else:
                x, y = box.center().x, box.center().y
            out.append((net, level, x, y))
    return out


TAP_LEVELS = {"below": (1, 2, 3), "above": (1, 2, 3, 5)}   # a Metal5 tap above is its riser's own top


def _check_taps(side_taps):
    for side, ts in side_taps.items():
        levels = TAP_LEVELS.get(side)
        if levels is None:
            raise ParameterError(f"taps {side!r}: 'below' or 'above' the channel")
        for t in ts:
            if (not isinstance(t, tuple) or len(t) != 4 or not isinstance(t[0], str) or not t[0]
                    or t[1] not in levels or not all(isinstance(v, int) for v in t[2:])):
                raise ParameterError(f"tap {t!r} {side} the channel: a (net, metal level "
                                     f"{', '.join(map(str, levels))}, x, y) tuple in nm")
        mine = sorted(ts, key=lambda t: t[2])
        for a, b in zip(mine, mine[1:]):
            if b[2] - a[2] < RISER_PITCH and not (a[0] == b[0] and a[2] == b[2]):
                raise ParameterError(f"taps {a} and {b} {side} the channel: risers "
                                     f"{b[2] - a[2]} nm apart (at least {RISER_PITCH}, or one net at one x)")


def plan(side_taps, ports=(), left=None):
    """The channel's plan for taps {'below': [...], 'above': [...]}: ({net: row}, number of rows,
    {net: (x0, x1) of its track})."""
    _check_taps(side_taps)
    every = side_taps["below"] + side_taps["above"]
    if not every:
        raise ParameterError("taps: nothing to route")
    nets = {}
    for t in every:
        nets.setdefault(t[0], []).append(t)
    for p in ports:
        if p not in nets:
            raise ParameterError(f"port {p!r}: no tap of that net")
    for net, ts in nets.items():
        if len(ts) < 2 and net not in ports:
            raise ParameterError(f"net {net}: one tap and no port, nothing to join")
    x_min = min(t[2] for t in every)
    if left is None:
        left = x_min - RISER_W // 2 - TRACK_END_GAP - PORT_PIN
    elif left > x_min - RISER_W // 2 - TRACK_END_GAP - PORT_PIN:
        raise ParameterError(f"left = {left} nm: the ports' pins need it at least "
                             f"{RISER_W // 2 + TRACK_END_GAP + PORT_PIN} nm left of the leftmost tap ({x_min})")
    half = RISER_W // 2
    spans = {}
    for net, ts in nets.items():
        lo = left if net in ports else min(t[2] for t in ts) - half
        spans[net] = (lo, max(t[2] for t in ts) + half)
    rows, n = _pack(spans, spans)
    return rows, n, spans


def _pack(nets, spans):
    """Left edge first: each net in the lowest row whose last track ends a gap before it; returns
    ({net: row}, number of rows)."""
    rows, ends = {}, []
    for net in sorted(nets, key=lambda n: (spans[n][0], n)):
        lo, hi = spans[net]
        r = next((k for k, end in enumerate(ends) if end + TRACK_END_GAP <= lo), len(ends))
        if r == len(ends):
            ends.append(hi)
        ends[r] = hi
        rows[net] = r
    return rows, len(ends)


def grouped_plan(side_taps, groups, guard=(), ports=(), left=None, apart=()):
    """The channel's plan with its nets in groups: ({net: row}, number of rows, {net: (x0, x1)},
    [shield rows]). groups: lists of nets, the bottom one first; every routed net in exactly one.
    Each group's tracks fill rows of their own, and a shield row lies between two groups. A net in
    `guard` has a row to itself with a shield row directly below and above it. A net in `apart` has a
    row to itself with an empty row (no track) directly below and above it, so that its track's
    neighbours lie two pitches off, not one; apart nets follow their group's other rows."""
    _, _, spans = plan(side_taps, ports, left)
    named = [n for g in groups for n in g]
    if not groups or any(not g for g in groups):
        raise ParameterError("groups: one or more lists of nets, none empty")
    for net in named:
        if named.count(net) > 1:
            raise ParameterError(f"net {net!r}: in more than one group")
        if net not in spans:
            raise ParameterError(f"net {net!r}: in a group but not routed in the channel")
    missing = sorted(set(spans) - set(named))
    if missing:
        raise ParameterError(f"nets {', '.join(missing)}: routed but in no group")
    for net in guard:
        if net not in named:
            raise ParameterError(f"guarded net {net!r}: in no group")
    for net in apart:
        if net not in named:
            raise ParameterError(f"net {net!r} kept apart: in no group")
        if net in guard:
            raise ParameterError(f"net {net!r}: both guarded and kept apart")
    kinds = []      # bottom up: a row's nets, or None for a shield row
    for k, group in enumerate(groups):
        if k and kinds[-1] is not None:
            kinds.append(None)
        rows, n = _pack([net for net in group if net not in guard and net not in apart], spans)
        kinds += [[net for net in rows if rows[net] == r] for r in range(n)]
        for net in sorted((net for net in group if net in guard), key=lambda n: (spans[n][0], n)):
            if not kinds or kinds[-1] is not None:
                kinds.append(None)
            kinds += [[net], None]
        for net in [net for net in group if net in apart]:   # in the group's order, an empty row between
            if not kinds or kinds[-1] != []:
                kinds.append([])
            kinds += [[net], []]
    rows = {net: r for r, nets in enumerate(kinds) if nets is not None for net in nets}
    shields = [r for r, nets in enumerate(kinds) if nets is None]
    return rows, len(kinds), spans, shields


def channel(cell, lower, upper, ports=(), internal=(), gap=1000, left=None, groups=None, shield=None, guard=(),
            apart=()):
    """Join the nets of the blocks `lower` (below the channel) and `upper` (above it) on a channel
    `gap` nm above the lower row's top; the upper row moves, as one, to `gap` nm above the channel.
    internal: nets that a block joins inside itself (an array's trunk), left alone; each must be
    in one block only. Every other net with one tap must be a port. Returns the channel's box (nm).

    groups (optional): lists of nets, the bottom rows' group first, each routed net in one; a group's
    tracks share no row with another's, and a shield row of the net `shield` (a routed net, such as
    VSS) runs the channel's length between two groups. guard: nets whose track gets a row of its own
    with a shield row directly below and above it (see grouped_plan()). A shield row joins its net
    with a Via3 (Via4) wherever a riser of that net from below (above) crosses it; each shield row
    must be crossed by one at least. apart: nets whose track gets a row of its own with an empty row
    directly below and above it (see grouped_plan()). Without groups, guard and apart the plan is
    plan()'s."""
    if not lower or not upper:
        raise ParameterError("channel: a row of blocks below and a row above")
    for name, row in (("lower", lower), ("upper", upper)):
        row = sorted(row, key=lambda b: b.box.left)
        for a, b in zip(row, row[1:]):
            if b.box.left < a.box.right:
                raise ParameterError(f"{name} row: two blocks overlap in x ({a.box} and {b.box}); a block's "
                                     "risers would cross the other")
    for net in internal:
        owners = [b for b in lower + upper if net in b.pins]
        if len(owners) != 1:
            raise ParameterError(f"internal net {net!r}: in {len(owners)} blocks (one is needed)")
    side_taps = {"below": [t for b in lower for t in taps(b, "below") if t[0] not in internal],
                 "above": [t for b in upper for t in taps(b, "above") if t[0] not in internal]}
    shields = []
    if groups is None and (guard or apart or shield is not None):
        raise ParameterError("guard, apart and shield: only with groups")
    if groups is None:
        rows, n, spans = plan(side_taps, ports, left)
    else:
        rows, n, spans, shields = grouped_plan(side_taps, groups, guard, ports, left, apart)
        if shield in apart:
            raise ParameterError(f"shield = {shield!r}: the shield's own net cannot be kept apart")
        if shields and shield not in spans:
            raise ParameterError(f"shield = {shield!r}: a net routed in the channel (its shield rows join it)")
        if shield in guard:
            raise ParameterError(f"shield = {shield!r}: the shield's own net cannot be guarded")
    y0 = max(b.box.top for b in lower) + gap
    y1 = y0 + 2 * EDGE + (n - 1) * TRACK_PITCH
    dy = y1 + gap - min(b.box.bottom for b in upper)
    for b in upper:
        b.move(0, dy)
    side_taps["above"] = [t for b in upper for t in taps(b, "above") if t[0] not in internal]
    track_y = {net: y0 + EDGE + r * TRACK_PITCH for net, r in rows.items()}
    half = RISER_W // 2
    for net, (lo, hi) in spans.items():
        y = track_y[net]
        route.rect(cell, "Metal4", lo, y - half, hi, y + half)
        if net in ports:
            route.pin(cell, "Metal4", net, db.Box(lo, y - half, lo + PORT_PIN, y + half))
    for net, level, x, y in side_taps["below"]:   # up to Metal3, a Metal3 riser, a Via3 onto the track
        ty = track_y[net]
        if level < 3:
            route.stack(cell, x, y, 3, bottom=level)
        route.rect(cell, "Metal3", x - half, y - half, x + half, ty + half)
        route.via(cell, 3, x, ty)
    for net, level, x, y in side_taps["above"]:   # up to Metal5, a Metal5 riser, a Via4 onto the track
        ty = track_y[net]
        if level < 5:
            route.stack(cell, x, y, 5, bottom=level)
        route.rect(cell, "Metal5", x - half, ty - half, x + half, y + half)
        route.via(cell, 4, x, ty)
    x0, x1 = min(lo for lo, _ in spans.values()), max(hi for _, hi in spans.values())
    for r in shields:   # a shield row the channel's length, joined where its net's risers cross it
        sy = y0 + EDGE + r * TRACK_PITCH
        route.rect(cell, "Metal4", x0, sy - half, x1, sy + half)
        crossed = 0
        for level, side in ((3, "below"), (4, "above")):
            for net, _, x, y in side_taps[side]:
                if net == shield and (y < sy < track_y[net] or track_y[net] < sy < y):
                    route.via(cell, level, x, sy)
                    crossed += 1
        if not crossed:
            raise ParameterError(f"shield row {r}: no riser of {shield} crosses it to join it")
    return db.Box(x0, y0, x1, y1)
