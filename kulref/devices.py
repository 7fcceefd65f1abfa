"""Devices of the kit's SG13_dev PCell library, placed with checked parameters.

Only the five devices of the specification are offered: sg13_hv_nmos (nmosHV), sg13_hv_pmos (pmosHV),
rhigh, rppd and cap_cmim. A parameter that the PCell would draw broken (a finger off the 10 nm grid,
which gets no contacts) is refused with the parameter's name and its allowed range.
"""

import dataclasses

import klayout.db as db

from . import tech

MOS = {"pmosHV": ("sg13_hv_pmos", "Lmin_pmosHV"), "nmosHV": ("sg13_hv_nmos", "Lmin_nmosHV")}
L_MIN = {"pmosHV": 0.40, "nmosHV": 0.45}  # um, thick-oxide gate length minima of the PCells (Gat.a3/a4)
W_MIN = 0.30  # um, the PCells' least finger width
STEP = 0.01  # um, finger widths and lengths on this step draw with contacts
GATE_BAR = (250, 550)  # nm, a contacted gate bar's near and far edge beyond the Activ edge (kulref's own)


class ParameterError(ValueError):
    """A device or primitive parameter outside its allowed range."""


def nm(um):
    return int(round(um * 1000))


def check_length(name, value, least, step=STEP):
    if not isinstance(value, (int, float)) or value != value:
        raise ParameterError(f"{name} = {value!r}: a length in um is needed")
    if value < least - 1e-9:
        raise ParameterError(f"{name} = {value} um: at least {least} um")
    if abs(value / step - round(value / step)) > 1e-6:
        raise ParameterError(f"{name} = {value} um: must be a multiple of {step * 1000:g} nm")


@dataclasses.dataclass
class Mos:
    """A placed thick-oxide MOS PCell variant and its terminal shapes, in nm, in the cell's own frame."""

    cell: db.Cell
    kind: str
    w: float
    l: float
    ng: int
    active: db.Box  # the channel's diffusion
    strips: list  # Metal1 source/drain strips from left to right: S, D, S, ... (even index = source)
    gates: list  # GatPoly fingers from left to right

    @property
    def model(self):
        return MOS[self.kind][0]


def mos(layout, kind, w, l, ng=1):
    """One sg13_hv_pmos (kind 'pmosHV') or sg13_hv_nmos ('nmosHV'): total width w and length l in um."""
    if kind not in MOS:
        raise ParameterError(f"kind = {kind!r}: one of {', '.join(MOS)}")
    if not isinstance(ng, int) or ng < 1:
        raise ParameterError(f"ng = {ng!r}: a whole number of fingers, 1 or more")
    check_length("w", w, W_MIN * ng)
    check_length("l", l, L_MIN[kind])
    check_length("w/ng (finger width)", w / ng, W_MIN)
    lib = tech.load_pcells()
    params = {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": str(ng)}
    cell = layout.create_cell(kind, lib.name(), params)
    if cell is None:
        raise RuntimeError(f"the kit's PCell {kind} did not draw")
    m1, poly, activ = (layout.layer(*tech.layer(name)) for name in ("Metal1", "GatPoly", "Activ"))
    strips = sorted((s.box for s in cell.shapes(m1).each() if s.is_box()), key=lambda b: b.left)
    gates = sorted((s.box for s in cell.shapes(poly).each() if s.is_box()), key=lambda b: b.left)
    active = max((s.box for s in cell.shapes(activ).each() if s.is_box()), key=lambda b: b.area())
    if len(strips) != ng + 1 or len(gates) != ng:
        raise RuntimeError(f"the PCell {kind} drew {len(strips)} source/drain strips and {len(gates)} gates for ng = {ng}")
    return Mos(cell, kind, w, l, ng, active, strips, gates)


def _um(value):
    """A techParams length such as '0.96u', in um."""
    return float(str(value).rstrip("u"))


# PCell, least width and least length in um, from the kit's techParams (Rhi_a, rhigh_minL, ...)
RES = {kind: (kind, tech.rule(rule), _um(tech.rules()[f"{kind}_minL"]))
       for kind, rule in (("rhigh", "Rhi_a"), ("rppd", "Rppd_a"))}
MIM_MIN = tech.rule("Mim_a")  # um, the least MIM side (MIM.a)


@dataclasses.dataclass
class Res:
    """A placed rhigh or rppd PCell variant (straight, no bend): its body and its two Metal1 end pads."""

    cell: db.Cell
    kind: str
    w: float
    l: float
    body: db.Box     # the resistor body (PolyRes), nm
    pads: tuple      # (lower, upper) Metal1 pads, nm


def resistor(layout, kind, w, l):
    """One straight rhigh or rppd of width w and body length l in um (no bends)."""
    if kind not in RES:
        raise ParameterError(f"kind = {kind!r}: one of {', '.join(RES)}")
    check_length("w", w, RES[kind][1])
    check_length("l", l, RES[kind][2])
    lib = tech.load_pcells()
    cell = layout.create_cell(RES[kind][0], lib.name(), {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "b": "0"})
    if cell is None:
        raise RuntimeError(f"the kit's PCell {kind} did not draw")
    m1, body = (layout.layer(*tech.layer(name)) for name in ("Metal1", "PolyRes"))
    pads = sorted((s.box for s in cell.shapes(m1).each() if s.is_box()), key=lambda b: b.bottom)
    bodies = [s.box for s in cell.shapes(body).each() if s.is_box()]
    if len(pads) != 2 or len(bodies) != 1:
        raise RuntimeError(f"the PCell {kind} drew {len(pads)} Metal1 pads and {len(bodies)} bodies")
    return Res(cell, kind, w, l, bodies[0], (pads[0], pads[1]))


@dataclasses.dataclass
class Mim:
    """A placed cap_cmim PCell variant: its MIM box (nm, the capacitor's own area)."""

    cell: db.Cell
    w: float
    l: float
    mim: db.Box


def mim(layout, w, l):
    """One cap_cmim of w x l um (the MIM), drawn by the kit's cmim PCell."""
    check_length("w", w, MIM_MIN, tech.GRID)
    check_length("l", l, MIM_MIN, tech.GRID)
    lib = tech.load_pcells()
    cell = layout.create_cell("cmim", lib.name(), {"w": f"{w:.3f}u", "l": f"{l:.3f}u"})
    if cell is None:
        raise RuntimeError("the kit's PCell cmim did not draw")
    boxes = [s.box for s in cell.shapes(layout.layer(*tech.layer("MIM"))).each() if s.is_box()]
    if len(boxes) != 1:
        raise RuntimeError(f"the PCell cmim drew {len(boxes)} MIM shapes")
    return Mim(cell, w, l, boxes[0])
