"""A compact row of thick-oxide logic devices: abutted where the nets allow, one tap strip, no dummies."""

import dataclasses

import klayout.db as db

from . import array, devices, route
from .devices import ParameterError, nm

TAP_KIND = {"pmosHV": "ntap", "nmosHV": "ptap"}
NW_OVER = 620         # NWell beyond the pmos Activ and the ntap strip inside ThickGateOx (NW.c1, NW.e1)
TGO_OVER = 620        # ThickGateOx beyond any Activ: over the nmos PCell's own (520 nm), so that no notch is left (TGO.e)
TRUNK_GAP = 800       # from the row's rightmost Activ to its first Metal3 trunk


@dataclasses.dataclass
class Placed:
    """One device of the row: its PCell, origin x (nm) and the nets of its even and odd strips."""

    unit: devices.Mos
    gate: str
    even: str
    odd: str
    x: int

    @property
    def finger(self):
        return self.unit.active.height()

    def ends(self):
        return self.even, (self.even if self.unit.ng % 2 == 0 else self.odd)


def _checked(items):
    out = []
    for k, item in enumerate(items):
        if not isinstance(item, (tuple, list)) or len(item) not in (5, 6):
            raise ParameterError(f"device {k} {item!r}: a (gate, drain, source, w, l[, ng]) tuple")
        gate, drain, source, w, l = item[:5]
        ng = item[5] if len(item) == 6 else 1
        for name, net in (("gate", gate), ("drain", drain), ("source", source)):
            if not isinstance(net, str) or not net or " " in net:
                raise ParameterError(f"device {k}: {name} net {net!r} is not a net name")
        out.append((gate, drain, source, w, l, ng))
    return out


def row(layout, name, kind, items, tap_net, order=None):
    """Draw the row as a new top cell `name`; returns the cell.

    items: devices from the left, each (gate, drain, source, w, l) or (..., ng) with w the total width
    and l the length in um. A device shares its first source/drain strip with the one before where
    both have the same finger width and that strip's net is the same; its drain and source are swapped
    where that makes them share. tap_net: the net of the one tap strip below the row (the n-well's for
    pmosHV, the substrate's for nmosHV). order: the nets' order on the Metal3 trunks (default: as met);
    the tap net's trunk is always the rightmost. Every net is pinned on Metal3 at its trunk's top end."""
    if kind not in TAP_KIND:
        raise ParameterError(f"kind = {kind!r}: one of {', '.join(TAP_KIND)}")
    if not isinstance(tap_net, str) or not tap_net or " " in tap_net:
        raise ParameterError(f"tap_net = {tap_net!r}: a net name")
    if not isinstance(items, (list, tuple)) or not items:
        raise ParameterError("items: at least one device")
    items = _checked(items)

    # place from the left: each device abuts the one before where a strip can be shared
    placed = []
    for k, (gate, drain, source, w, l, ng) in enumerate(items):
        unit = devices.mos(layout, kind, w, l, ng)
        options = [(source, drain), (drain, source)]
        prev = placed[-1] if placed else None
        joins = prev is not None and prev.finger == unit.active.height()
        if joins:
            shared = [o for o in options if o[0] == prev.ends()[1]]
            if shared:
                options = shared
            else:
                joins = False
        if k + 1 < len(items):   # of the options left, one whose right end the next device can share
            nxt = items[k + 1]
            fits = [o for o in options if (o[0] if ng % 2 == 0 else o[1]) in (nxt[1], nxt[2])]
            options = fits or options
        even, odd = options[0]
        if prev is None:
            x = -unit.active.left
        elif joins:
            x = prev.x + prev.unit.strips[-1].left - unit.strips[0].left
        else:
            x = prev.x + prev.unit.active.right + array.GAP_X - unit.active.left
        placed.append(Placed(unit, gate, even, odd, x))

    gate_nets = list(dict.fromkeys(p.gate for p in placed))
    sd_nets = list(dict.fromkeys(n for p in placed for n in (p.even, p.odd)))
    met = list(dict.fromkeys(gate_nets + sd_nets + [tap_net]))
    order = [n for n in (order or met) if n != tap_net]
    if sorted(order + [tap_net]) != sorted(met):
        raise ParameterError(f"order {order!r}: each net of the row once ({met})")
    order.append(tap_net)

    top = layout.create_cell(name)
    q, m = len(gate_nets), len(sd_nets)
    hi = max(p.unit.active.height() for p in placed)
    x_lo = placed[0].x + placed[0].unit.active.left
    x_hi = max(p.x + p.unit.active.right for p in placed)
    pad_y = -(devices.GATE_BAR[0] + devices.GATE_BAR[1]) // 2
    track = {net: hi + array.TRACK_EDGE + k * array.TRACK_PITCH for k, net in enumerate(sd_nets)}
    vias = {net: [] for net in order}      # Metal2 track points (y, x) to each trunk
    strips_done = set()
    for p in placed:
        unit = p.unit
        top.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(p.x, 0)))
        # gate fingers joined by a contacted bar below the Activ, then down to the net's own track
        g0, g1 = p.x + unit.gates[0].left, p.x + unit.gates[-1].right
        for finger in unit.gates:
            route.rect(top, "GatPoly", p.x + finger.left, 0, p.x + finger.right, -devices.GATE_BAR[1])
        bar = db.Box(g0, -devices.GATE_BAR[1], g1, -devices.GATE_BAR[0])
        route.rect(top, "GatPoly", bar.left, bar.bottom, bar.right, bar.top)
        route.contacts(top, bar, route.CNT_IN_POLY)
        route.rect(top, "Metal1", g0, pad_y - 130, g1, pad_y + 130)
        gx = (g0 + g1) // 2
        ty = pad_y - gate_nets.index(p.gate) * array.TRACK_PITCH
        if ty != pad_y:
            route.rect(top, "Metal1", gx - 145, pad_y, gx + 145, ty)
        route.via(top, 1, gx, ty)
        vias[p.gate].append((ty, gx))
        # source and drain strips up to their tracks; a shared strip once
        for k, strip in enumerate(unit.strips):
            sx = p.x + (strip.left + strip.right) // 2
            if sx in strips_done:
                continue
            strips_done.add(sx)
            net = p.even if k % 2 == 0 else p.odd
            route.rect(top, "Metal1", p.x + strip.left, unit.active.top - 10, p.x + strip.right, track[net] + 145)
            route.via(top, 1, sx, track[net])
            vias[net].append((track[net], sx))

    # the tap strip below the gate tracks, its full length contacted, out to the tap net's trunk
    tap_near = array.TAP_NEAR + (q - 1) * array.TRACK_PITCH
    tap = db.Box(x_lo, -tap_near - array.TAP_W, x_hi, -tap_near)
    trunk_x = {n: x_hi + TRUNK_GAP + k * array.TRUNK_PITCH for k, n in enumerate(order)}
    tap_y = tap.center().y
    route.rect(top, "Activ", tap.left, tap.bottom, tap.right, tap.top)
    route.contacts(top, tap, route.CNT_IN_ACT)
    route.rect(top, "Metal1", tap.left, tap_y - 100, trunk_x[tap_net] + 145, tap_y + 100)
    route.stack(top, trunk_x[tap_net], tap_y, 3)
    vias[tap_net].append((tap_y, trunk_x[tap_net]))
    if kind == "nmosHV":
        route.rect(top, "pSD", tap.left - array.TAP_PSD, tap.bottom - array.TAP_PSD,
                   tap.right + array.TAP_PSD, tap.top + array.TAP_PSD)
        oxide = db.Box(x_lo - TGO_OVER, tap.bottom - TGO_OVER, x_hi + TGO_OVER, hi + TGO_OVER)
    else:
        route.rect(top, "pSD", x_lo - array.PSD_X, -array.PSD_Y, x_hi + array.PSD_X, hi + array.PSD_Y)
        oxide = db.Box(x_lo - NW_OVER, tap.bottom - NW_OVER, x_hi + NW_OVER, hi + NW_OVER)
        route.rect(top, "NWell", oxide.left, oxide.bottom, oxide.right, oxide.top)
    route.rect(top, "ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)

    # Metal2 tracks out to the trunks, Metal3 trunks each with its pin at the top end
    for net in order:
        for ty in sorted({y for y, _ in vias[net]}):
            left = min(x for y, x in vias[net] if y == ty) - 145
            if not (net == tap_net and ty == tap_y):
                route.rect(top, "Metal2", left, ty - array.TRACK_W // 2, trunk_x[net] + 145, ty + array.TRACK_W // 2)
                route.via(top, 2, trunk_x[net], ty)
        ys = sorted({y for y, _ in vias[net]})
        x = trunk_x[net]
        y0, y1 = ys[0] - 145, max(ys[-1] + 145, ys[0] - 145 + array.TRUNK_MIN)
        route.rect(top, "Metal3", x - array.TRUNK_W // 2, y0, x + array.TRUNK_W // 2, y1)
        route.pin(top, "Metal3", net, db.Box(x - array.TRUNK_W // 2, ys[-1] - 145, x + array.TRUNK_W // 2, ys[-1] + 145))
    return top
