"""The divider study (docs/analysis.md section 6): `python3 -m kulref.analysis.divider` prints its
figures as `name = value` lines."""

import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from ..sweep import PDK_ROOT, ROOT, SpiceError, parse as parse_names, run_raw, sub_once, table_rows, with_params
from . import bitline, ladder

EPS0 = 8.8541878128e-12          # F/m
MODELS = Path("ihp-sg13g2/libs.tech/ngspice/models")
RUNS = ROOT / "build" / "analysis" / "divider"

CAP_SECTION = {"tt": "cap_typ", "slow_hot": "cap_wcs", "fast_cold": "cap_bcs"}
RES_SECTION = {"tt": "res_typ", "slow_hot": "res_wcs", "fast_cold": "res_bcs"}
CORNERS = tuple(bitline.CORNERS)

DECK_CAP = Path("benches/own/divider_cap.sp")
DECK_CHARGE = Path("benches/own/divider_charge.sp")
DECK_RES = Path("benches/own/divider_res.sp")

# the read (docs/analysis.md section 4.5, 500 MHz)
T_RD1, T_SLT1, T_RD2, T_LAT = 4e-9, 17e-9, 19e-9, 28e-9
T_HOLD = 40e-9                   # s, the longest hold of the tap or the charge node
I1, I2 = 93.9e-6, 200e-6
C_BL = 196e-15                   # F, 170 fF of bitline and 26 fF of read source
C1 = 200e-15
R_SLOW1, R_SLOW2 = 4.07e3, 3.76e3    # ohm, the slowest cell at slow_hot (architecture section 6.8)
W_SLT = 4.0                      # um, SLT2 (and SLT1's top switch)
S_CELLS = tuple((st, s) for st in ("h", "l") for s in (0.85, 1.0, 1.15))
ALPHA_TARGET_PCT = 0.3           # architecture section 7
INJ_TARGET_PCT = 0.05            # the reset's varying injection, of alpha V_BL2 (section 6.3)


def _kit(pdk_root=None):
    root = Path(pdk_root or PDK_ROOT)
    folder = root / MODELS
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder}: the kit's ngspice models are missing (PDK_ROOT={root})")
    return folder


def _section(text, name, path):
    m = re.search(rf"^\.LIB\s+{re.escape(name)}\s*$(.*?)^\.ENDL\s+{re.escape(name)}\s*$", text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"{path}: no section {name}")
    return m.group(1)


def _param(block, name, path):
    """A .param of a corner section: a number or a product of numbers (0.9*1.5E-15)."""
    found = re.findall(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*([0-9.eE+*-]+)\s*$", block, re.M)
    if len(found) != 1:
        raise ValueError(f"{path}: expected one .param {name}, found {len(found)}")
    value = 1.0
    for factor in found[0].split("*"):
        value *= float(factor)
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{path}: .param {name} = {found[0]}")
    return value


def _field(text, name, path):
    found = re.findall(rf"(?<![\w]){re.escape(name)}\s*=\s*([0-9.eE+-]+)", text, re.I)
    if len(found) != 1:
        raise ValueError(f"{path}: expected one {name}=, found {len(found)}")
    return float(found[0])


# ---- the kit's MIM ---------------------------------------------------------------------------------

@dataclass(frozen=True)
class Mim:
    """cap_cmim at one corner: C = (carea A + cjsw P) (1 + tc1 dT + tc2 dT^2), sigma = k / sqrt(A).
    The model takes its w and l in um (sf = 1e-6), so carea is F/um^2 and cjsw F/um."""
    corner: str
    carea: float                 # F/um^2
    cjsw: float                  # F/um
    tc1: float
    tc2: float
    tnom: float
    mismatch: float              # relative sigma of one device times sqrt(um^2)

    def cap(self, w, l, temp):
        """F of one w x l um device at temp C."""
        if not (w > 0 and l > 0):
            raise ValueError(f"MIM {w!r} x {l!r} um: both sides must be positive")
        dt = temp - self.tnom
        return (self.carea * w * l + self.cjsw * 2 * (w + l)) * (1 + self.tc1 * dt + self.tc2 * dt * dt)

    def sigma(self, w, l):
        """Relative sigma of one w x l um device (the kit's mismatch model)."""
        if not (w > 0 and l > 0):
            raise ValueError(f"MIM {w!r} x {l!r} um: both sides must be positive")
        return self.mismatch / math.sqrt(w * l)


def mim(corner, pdk_root=None):
    """The kit's cap_cmim at a corner of CAP_SECTION, read from cornerCAP.lib, capacitors_mod.lib and
    capacitors_mod_mismatch.lib."""
    if corner not in CAP_SECTION:
        raise ValueError(f"corner {corner!r}: one of {', '.join(CAP_SECTION)}")
    folder = _kit(pdk_root)
    path = folder / "cornerCAP.lib"
    carea = _param(_section(path.read_text(), CAP_SECTION[corner], path), "cap_carea", path)
    path = folder / "capacitors_mod.lib"
    lines = [x for x in path.read_text().splitlines() if re.match(r"^\.model\s+cmim_core\s+C\b", x, re.I)]
    if len(lines) != 1 or "CJ=cap_carea" not in lines[0].replace(" ", ""):
        raise ValueError(f"{path}: expected one `.model cmim_core C (... CJ=cap_carea ...)` line")
    line = lines[0]
    tc1, tc2, tnom = (_field(line, k, path) for k in ("TC1", "TC2", "TNOM"))
    cjsw = _field(line, "CJSW", path)
    path = folder / "capacitors_mod_mismatch.lib"
    text = path.read_text()
    sub = re.search(r"^\.subckt\s+cap_cmim\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not sub:
        raise ValueError(f"{path}: no .subckt cap_cmim")
    body = sub.group(1)
    k = re.findall(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", body)
    if len(k) != 1 or "(cap_carea_mm-1)/sqrt(l*w*1e12)" not in body.replace(" ", ""):
        raise ValueError(f"{path}: cap_cmim's mismatch is not agauss(1, k, ..) / sqrt(l w) as this reads it")
    return Mim(corner, carea, cjsw, tc1, tc2, tnom, float(k[0]))


# ---- the kit's thick-oxide MOS ---------------------------------------------------------------------

@dataclass(frozen=True)
class Oxide:
    """sg13_hv_nmos or sg13_hv_pmos at a MOS corner: gate and overlap oxide, overlap length."""
    kind: str
    corner: str
    tox: float                   # m
    toxov: float                 # m
    lov: float                   # m, each side (schematic: pre_layout = 1)
    epsr: float

    @property
    def cox(self):
        """F/um^2."""
        return self.epsr * EPS0 / self.tox * 1e-12

    @property
    def cov(self):
        """F/um of width, one side."""
        return self.epsr * EPS0 / self.toxov * self.lov * 1e-6

    def gate(self, w, l):
        """F: an inverted channel and both overlaps, w x l um."""
        _positive(w=w, l=l)
        return self.cox * w * l + 2 * self.cov * w


def oxide(kind, mos, pdk_root=None):
    """The PSP card's toxo, toxovo, lov and epsroxo of sg13_hv_<kind> times the factors of cornerMOShv.lib
    section mos_<mos>."""
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"kind {kind!r}: nmos or pmos")
    folder = _kit(pdk_root)
    path = folder / "sg13g2_moshv_parm.lib"
    text = path.read_text()
    m = re.search(rf"^\.model\s+sg13g2_hv_{kind}_psp\s+psp103va\b(.*?)(?=^\.model|\Z)", text, re.M | re.S)
    if not m:
        raise ValueError(f"{path}: no .model sg13g2_hv_{kind}_psp")
    card = m.group(1)

    def scaled(name):
        found = re.findall(rf"\b{name}\s*=\s*'([0-9.eE+-]+)\*sg13g2_hv_{kind}_{name}'", card)
        if len(found) != 1:
            raise ValueError(f"{path}: sg13g2_hv_{kind}_psp: expected one {name} = 'X*sg13g2_hv_{kind}_{name}'")
        return float(found[0])

    tox, toxov = scaled("toxo"), scaled("toxovo")
    lov = re.findall(r"\blov\s*=\s*'([0-9.eE+-]+)\s*-\(\(1-pre_layout\)\*[0-9.eE+-]+\s*\)'", card)
    if len(lov) != 1:
        raise ValueError(f"{path}: sg13g2_hv_{kind}_psp: lov is not 'X -((1-pre_layout)*Y )'")
    epsr = _field(card, "epsroxo", path)
    path = folder / "cornerMOShv.lib"
    block = _section(path.read_text(), f"mos_{mos}", path)
    f_ox, f_ov = (_param(block, f"sg13g2_hv_{kind}_{n}", path) for n in ("toxo", "toxovo"))
    return Oxide(kind, mos, tox * f_ox, toxov * f_ov, float(lov[0]), epsr)


def _positive(**values):
    for name, v in values.items():
        if not (isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) and v > 0):
            raise ValueError(f"{name} = {v!r}: a positive number")


def _count(**values):
    for name, v in values.items():
        if not (isinstance(v, int) and not isinstance(v, bool) and v >= 1):
            raise ValueError(f"{name} = {v!r}: a whole number, 1 or more")


# ---- ngspice runs --------------------------------------------------------------------------------

def deck_text(deck, corner, params=None):
    """The deck at a corner of CORNERS (MOS, CAP and RES sections, .temp, vdd), its .params set."""
    text = bitline.corner_text(deck, corner)
    if re.search(r"cornerCAP\.lib", text):
        text = sub_once(r"^(\.lib\s+\S+/cornerCAP\.lib\s+)cap_\w+[ \t]*$", rf"\g<1>{CAP_SECTION[corner]}",
                        text, "`.lib ...cornerCAP.lib cap_..`", str(deck))
    if re.search(r"cornerRES\.lib", text):
        text = sub_once(r"^(\.lib\s+\S+/cornerRES\.lib\s+)res_\w+[ \t]*$", rf"\g<1>{RES_SECTION[corner]}",
                        text, "`.lib ...cornerRES.lib res_..`", str(deck))
    return with_params(text, params or {}, str(deck))


CAP_NAMES = ["ileak_a", "slt2_ron_ohm", "vth_rst_v", "cp_f", "vbl1_v", "vdin_rd2_v", "vdin_lat_v", "vbl_lat_v",
             "vdin_final_v", "vbo_lat_v", "alpha_inc", "alpha_lat", "alpha_bl", "inj_mv", "inj0_mv",
             "qslt2_fc", "qdin_fc", "t2_ns"]


def parse_cap(text, label="divider_cap"):
    """{name: value} of divider_cap.sp and its C_p table under 'cpv': [(V, F)]."""
    got = parse_names(text, CAP_NAMES)
    rows = table_rows(text, "cpv", 2, label, key=1)
    if len(rows) < 2 or any(c <= 0 for _, c in rows):
        raise SpiceError(f"{label}: the C_p table needs two or more positive points")
    got["cpv"] = sorted((v, c) for v, c in rows)
    if not (0 < got["alpha_inc"] < 1 and got["cp_f"] > 0 and got["slt2_ron_ohm"] > 0):
        raise SpiceError(f"{label}: alpha {got['alpha_inc']}, C_p {got['cp_f']}, R_on {got['slt2_ron_ohm']}")
    return got


def run_cap(corner, folder, params=None):
    return parse_cap(run_raw(deck_text(DECK_CAP, corner, params), Path(folder), kit=True), f"divider_cap {corner}")


# ---- candidate 1: the capacitive divider with reset ------------------------------------------------

# The array's wiring, from the extracted cap_2x8 (8 units of 7 um a group, 16 active and 26 dummy
# positions): 29.15 fF of each group's plate wiring to its own bottom plane (the same for both groups,
# so it cancels in the ratio), 3.3 fF of a group's top plates to the substrate, 33.5 fF of the bottom
# plane to the substrate. Scaled by units for a smaller array, the top plates' figure kept whole.
WIRE_PER_UNIT = 29.15e-15 / 8
TOP_PER_GROUP = 3.3e-15
BOTTOM_PER_POSITION = 33.5e-15 / 42
L_MIN = 0.45                     # um, the thick-oxide least length


@dataclass(frozen=True)
class CapDivider:
    units: int = 4               # a group
    unit_um: float = 7.0
    rep_um: float = 3.365        # replica, square (study() sizes it)
    w_reset: float = 0.6         # um, the tap's reset switch
    w_dummy: float = 0.3         # um, its dummy (0: none)
    w_reset_din: float = 0.3     # um, DIN's reset switch
    sa_w: float = 2.0            # um, the stand-in's gate
    sa_l: float = 1.0

    def __post_init__(self):
        _count(units=self.units)
        _positive(unit_um=self.unit_um, rep_um=self.rep_um, w_reset=self.w_reset,
                  w_reset_din=self.w_reset_din, sa_w=self.sa_w, sa_l=self.sa_l)
        if not (self.w_dummy == 0 or self.w_dummy > 0):
            raise ValueError(f"w_dummy = {self.w_dummy!r}: 0 or a positive width")

    @property
    def wire(self):
        return self.units * WIRE_PER_UNIT

    @property
    def top(self):
        return 2 * TOP_PER_GROUP

    @property
    def bottom(self):
        return self.units * BOTTOM_PER_POSITION

    def params(self):
        """divider_cap.sp's .params for this divider."""
        return {"units": self.units, "wrep": self.rep_um * 1e-6, "lrep": self.rep_um * 1e-6,
                "wrst": self.w_reset * 1e-6, "wdum": max(self.w_dummy, 0.3) * 1e-6,
                "dummy": 1 if self.w_dummy > 0 else 0, "wrd": self.w_reset_din * 1e-6,
                "cwire": self.wire, "ctop": self.top, "cbot": self.bottom}


def temp_of(corner):
    if corner not in bitline.CORNERS:
        raise ValueError(f"corner {corner!r}: one of {', '.join(bitline.CORNERS)}")
    return bitline.CORNERS[corner].temp


def cap_divider(div, corner, cp):
    """The hand figures of the capacitive divider at a corner, C_p (F) given: {ct, cb, crep, n, d, csum
    (F), alpha, err_pct (alpha against 0.5), load (F, on BL in read 2), sigma3_pct (unit mismatch)}."""
    _positive(cp=cp)
    m, t = mim(corner), temp_of(corner)
    cu, crep = m.cap(div.unit_um, div.unit_um, t), m.cap(div.rep_um, div.rep_um, t)
    ct = cb = div.units * cu
    n = ct + div.wire + crep
    d = cb + div.wire + cp
    csum = n + d
    alpha = n / csum
    su = m.sigma(div.unit_um, div.unit_um)
    sn = math.hypot(su * cu * math.sqrt(div.units), m.sigma(div.rep_um, div.rep_um) * crep) / n
    sd = su * cu * math.sqrt(div.units) / d
    return {"ct": ct, "cb": cb, "crep": crep, "n": n, "d": d, "csum": csum, "alpha": alpha,
            "err_pct": (alpha / 0.5 - 1) * 100, "load": n * d / csum + div.bottom,
            "sigma3_pct": 3 * (1 - alpha) * math.hypot(sn, sd) * 100}


def cp_hand(div, mos):
    """Hand C_p (F): the stand-in's inverted gate, the reset switch's drain overlap (off), the dummy's
    gate (on, both ends on the tap) and the top plates' wiring. Junctions are left out."""
    n, p = oxide("nmos", mos), oxide("pmos", mos)
    # without a dummy the deck keeps a W 0.3 um one held off: its two overlaps stay on the tap
    dummy = n.gate(div.w_dummy, L_MIN) if div.w_dummy > 0 else 2 * n.cov * 0.3
    return p.gate(div.sa_w, div.sa_l) + n.cov * div.w_reset + dummy + div.top


def injection_hand(div, mos, vdd, vth, csum):
    """The reset's step on the tap (V): half the switch's channel and its overlap's swing, less the
    dummy's whole channel and both overlaps."""
    _positive(vdd=vdd, vth=vth, csum=csum)
    if vth >= vdd:
        raise ValueError(f"vth {vth} V at or above vdd {vdd} V")
    n = oxide("nmos", mos)
    q = n.cox * div.w_reset * L_MIN * (vdd - vth) / 2 + n.cov * div.w_reset * vdd
    if div.w_dummy > 0:
        q -= n.cox * div.w_dummy * L_MIN * (vdd - vth) + 2 * n.cov * div.w_dummy * vdd
    return -q / csum


def replica_side(cp, corner="tt", grid=0.005):
    """The side (um) of the square cap_cmim whose capacitance at the corner is nearest cp (F), on the
    manufacturing grid and at least the kit's least MIM side and area."""
    from .. import tech
    _positive(cp=cp)
    m, t = mim(corner), temp_of(corner)
    lo, hi = 0.0, 100.0
    for _ in range(80):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if m.cap(mid, mid, t) < cp else (lo, mid)
    side = round(round(lo / grid) * grid, 6)
    best = min((side, round(side + grid, 6)), key=lambda s: abs(m.cap(s, s, t) - cp))
    least = max(tech.rule("Mim_a"), math.sqrt(tech.rule("Mim_f")))
    if best < least:
        raise ValueError(f"C_p {cp * 1e15:.2f} fF needs a {best} um MIM, under the kit's least {least:.3f} um")
    return best


def leak_droop(i_leak, csum, t_hold=T_HOLD):
    """The tap's move (V) over the hold from an off current i_leak (A, out of the tap)."""
    _positive(csum=csum, t_hold=t_hold)
    if not math.isfinite(i_leak):
        raise ValueError(f"i_leak = {i_leak!r}")
    return -i_leak * t_hold / csum


def cp_effective(table, v):
    """C_p (F) that a tap swinging from 0 to v (V) sees: the mean of the C_p(V) table over [0, v]."""
    vs, cs = np.array([x for x, _ in table]), np.array([c for _, c in table])
    if len(vs) < 2 or np.any(np.diff(vs) <= 0) or vs[0] > 1e-9:
        raise ValueError("C_p table: two or more rising voltages from 0 V")
    if not 0 < v <= vs[-1] + 1e-9:
        raise ValueError(f"tap voltage {v!r} V outside 0 to {vs[-1]:g} V")
    grid = np.linspace(0.0, v, 201)
    c = np.interp(grid, vs, cs)
    return float(np.sum((c[1:] + c[:-1]) / 2) * (grid[1] - grid[0]) / v)


def least_tap(cd):
    """alpha V_BL2 (V) of the lowest bitline at a corner: the low cell at s 0.85, alpha 0.5."""
    return 0.5 * cd.v_read("l", 0.85, I2)


# the planned timing: read 1 from RD1 to SLT1's opening, read 2 from RD2 to LAT
READ1, READ2 = T_SLT1 - T_RD1, T_LAT - T_RD2


def read_figures(cd, load):
    """Read 2 of the slowest cell with the divider's load on BL (bitline ODE): {t2 (s), residue_pct
    (on the divider input at LAT, below the final value)}."""
    t2 = float(bitline.read2(cd, cdiv=load, w=W_SLT, beta=I2 / I1, i2=I2))
    r = bitline.residue(cd, READ1, READ2, c1=C1, cdiv=load, w_top=W_SLT, beta=I2 / I1, i2=I2)
    return {"t2": t2, "residue_pct": r["div_pct"]}


def cap_study(div, data, spice):
    """Candidate 1 at each corner: {corner: {name: value}}. data: {corner: bitline.CornerData},
    spice: {corner: run_cap()} of this divider."""
    out = {}
    tt_inj = spice["tt"]["inj_mv"]
    for corner in CORNERS:
        cd, sp = data[corner], spice[corner]
        cells = {(st, s): 0.5 * cd.v_read(st, s, I2) for st, s in S_CELLS}
        mid = cap_divider(div, corner, cp_effective(sp["cpv"], cells[("h", 1.0)]))
        errs = [cap_divider(div, corner, cp_effective(sp["cpv"], v))["err_pct"] for v in cells.values()]
        tap = least_tap(cd)
        rd = read_figures(cd, mid["load"])
        fault = mid["d"] + div.bottom
        f = {"cp_f": cp_effective(sp["cpv"], cells[("h", 1.0)]),
             "cp_min_f": min(c for _, c in sp["cpv"]), "cp_max_f": max(c for _, c in sp["cpv"]),
             "csum_f": mid["csum"], "alpha": mid["alpha"],
             "corner_pct": mid["err_pct"],
             "bias_pct": max(abs(e - mid["err_pct"]) for e in errs),
             "mismatch3_pct": mid["sigma3_pct"],
             "leak_pct": abs(leak_droop(sp["ileak_a"], mid["csum"])) / tap * 100,
             "inj_mv": sp["inj_mv"], "inj_fixed_pct": abs(tt_inj) * 1e-3 / tap * 100,
             "inj_vary_pct": abs(sp["inj_mv"] - tt_inj) * 1e-3 / tap * 100,
             "residue_pct": rd["residue_pct"], "least_tap_v": tap,
             "load1_f": C1 + oxide("nmos", cd.corner.mos).cov * W_SLT, "load2_f": mid["load"],
             "t2_s": rd["t2"], "fault_alpha": 1.0, "fault_load_f": fault,
             "fault_t2_s": float(bitline.read2(cd, cdiv=fault, w=W_SLT, beta=I2 / I1, i2=I2))}
        f["alpha_pct"] = (abs(f["corner_pct"]) + f["bias_pct"] + f["leak_pct"] + f["inj_vary_pct"]
                          + f["mismatch3_pct"])
        f["total_pct"] = f["alpha_pct"] + f["residue_pct"]
        out[corner] = f
    # read 2 as the sequencer would set it for this load: the slowest corner, in half clock periods
    read2 = bitline.round_half(max(f["t2_s"] for f in out.values()), 0.5e-9)
    for corner, f in out.items():
        r = bitline.residue(data[corner], READ1, read2, c1=C1, cdiv=f["load2_f"], w_top=W_SLT,
                            beta=I2 / I1, i2=I2)
        f["read2_seq_s"] = read2
        f["residue_seq_pct"] = r["div_pct"]
        f["total_seq_pct"] = f["alpha_pct"] + r["div_pct"]
    return out


# array geometry, from the drawn cap_2x8 (7 um units): MIM pitch 7.94 um both ways, the bottom-plane
# ties 1.65 um past the outer MIM edges, the buses 3.19 um above and below the ring
MIM_GAP_UM, TIE_UM, BUS_UM = 0.94, 1.65, 3.19


def array_area(columns, rows, unit_um, extra_um=0.0):
    """um^2 of a cap_cmim array of `columns` x `rows` positions inside a ring of dummies (dummy columns
    between groups counted in `columns`), plus a strip extra_um wide beside it for a lone device."""
    _count(columns=columns, rows=rows)
    _positive(unit_um=unit_um)
    if not (extra_um >= 0 and math.isfinite(extra_um)):
        raise ValueError(f"extra_um = {extra_um!r}: 0 or more")
    pitch = unit_um + MIM_GAP_UM
    width = (columns + 1) * pitch + unit_um + 2 * TIE_UM
    height = (rows + 1) * pitch + unit_um + 2 * BUS_UM
    return (width + extra_um) * height


def cap_area(div):
    """Candidate 1: two groups in whole columns of two rows or more (A B | B A and a dummy column
    between the B columns), the replica in a strip beside the array."""
    if div.units % 2:
        raise ValueError(f"units = {div.units}: an even count a group (two columns each)")
    from .. import tech
    return array_area(5, div.units // 2, div.unit_um, div.rep_um + 2 * tech.rule("Mim_b"))


def corner_fixed_replica(div, corner, cp, cp_tt):
    """alpha against 0.5 (%) at a corner if the replica were a wiring capacitance of C_p(tt), which
    the kit's corners do not move (the alternative to a MIM replica)."""
    r = cap_divider(div, corner, cp)
    n = r["ct"] + div.wire + cp_tt
    return (n / (n + r["d"]) / 0.5 - 1) * 100


# ---- a linear RC network, for the checks and the resistive string ----------------------------------

def linear_settle(g, c, b, v0, node, tol=1e-3, t_max=100e-9, step=5e-12):
    """Time (s) after which node `node` of the network C dv/dt = b - G v stays within tol of its
    final value, from v0; G (S) and C (F) symmetric, C diagonal and positive."""
    g, c, b, v0 = (np.asarray(x, dtype=float) for x in (g, c, b, v0))
    n = len(b)
    if g.shape != (n, n) or c.shape != (n,) or v0.shape != (n,) or not 0 <= node < n:
        raise ValueError("G n x n, C, b and v0 of n, node inside")
    if np.any(c <= 0) or not np.allclose(g, g.T):
        raise ValueError("C must be positive and G symmetric")
    vf = np.linalg.solve(g, b)
    if not abs(vf[node]) > 0:
        raise ValueError("the node's final value is 0")
    s = 1 / np.sqrt(c)
    lam, q = np.linalg.eigh(s[:, None] * g * s[None, :])
    if np.any(lam <= 0):
        raise ValueError("the network is not stable")
    coef = q.T @ ((v0 - vf) / s)

    def dev(t):
        t = np.atleast_1d(t)
        return np.abs((s[node] * q[node]) @ (coef[:, None] * np.exp(-lam[:, None] * t[None, :]))) / abs(vf[node])

    times = np.arange(0.0, t_max + step, step)
    out = np.nonzero(dev(times) > tol)[0]
    if len(out) == 0:
        return 0.0
    k = out[-1]
    if k == len(times) - 1:
        raise ValueError(f"not settled to {tol:g} within {t_max * 1e9:g} ns")
    lo, hi = times[k], times[k + 1]
    for _ in range(40):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if dev(mid)[0] > tol else (lo, mid)
    return float(hi)


def bl_divider_settle(r_cell, c_bl, r_on, c_load, i1=I1, i2=I2, v_load0=0.0):
    """Read 2 of a resistor cell: BL from i1 r_cell, the load from v_load0 behind r_on, i2 on; time to
    0.1 % on the load."""
    _positive(r_cell=r_cell, c_bl=c_bl, r_on=r_on, c_load=c_load)
    g = np.array([[1 / r_cell + 1 / r_on, -1 / r_on], [-1 / r_on, 1 / r_on]])
    return linear_settle(g, [c_bl, c_load], [i2, 0.0], [i1 * r_cell, v_load0], 1)


# ---- candidate 2: the charge-domain ratio ------------------------------------------------------------

@dataclass(frozen=True)
class ChargeRatio:
    unit_um: float = 5.72        # 50 fF a unit
    n1: int = 4                  # C1
    nh: int = 2                  # the half-size capacitor
    w_az: float = 0.3            # um, the auto-zero switch on the charge node
    v_az: float = 1.0            # V, the auto-zeroed trip point (an ideal source in the bench)

    def __post_init__(self):
        _count(n1=self.n1, nh=self.nh)
        _positive(unit_um=self.unit_um, w_az=self.w_az, v_az=self.v_az)

    @property
    def scale(self):
        return (self.unit_um / 7.0) ** 2

    def wire(self, n):
        return n * WIRE_PER_UNIT * self.scale

    @property
    def top(self):
        return 2 * TOP_PER_GROUP

    def bottom(self, n):
        return n * BOTTOM_PER_POSITION * self.scale

    def params(self):
        return {"unit": self.unit_um * 1e-6, "n1": self.n1, "nh": self.nh, "waz": self.w_az * 1e-6,
                "vaz": self.v_az, "cwire1": self.wire(self.n1), "cwireh": self.wire(self.nh),
                "ctop": self.top, "cbota": self.bottom(self.n1), "cbotb": self.bottom(self.nh)}


def charge_ratio(ch, corner, cp):
    """The hand figures of the charge-domain ratio: {c1, ch, csum (F), alpha, err_pct, g1 (C1's
    share of the node: the attenuation), gh, sigma3_pct, load1, load2 (F on BL in each read)}."""
    _positive(cp=cp)
    m, t = mim(corner), temp_of(corner)
    cu = m.cap(ch.unit_um, ch.unit_um, t)
    c1, chh = ch.n1 * cu + ch.wire(ch.n1), ch.nh * cu + ch.wire(ch.nh)
    csum = c1 + chh + cp
    su = m.sigma(ch.unit_um, ch.unit_um) * cu
    s = math.hypot(su * math.sqrt(ch.n1) / c1, su * math.sqrt(ch.nh) / chh)
    alpha = chh / c1
    return {"c1": c1, "ch": chh, "csum": csum, "alpha": alpha, "err_pct": (alpha / 0.5 - 1) * 100,
            "g1": c1 / csum, "gh": chh / csum, "sigma3_pct": 3 * s * 100,
            "load1": c1 + ch.bottom(ch.n1), "load2": chh * (c1 + cp) / csum + ch.bottom(ch.nh)}


def az_injection_hand(ch, mos, vdd, vth, csum):
    """The auto-zero switch's step on the charge node (V) as it opens at the trip point: half its
    channel (gate overdrive over v_az) and its overlap's swing."""
    _positive(vdd=vdd, vth=vth, csum=csum)
    if vth + ch.v_az >= vdd:
        raise ValueError(f"the switch is not on: vth {vth} + v_az {ch.v_az} >= vdd {vdd}")
    n = oxide("nmos", mos)
    q = n.cox * ch.w_az * L_MIN * (vdd - ch.v_az - vth) / 2 + n.cov * ch.w_az * vdd
    return -q / csum


CHARGE_NAMES = ["ileak_a", "vth_az_v", "slt2_ron_ohm", "va1_v", "vb_rd2_v", "vb_lat_v", "vb_final_v", "g1",
                "gh", "alpha", "inj_az_mv",
                "dvx_mv", "qb_fc", "t2_ns"]


def parse_charge(text, label="divider_charge"):
    got = parse_names(text, CHARGE_NAMES)
    rows = table_rows(text, "cpv", 2, label, key=1)
    if len(rows) < 2 or any(c <= 0 for _, c in rows):
        raise SpiceError(f"{label}: the C_p table needs two or more positive points")
    got["cpv"] = sorted((v, c) for v, c in rows)
    if not (0 < got["g1"] < 1 and 0 < got["gh"] < 1):
        raise SpiceError(f"{label}: gains {got['g1']}, {got['gh']} outside 0 to 1")
    return got


def run_charge(corner, folder, params=None):
    return parse_charge(run_raw(deck_text(DECK_CHARGE, corner, params), Path(folder), kit=True),
                        f"divider_charge {corner}")


def cp_at(table, v):
    vs, cs = np.array([x for x, _ in table]), np.array([c for _, c in table])
    if not vs[0] - 1e-9 <= v <= vs[-1] + 1e-9:
        raise ValueError(f"node voltage {v!r} V outside {vs[0]:g} to {vs[-1]:g} V")
    return float(np.interp(v, vs, cs))


def charge_area(ch):
    """C1 | C_h | C1 in whole columns of n1 / 2 rows, inside a dummy ring."""
    if ch.n1 % 2 or ch.nh != ch.n1 // 2:
        raise ValueError("the area estimate takes C1 as two columns of n1 / 2 and C_h as one column")
    return array_area(3, ch.n1 // 2, ch.unit_um)


def charge_study(ch, data, spice, sa_offset_mv=1.5):
    """Candidate 2 at each corner: {corner: {name: value}}."""
    out = {}
    tt_inj = spice["tt"]["inj_az_mv"]
    for corner in CORNERS:
        cd, sp = data[corner], spice[corner]
        r = charge_ratio(ch, corner, cp_at(sp["cpv"], ch.v_az))
        tap = least_tap(cd)
        node = r["g1"] * tap                 # the node's move per alpha V_BL2, at the lowest bitline
        rd = read_figures(cd, r["load2"])
        out[corner] = {
            "cp_f": cp_at(sp["cpv"], ch.v_az), "csum_f": r["csum"], "alpha": r["alpha"],
            "g1": r["g1"], "corner_pct": r["err_pct"], "mismatch3_pct": r["sigma3_pct"],
            "offset_mv": sa_offset_mv / r["g1"],
            "leak_pct": abs(sp["ileak_a"]) * T_HOLD / r["csum"] / node * 100,
            "inj_mv": sp["inj_az_mv"], "inj_vary_pct": abs(sp["inj_az_mv"] - tt_inj) * 1e-3 / node * 100,
            "residue_pct": rd["residue_pct"], "load1_f": r["load1"], "load2_f": r["load2"],
            "load1_extra_f": r["load1"] - ch.n1 * mim(corner).cap(ch.unit_um, ch.unit_um, temp_of(corner)),
            "t2_s": rd["t2"]}
        # read 1 as section 4 takes it (C1 at 200 fF) with the ratio array's wiring and bottom plane
        out[corner]["t1_s"] = float(bitline.read1(cd, C1 + out[corner]["load1_extra_f"], W_SLT,
                                                  bitline.W_BOT, I2 / I1, I2))
        f = out[corner]
        # the auto-zero switch's injection is the sense amplifier's offset row in every candidate
        f["alpha_pct"] = abs(f["corner_pct"]) + f["mismatch3_pct"] + f["leak_pct"]
        f["total_pct"] = f["alpha_pct"] + f["residue_pct"]
    return out


# ---- candidate 3: a resistive string on the bitline --------------------------------------------------

@dataclass(frozen=True)
class Rppd:
    """The kit's rppd at a corner: R = rsh L / (W + dw) (1 + tc1 dT + tc2 dT^2) + 2 rz (1 + tc1rc dT),
    rz = rzspec / W; each end carries cax a + cpx p to the substrate."""
    rsh: float
    dw: float                    # um, the subcircuit's weff offset and the card's xw
    tc1: float
    tc2: float
    tc1rc: float
    rzspec: float                # ohm um
    lhead: float                 # um
    cax: float                   # F/um^2
    cpx: float                   # F/um
    tnom: float

    def r(self, w, l, temp):
        _positive(w=w, l=l)
        dt = temp - self.tnom
        return (self.rsh * l / (w + self.dw) * (1 + self.tc1 * dt + self.tc2 * dt * dt)
                + 2 * self.rzspec / w * (1 + self.tc1rc * dt))

    def c_end(self, w, l):
        _positive(w=w, l=l)
        return self.cax * 0.5 * (l + self.lhead) * w + self.cpx * (l + self.lhead + w)


def rppd(corner, pdk_root=None):
    if corner not in RES_SECTION:
        raise ValueError(f"corner {corner!r}: one of {', '.join(RES_SECTION)}")
    folder = _kit(pdk_root)
    path = folder / "cornerRES.lib"
    rsh = _param(_section(path.read_text(), RES_SECTION[corner], path), "rsh_rppd", path)
    path = folder / "resistors_mod.lib"
    text = path.read_text()
    sub = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends", text, re.M | re.S | re.I)
    card = re.search(r"^\.model\s+res_rppd\s+r3_cmc\b(.*?)(?=^\.model|^\.ends|\Z)", text, re.M | re.S | re.I)
    if not sub or not card:
        raise ValueError(f"{path}: no .subckt rppd or .model res_rppd r3_cmc")
    s, c = sub.group(1), card.group(1)
    if "rsh=rsh_rppd" not in c.replace(" ", "") or "rc=rz" not in c.replace(" ", ""):
        raise ValueError(f"{path}: res_rppd's rsh or rc is not what this reads (rsh=rsh_rppd, rc=rz)")
    weff = re.findall(r"weff\s*=\s*w\s*\+\s*([0-9.eE+-]+)", s)
    if len(weff) != 1:
        raise ValueError(f"{path}: rppd's weff is not w + X")
    # the card's own xw adds to the subcircuit's weff; R3's TNOM defaults to 27 C
    tnom = _field(c, "tnom", path) if re.search(r"\btnom\s*=", c, re.I) else 27.0
    return Rppd(rsh, float(weff[0]) * 1e6 + _field(c, "xw", path), _field(c, "tc1", path),
                _field(c, "tc2", path), _field(c, "tc1rc", path), _field(s, "rzspec", path) * 1e6,
                _field(s, "lhead", path) * 1e6, _field(s, "cax", path),
                _field(s, "cpx", path), tnom)


@dataclass(frozen=True)
class ResString:
    units: int = 16
    w_um: float = 2.0
    l_um: float = 20.0
    wiring_f: float = 105e-15    # the drawn rstring_rppd16's wiring (docs/primitives.md)
    area_um2: float = 1437.0     # rstring_rppd16 as drawn
    sigma_unit: float = 0.259e-2  # one unit, 200 seeds of the kit's mismatch (docs/primitives.md)

    def __post_init__(self):
        _count(units=self.units)
        if self.units % 2:
            raise ValueError(f"units = {self.units}: even, tapped at the half")
        _positive(w_um=self.w_um, l_um=self.l_um, wiring_f=self.wiring_f, area_um2=self.area_um2,
                  sigma_unit=self.sigma_unit)


def string_r(rs, corner):
    return rs.units * rppd(corner).r(rs.w_um, rs.l_um, temp_of(corner))


def loading_pct(r_cell, r_string, r_on):
    """V_BL2 with the string on BL against V_BL2 without it, % (negative)."""
    _positive(r_cell=r_cell, r_string=r_string, r_on=r_on)
    return -r_cell / (r_cell + r_string + r_on) * 100


def string_network(rs, corner, r_cell, r_on, c_bl, c_tap):
    """(G, C) of BL, the string's 15 inner nodes and its top (BOT at VSS): each unit's two ends carry
    the kit's body capacitance, the wiring spread over the nodes, c_tap at the half."""
    k = rppd(corner)
    ru = k.r(rs.w_um, rs.l_um, temp_of(corner))
    ce = k.c_end(rs.w_um, rs.l_um)
    n = rs.units + 1                          # BL, top, the inner nodes (BOT left out)
    g = np.zeros((n, n))
    c = np.zeros(n)

    def link(a, b, cond):
        g[a, a] += cond
        if b is not None:
            g[b, b] += cond
            g[a, b] -= cond
            g[b, a] -= cond

    link(0, None, 1 / r_cell)
    link(0, 1, 1 / r_on)
    c[0] = c_bl
    for u in range(rs.units):
        a, b = 1 + u, (2 + u if u < rs.units - 1 else None)
        link(a, b, 1 / ru)
        c[a] += ce
        if b is not None:
            c[b] += ce
    c[1:] += rs.wiring_f / (rs.units + 1)
    c[1 + rs.units // 2] += c_tap
    return g, c


def string_settle(rs, corner, r_cell, r_on, c_bl, c_tap, i1=I1, i2=I2):
    """Read 2 of a resistor cell with the string on BL: time to 0.1 % on the tap (s)."""
    g, c = string_network(rs, corner, r_cell, r_on, c_bl, c_tap)
    v0 = np.zeros(len(c))
    v0[0] = i1 * r_cell
    b = np.zeros(len(c))
    b[0] = i2
    return linear_settle(g, c, b, v0, 1 + rs.units // 2)


RES_NAMES = ["rstring_ohm", "load_h_pct", "load_l_pct", "ratio_h", "alpha_h", "alpha_l", "vdin_lat_v", "t2_ns"]


def run_res(corner, folder, params=None):
    return parse_names(run_raw(deck_text(DECK_RES, corner, params), Path(folder), kit=True), RES_NAMES)


def res_study(rs, data, ron, c_tap):
    """Candidate 3 at each corner: the loading of each of the six cells, its mean (centred) and its
    spread (what stays), the string's current and the tap's settling for the slowest cell."""
    out = {}
    for corner in CORNERS:
        cd = data[corner]
        rd = string_r(rs, corner)
        loads = {(st, s): loading_pct(cd.v_read(st, s, I2) / I2, rd, ron[corner]) for st, s in S_CELLS}
        vals = list(loads.values())
        mean = (max(vals) + min(vals)) / 2
        r_slow = cd.v_read("h", 1.15, I2) / I2
        out[corner] = {
            "rstring_ohm": rd, "load_h_pct": loads[("h", 1.0)], "load_l_pct": loads[("l", 1.0)],
            "load_mean_pct": mean, "load_spread_pct": (max(vals) - min(vals)) / 2,
            "mismatch3_pct": 3 * rs.sigma_unit / math.sqrt(rs.units) * 100,
            "current_ua": I2 * r_slow / (r_slow + rd + ron[corner]) * 1e6,
            "t2_s": string_settle(rs, corner, r_slow, ron[corner], C_BL, c_tap)}
        f = out[corner]
        f["alpha_pct"] = f["total_pct"] = f["load_spread_pct"] + f["mismatch3_pct"]
    return out


# ---- candidate 4: the compensated rhigh string (review F6), for the record ---------------------------

# rstring_rhigh16c as drawn and signed off (docs/primitives.md): the tap 12 ns after a step against 0.5,
# the string's resistance and its area
RHIGH_12NS_PCT = {"tt": -79.70, "slow_hot": -78.13, "fast_cold": -80.72}
RHIGH_R = {"tt": 1.769e6, "slow_hot": 1.758e6, "fast_cold": 1.544e6}
RHIGH_AREA_UM2 = 11456.0
RHIGH_UNIT = (2.3e-6, 180e-6, 1.7, 178.1)     # rhigh W, L (m); its paired cap_cmim (um)


def rhigh_ladder_pct(corner="tt"):
    """The paired string's tap 12 ns after a step by the ladder (kulref/analysis/ladder.py), % against
    0.5: 16 series MIM units with the rhigh bodies' shunt at each inner node."""
    w, l, cw, cl = RHIGH_UNIT
    c = mim(corner).cap(cw, cl, temp_of(corner))
    return (ladder.tap_ratio(16, ladder.rhigh_node_shunt(w, l) / c, 8) / 0.5 - 1) * 100


def rhigh_study(data, ron):
    out = {}
    for corner in CORNERS:
        cd = data[corner]
        loads = [loading_pct(cd.v_read(st, s, I2) / I2, RHIGH_R[corner], ron[corner]) for st, s in S_CELLS]
        out[corner] = {"t12_pct": RHIGH_12NS_PCT[corner], "ladder_pct": rhigh_ladder_pct(corner),
                       "load_spread_pct": (max(loads) - min(loads)) / 2,
                       "load_mean_pct": (max(loads) + min(loads)) / 2,
                       "current_ua": cd.v_read("h", 1.15, I2) / RHIGH_R[corner] * 1e6}
    return out


def worst(values):
    """(key, value) of the largest magnitude in {key: value}."""
    if not values:
        raise ValueError("no values")
    for k, v in values.items():
        if not (isinstance(v, (int, float)) and math.isfinite(v)):
            raise ValueError(f"{k}: {v!r} is not a finite number")
    k = max(values, key=lambda x: abs(values[x]))
    return k, values[k]


# ---- the checks: each hand figure against its ngspice run at tt ------------------------------------

# (kind, tolerance): 'rel' |hand / spice - 1|, 'abs' |hand - spice|
LIMITS = {
    "cap_cp": ("rel", 0.15), "cap_alpha": ("abs", 2e-4), "cap_alpha_dev": ("rel", 0.10),
    "cap_alpha_corner": ("rel", 0.10),
    "cap_charge": ("rel", 0.05), "cap_settle": ("rel", 0.10), "cap_injection": ("rel", 0.30),
    "charge_alpha": ("abs", 1e-3), "charge_g1": ("rel", 0.02), "charge_signal": ("rel", 0.05),
    "charge_charge": ("rel", 0.05), "charge_settle": ("rel", 0.10), "charge_injection": ("rel", 0.30),
    "res_r": ("rel", 0.01), "res_load_h": ("rel", 0.02), "res_load_l": ("rel", 0.02),
    "res_settle": ("rel", 0.10), "rhigh_12ns": ("rel", 0.25),
}
DUMMY_LIMIT = 0.1     # the dummy must leave under a tenth of the undummied step


def deviation(kind, hand, spice):
    if kind == "rel":
        if spice == 0:
            return math.inf
        return hand / spice - 1
    if kind == "abs":
        return hand - spice
    raise ValueError(f"kind {kind!r}: rel or abs")


def check_failures_of(name, hand, spice):
    """[message] when the check `name` of LIMITS is not finite or past its tolerance, else []."""
    kind, tol = LIMITS[name]
    if not (math.isfinite(hand) and math.isfinite(spice)):
        return [f"{name}: not finite ({hand!r}, {spice!r})"]
    d = deviation(kind, hand, spice)
    if not abs(d) <= tol:
        return [f"{name}: hand {hand:.6g}, ngspice {spice:.6g} ({kind} {d:+.4g}, limit {tol:g})"]
    return []


def check_failures(checks):
    """[message] for every check in LIMITS that is missing, not finite or past its tolerance;
    checks: {name: (hand, spice)}."""
    failed = []
    for name in LIMITS:
        if name not in checks:
            failed.append(f"{name}: missing")
        else:
            failed += check_failures_of(name, *checks[name])
    return failed


class CheckError(RuntimeError):
    """A hand figure disagrees with its ngspice check."""


def cap_checks(div, folder):
    """The capacitive divider at tt against divider_cap.sp: the design, a replica 5 um a side (so
    that alpha is visibly off 0.5) and the reset switch alone (W 0.3 um, no dummy)."""
    runs = {"design": div, "replica5": replace(div, rep_um=5.0),
            "nodummy": replace(div, w_reset=0.3, w_dummy=0)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        fut = {k: pool.submit(run_cap, "tt", Path(folder) / k, d.params()) for k, d in runs.items()}
        fut["slow_hot"] = pool.submit(run_cap, "slow_hot", Path(folder) / "slow_hot", div.params())
        got = {k: f.result() for k, f in fut.items()}
    g, c = got["design"], {}
    sh = cap_divider(div, "slow_hot", got["slow_hot"]["cp_f"])
    c["cap_alpha_corner"] = (sh["alpha"] - 0.5, got["slow_hot"]["alpha_inc"] - 0.5)
    c["cap_cp"] = (cp_hand(div, "tt"), g["cp_f"])
    hand = cap_divider(div, "tt", g["cp_f"])
    c["cap_alpha"] = (hand["alpha"], g["alpha_inc"])
    r5 = cap_divider(runs["replica5"], "tt", got["replica5"]["cp_f"])
    c["cap_alpha_dev"] = (r5["alpha"] - 0.5, got["replica5"]["alpha_inc"] - 0.5)
    dv = g["vdin_lat_v"] - g["vdin_rd2_v"]
    c["cap_charge"] = (hand["load"] * dv * 1e15, g["qdin_fc"])
    c["cap_settle"] = (bl_divider_settle(3.76e3, C_BL, g["slt2_ron_ohm"], hand["load"], I1, I2,
                                         g["vdin_rd2_v"]) * 1e9, g["t2_ns"])
    nd = got["nodummy"]
    c["cap_injection"] = (injection_hand(runs["nodummy"], "tt", 3.3, nd["vth_rst_v"],
                                         cap_divider(runs["nodummy"], "tt", nd["cp_f"])["csum"]) * 1e3,
                          nd["inj_mv"])
    extra = {"dummy_ratio": abs(g["inj_mv"] / nd["inj_mv"]), "inj_design_mv": g["inj_mv"],
             "inj_nodummy_mv": nd["inj_mv"], "qslt2_fc": g["qslt2_fc"]}
    return c, extra, got


def charge_checks(ch, folder):
    g = run_charge("tt", Path(folder) / "charge", ch.params())
    cp = cp_at(g["cpv"], ch.v_az)
    r = charge_ratio(ch, "tt", cp)
    c = {"charge_alpha": (r["alpha"], g["alpha"]), "charge_g1": (r["g1"], g["g1"]),
         "charge_signal": ((r["gh"] * g["vb_lat_v"] - r["g1"] * g["va1_v"]) * 1e3, g["dvx_mv"] - g["inj_az_mv"]),
         "charge_charge": (r["load2"] * (g["vb_lat_v"] - g["vb_rd2_v"]) * 1e15, g["qb_fc"]),
         "charge_settle": (bl_divider_settle(3.76e3, C_BL, g["slt2_ron_ohm"], r["load2"], I1, I2, g["vb_rd2_v"]) * 1e9,
                           g["t2_ns"]),
         "charge_injection": (az_injection_hand(ch, "tt", 3.3, g["vth_az_v"], r["csum"]) * 1e3, g["inj_az_mv"])}
    return c, g


def res_checks(rs, folder, ron):
    g = run_res("tt", Path(folder) / "res")
    rd = string_r(rs, "tt")
    c_tap = oxide("pmos", "tt").gate(2.0, 1.0)
    c = {"res_r": (rd, g["rstring_ohm"]),
         "res_load_h": (loading_pct(3.76e3, rd, ron), g["load_h_pct"]),
         "res_load_l": (loading_pct(1.95e3, rd, ron), g["load_l_pct"]),
         "res_settle": (string_settle(rs, "tt", 3.76e3, ron, C_BL, c_tap) * 1e9, g["t2_ns"])}
    return c, g


def rhigh_checks(folder):
    from ..sweep import sweep
    got = sweep("cstring", Path(folder) / "cstring")
    return {"rhigh_12ns": (rhigh_ladder_pct("tt"), got["a_12ns_pct"])}, got


def run_checks(div, ch, rs, folder=RUNS / "checks"):
    """Every check at tt: {name: (hand, spice)}, extra figures; raises CheckError past a limit."""
    c1, extra, _ = cap_checks(div, Path(folder) / "cap")
    c2, g2 = charge_checks(ch, folder)
    c3, g3 = res_checks(rs, folder, g2["slt2_ron_ohm"])
    c4, _ = rhigh_checks(folder)
    checks = {**c1, **c2, **c3, **c4}
    failed = check_failures(checks)
    if extra["dummy_ratio"] > DUMMY_LIMIT:
        failed.append(f"dummy: the design's step is {extra['dummy_ratio']:.3f} of the undummied one, "
                      f"limit {DUMMY_LIMIT:g}")
    if failed:
        raise CheckError("; ".join(failed))
    return checks, {**extra, "res_istring_ua": g3["vdin_lat_v"] / g3["rstring_ohm"] * 1e6}


# ---- the study ---------------------------------------------------------------------------------------

UNIT_OPTIONS = (4, 6, 8)


def _run_corners(run, params, folder, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        fut = {c: pool.submit(run, c, Path(folder) / c, params) for c in CORNERS}
        return {c: f.result() for c, f in fut.items()}


def study(rt_tables=None, folder=RUNS, jobs=2):
    """Every candidate at the three corners, the sizing of candidate 1 and the checks at tt."""
    from . import access
    start = time.time()
    folder = Path(folder)
    if rt_tables is None:
        rt_tables = access.sweep_corners(tuple(bitline.CORNERS[c].mos for c in CORNERS), folder / "rt", jobs=jobs)
    data = bitline.characterise(folder=folder / "bitline", rt=rt_tables, jobs=jobs)

    # the replica: C_p at tt over the mid cell's swing
    first = run_cap("tt", folder / "cap" / "size", CapDivider().params())
    cp_tt = cp_effective(first["cpv"], 0.5 * data["tt"].v_read("h", 1.0, I2))
    div = CapDivider(rep_um=replica_side(cp_tt))
    st = {"data": data, "div": div, "cp_tt": cp_tt, "options": {}}
    for units in UNIT_OPTIONS:
        d = replace(div, units=units)
        spice = _run_corners(run_cap, d.params(), folder / "cap" / f"u{units}", jobs)
        st["options"][units] = {"div": d, "spice": spice, "study": cap_study(d, data, spice),
                                "area": cap_area(d),
                                "fixed": {c: corner_fixed_replica(d, c, cp_effective(
                                    spice[c]["cpv"], 0.5 * data[c].v_read("h", 1.0, I2)), cp_tt)
                                    for c in CORNERS}}
    st["cap"] = st["options"][div.units]
    bare = _run_corners(run_cap, replace(div, w_reset=0.3, w_dummy=0).params(), folder / "cap" / "nodummy", jobs)
    st["nodummy"] = {c: bare[c]["inj_mv"] for c in CORNERS}
    ron = {c: st["cap"]["spice"][c]["slt2_ron_ohm"] for c in CORNERS}
    st["ron"] = ron

    ch = ChargeRatio()
    cspice = _run_corners(run_charge, ch.params(), folder / "charge", jobs)
    st["charge"] = {"ch": ch, "spice": cspice, "study": charge_study(ch, data, cspice), "area": charge_area(ch)}

    rs = ResString()
    st["res"] = {"rs": rs, "study": res_study(rs, data, ron, oxide("pmos", "tt").gate(2.0, 1.0))}
    st["rhigh"] = rhigh_study(data, ron)
    st["checks"], st["check_extra"] = run_checks(div, ch, rs, folder / "checks")
    st["runtime"] = time.time() - start
    return st


def figures(st):
    """{name: value} of the study, in print order (units in the names)."""
    f = {"cp_tt_ff": st["cp_tt"] * 1e15, "replica_um": st["div"].rep_um, "units": st["div"].units,
         "w_reset_um": st["div"].w_reset, "w_dummy_um": st["div"].w_dummy}

    def put(prefix, values):
        for k, v in values.items():
            if k.endswith("_f"):
                f[f"{prefix}_{k[:-2]}_ff"] = v * 1e15
            elif k.endswith("_s"):
                f[f"{prefix}_{k[:-2]}_ns"] = v * 1e9
            else:
                f[f"{prefix}_{k}"] = v

    for units, o in st["options"].items():
        f[f"cap{units}_area_um2"] = o["area"]
        for c in CORNERS:
            put(f"cap{units}_{c}", o["study"][c])
            f[f"cap{units}_{c}_fixed_replica_pct"] = o["fixed"][c]
    f["charge_area_um2"] = st["charge"]["area"]
    for c in CORNERS:
        put(f"charge_{c}", st["charge"]["study"][c])
        put(f"res_{c}", st["res"]["study"][c])
        put(f"rhigh_{c}", st["rhigh"][c])
    for name, (hand, spice) in st["checks"].items():
        f[f"check_{name}_hand"], f[f"check_{name}_spice"] = hand, spice
        f[f"check_{name}_dev"] = deviation(LIMITS[name][0], hand, spice)
    for c in CORNERS:
        f[f"cap_nodummy_{c}_inj_mv"] = st["nodummy"][c]
    for k, v in st["check_extra"].items():
        f[f"check_{k}"] = v
    return f


# ---- the report ----------------------------------------------------------------------------------------

def _pct(x, d=3):
    return f"{x:+.{d}f}"


def budget_effect(rows, alpha_pct):
    """[(code, alpha mV at the target, at alpha_pct, RSS, left (mV))] for section 5's rows with the
    alpha term scaled from ALPHA_TARGET_PCT to alpha_pct."""
    out = []
    for band, _, _, b in rows:
        a = b.alpha_mv * alpha_pct / ALPHA_TARGET_PCT
        rss = math.sqrt(max(b.rss_mv ** 2 - b.alpha_mv ** 2 + a * a, 0.0))
        out.append((band.code, b.alpha_mv, a, rss, b.left_mv + b.rss_mv - rss))
    return out


def report(st, f, budget_rows=None, number=6, command="kulref.analysis.divider.report_section"):
    n = number
    div, o = st["div"], st["cap"]
    s1, s2, s3, s4 = o["study"], st["charge"]["study"], st["res"]["study"], st["rhigh"]
    ch, rs = st["charge"]["ch"], st["res"]["rs"]
    k1, w1 = worst({c: s1[c]["alpha_pct"] for c in CORNERS})
    kr, wr = worst({c: s1[c]["total_pct"] for c in CORNERS})
    k2, w2 = worst({c: s2[c]["alpha_pct"] for c in CORNERS})
    k3, w3 = worst({c: s3[c]["alpha_pct"] for c in CORNERS})
    kc, wc = worst({c: s1[c]["corner_pct"] for c in CORNERS})
    nodummy_vary = max(abs(st["nodummy"][c] - st["nodummy"]["tt"]) * 1e-3 / s1[c]["least_tap_v"] * 100
                       for c in CORNERS)
    ff = lambda x: f"{x * 1e15:.1f}"
    ns = lambda x: f"{x * 1e9:.2f}"
    out = [
        "",
        f"## {n}. The divider study",
        "",
        f"Generated by `{command} (python3 -m kulref.analysis --report)` ({st['runtime']:.0f} s). The "
        "sense amplifier compares V_BL1 on C1 with alpha V_BL2, and the divider has to produce alpha "
        "V_BL2 within one read. Four ways of doing it were compared at the three corners (tt, slow_hot, "
        "fast_cold as in section 4) and at the planned timing of section 4.5: the reset and the bitline "
        "discharge released at 0, RD1 at 4 ns, SLT1 open at 17 ns, RD2 (I2 on, SLT2 closed) at 19 ns, "
        f"LAT at 28 ns, with I1 = {I1 * 1e6:.1f} uA and I2 = {I2 * 1e6:.0f} uA. The hand figures take "
        "their constants from the kit's model files: the MIM's area and perimeter capacitance, its "
        "temperature coefficients and its mismatch (cornerCAP.lib, capacitors_mod.lib, "
        "capacitors_mod_mismatch.lib), the thick-oxide devices' oxide and overlap (sg13g2_moshv_parm.lib, "
        "cornerMOShv.lib) and rppd's sheet and head resistance (cornerRES.lib, resistors_mod.lib). Three "
        "device figures have no hand form, so they are simulated at each corner: the tap's non-MIM "
        "capacitance against bias, the off currents at the tap and the reset's charge injection "
        "(benches/own/divider_cap.sp and divider_charge.sp, schematic, kit devices). Settling is the "
        "read-2 ODE of section 4.4 for the slowest cell (high, s 1.15) with each candidate's load on BL. "
        f"Section {n}.5 holds every hand figure against an ngspice run at tt.",
        "",
        f"**The choice is the capacitive divider with reset (candidate 1), {div.units} units a group.** "
        f"Its alpha terms add up to {w1:.2f} % at {k1}, above the design target of {ALPHA_TARGET_PCT:g} % "
        "(architecture section 7). With the read-2 residue at LAT, which the alpha_error row also sees, "
        f"the figure is {wr:.2f} % at {kr}, inside the row's 1 %. Most of it is one term, C_p against the "
        f"MIM corner ({_pct(wc, 2)} % at {kc}). Section {n}.1 shows the ways to the target. The other three "
        "candidates are kept below with their numbers.",
        "",
        "| candidate | alpha terms at the worst corner (%) | read-2 load on BL at slow_hot | "
        "read-2 settling at slow_hot (ns) | area (um^2) | planted fault | verdict |",
        "|---|---|---|---|---|---|---|",
        f"| 1. capacitive divider with reset, {div.units} + {div.units} units | {w1:.2f} ({k1}) | "
        f"{ff(s1['slow_hot']['load2_f'])} fF | {ns(s1['slow_hot']['t2_s'])} | {o['area']:.0f} | "
        "alpha 1 (the tap follows DIN) | chosen |",
        f"| 2. charge-domain ratio at the amplifier's input, C1 {ch.n1} and C_h {ch.nh} units | {w2:.2f} "
        f"({k2}), and the offset x {1 / s2['slow_hot']['g1']:.2f} | {ff(s2['slow_hot']['load2_f'])} fF | "
        f"{ns(s2['slow_hot']['t2_s'])} | {st['charge']['area']:.0f} | the charge node tied to B, every cell "
        "reads alike | rejected |",
        f"| 3. rppd string on BL, {rs.units} units of {rs.w_um:g} um x {rs.l_um:g} um | {w3:.2f} ({k3}) | "
        f"{s3['slow_hot']['rstring_ohm'] / 1e3:.1f} kohm | {ns(s3['slow_hot']['t2_s'])} | {rs.area_um2:.0f} | "
        "alpha 8/15 or 7/15 (+/-6.7 %) | rejected |",
        f"| 4. compensated rhigh string (review F6) | {s4['tt']['t12_pct']:.1f} at 12 ns (tt) | "
        f"{RHIGH_R['slow_hot'] / 1e6:.2f} Mohm | not settled | {RHIGH_AREA_UM2:.0f} | +/-6.7 % at DC | "
        "rejected |",
        "",
        "The alpha terms are added as magnitudes, the systematic terms of each corner with the unit "
        "mismatch at 3 sigma, as the alpha_error row takes them (3 sigma about the mean). The read-2 "
        "residue is left out of them, because section 5 budgets it as a term of its own.",
    ]

    # 1
    sp_tt = o["spice"]["tt"]
    out += [
        "",
        f"### {n}.1. Candidate 1: the capacitive divider with reset",
        "",
        "C_t runs from the divider input DIN to the tap BO and C_b from the tap to VSS. Both are groups "
        "of 7 um x 7 um cap_cmim units in one common-centroid array with a dummy ring, and the tap is "
        "on the top plates of both groups. C_t's bottom plates are on DIN and C_b's on VSS, so the "
        "bottom plane's capacitance to the substrate hangs on driven nodes. While BLDIS is high, "
        "the reset holds the tap and DIN at VSS. From its release at 0, the tap is alpha times the change "
        "of DIN, and SLT2 connects DIN to BL in read 2. C_p is everything on the tap that is not MIM. A replica "
        "cap_cmim from DIN to the tap centres its nominal value, so alpha = (C_t + C_rep) / (C_t + "
        "C_rep + C_b + C_p). The plate wiring of each group to its own bottom plane is the same on "
        f"both sides ({div.wire * 1e15:.1f} fF a group, scaled from the extracted cap_2x8) and cancels.",
        "",
        "| part | size | why |",
        "|---|---|---|",
        f"| C_t, C_b | {div.units} cap_cmim units of {div.unit_um:g} um x {div.unit_um:g} um each "
        f"({div.units * mim('tt').cap(div.unit_um, div.unit_um, temp_of('tt')) * 1e15:.1f} fF a group at tt) | "
        "the first cut (the options below) |",
        f"| replica C_rep, DIN to tap | cap_cmim {div.rep_um:g} um x {div.rep_um:g} um "
        f"({mim('tt').cap(div.rep_um, div.rep_um, 27) * 1e15:.2f} fF at tt) | C_p at tt, averaged over "
        "the mid cell's swing |",
        f"| tap reset | sg13_hv_nmos W {div.w_reset:g} um, L {L_MIN:g} um, tap to VSS, gate BLDIS | with "
        "its dummy, the injection's varying part is under the target |",
        f"| tap reset dummy | sg13_hv_nmos W {div.w_dummy:g} um, L {L_MIN:g} um, source and drain on the "
        "tap, gate on BLDIS inverted | takes back the switch's half of the channel and its overlap |",
        f"| DIN reset | sg13_hv_nmos W {div.w_reset_din:g} um, L {L_MIN:g} um, DIN to VSS, gate BLDIS | "
        "SLT2 drives DIN afterwards, so its injection never reaches the ratio |",
        f"| SLT2 | sg13_hv_nmos W {W_SLT:g} um, L {L_MIN:g} um, BL to DIN | R_on at V_BL2 = 0.752 V: "
        + " / ".join(f"{st['ron'][c]:.0f}" for c in CORNERS) + " ohm (tt / slow_hot / fast_cold) |",
        f"| SA input stand-in | sg13_hv_pmos W {div.sa_w:g} um, L {div.sa_l:g} um, gate on the tap, "
        "source, drain and body on VDD | inverted through the read |",
        "",
        f"C_p is {st['cp_tt'] * 1e15:.2f} fF at tt. Of this, {div.top * 1e15:.1f} fF is the top plates' "
        "wiring to the substrate (cap_2x8's extracted 3.3 fF a group, kept whole for the smaller array) "
        f"and {(st['cp_tt'] - div.top) * 1e15:.2f} fF the devices: the stand-in's gate, the reset's "
        "drain and the dummy's gate (the hand figure of the devices and the wiring, "
        f"{st['checks']['cap_cp'][0] * 1e15:.2f} fF, leaves out the junctions). It is "
        + " and ".join(f"{s1[c]['cp_f'] * 1e15:.2f} fF at {c}" for c in CORNERS[1:]) +
        ". Over the tap's bias from 0 to 0.45 V it moves by "
        + ", ".join(f"{(s1[c]['cp_max_f'] - s1[c]['cp_min_f']) * 1e15:.2f} fF" for c in CORNERS) +
        " (tt, slow_hot, fast_cold). Without the dummy, a W 0.3 um reset alone puts "
        + " / ".join(f"{st['nodummy'][c]:.2f}" for c in CORNERS) +
        f" mV on the tap. Its varying part is then {nodummy_vary:.3f} % of the lowest alpha V_BL2, against "
        f"the target of {INJ_TARGET_PCT:g} %. The design's switch and dummy leave "
        f"{st['check_extra']['dummy_ratio'] * 100:.1f} % of the step at tt.",
        "",
        "Alpha error terms, % of alpha (lowest alpha V_BL2: the low cell at s 0.85):",
        "",
        "| term | " + " | ".join(CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
    ]
    rows1 = [
        ("C_p against the MIM corner, systematic (the replica moves with the MIM, C_p does not)", "corner_pct", True),
        ("C_p against bias, the largest change over the six cells (h, l; s 0.85, 1, 1.15)", "bias_pct", False),
        ("unit mismatch, 3 sigma (kit: 1 % um over the square root of the area)", "mismatch3_pct", False),
        (f"leakage at the tap over {T_HOLD * 1e9:.0f} ns, of the lowest alpha V_BL2", "leak_pct", False),
        ("reset injection, fixed part (the step at tt), of the lowest alpha V_BL2", "inj_fixed_pct", False),
        ("reset injection, varying part (against tt)", "inj_vary_pct", False),
        (f"loading: read-2 residue on DIN at LAT ({READ2 * 1e9:.0f} ns after RD2), one-signed", "residue_pct", False),
    ]
    for label, key, signed in rows1:
        out.append(f"| {label} | " + " | ".join((_pct(s1[c][key]) if signed else f"{s1[c][key]:.4f}")
                                                for c in CORNERS) + " |")
    out.append("| **alpha terms, the sum of the magnitudes (the fixed injection and the residue left out)** | " +
               " | ".join(f"**{s1[c]['alpha_pct']:.3f}**" for c in CORNERS) + " |")
    out.append("| with the residue, as the alpha_error row sees it | " +
               " | ".join(f"{s1[c]['total_pct']:.3f}" for c in CORNERS) + " |")
    out += [
        "",
        "The fixed part of the injection is a step of "
        + " / ".join(f"{s1[c]['inj_mv']:.3f}" for c in CORNERS) +
        " mV on the tap, the same in every read and small beside the margin. The leakage is "
        + " / ".join(f"{o['spice'][c]['ileak_a']:.2g}" for c in CORNERS) +
        " A at the tap (0.3 V), far below anything the read sees. The lowest alpha V_BL2 is "
        + " / ".join(f"{s1[c]['least_tap_v']:.3f}" for c in CORNERS) + " V.",
        "",
        "| bitline | " + " | ".join(CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
        "| read 1: what the divider adds to C1 on BL (SLT2 open: its drain overlap, without its junction) | "
        + " | ".join(f"{(s1[c]['load1_f'] - C1) * 1e15:.1f} fF" for c in CORNERS) + " |",
        "| read 2: load on BL, (C_t + C_rep) in series with (C_b + C_p), plus C_t's bottom plane "
        f"({div.bottom * 1e15:.1f} fF) | " + " | ".join(f"{ff(s1[c]['load2_f'])} fF" for c in CORNERS) + " |",
        "| read 2: settling to 0.1 %, slowest cell (ODE) | "
        + " | ".join(f"{ns(s1[c]['t2_s'])} ns" for c in CORNERS) + " |",
        f"| read 2 as the sequencer sets it (the slowest corner in half periods) and the residue then | "
        + " | ".join(f"{ns(s1[c]['read2_seq_s'])} ns, {s1[c]['residue_seq_pct']:.3f} %" for c in CORNERS) + " |",
        "| planted fault (one C_t unit's top plate shorted to its bottom plate): alpha | "
        + " | ".join("1 (+100 %)" for _ in CORNERS) + " |",
        "| planted fault: read-2 load and settling | "
        + " | ".join(f"{ff(s1[c]['fault_load_f'])} fF, {ns(s1[c]['fault_t2_s'])} ns" for c in CORNERS) + " |",
        "",
        f"At slow_hot read 2 needs {ns(s1['slow_hot']['t2_s'])} ns, against the {READ2 * 1e9:.0f} ns from RD2 to "
        f"LAT in the planned timing, which leaves {s1['slow_hot']['residue_pct']:.3f} % at LAT. LAT half a period "
        f"later ({(T_RD2 + s1['slow_hot']['read2_seq_s']) * 1e9:g} ns) brings it under 0.1 %. The planted "
        "fault is caught by the alpha row whatever the corner: with C_t shorted the tap follows DIN.",
        "",
        "The unit count trades the MIM-corner term and the mismatch against the bitline load and read "
        "2's length. The same replica and switches were used for every count. 'Wiring replica' is the corner "
        "term if the replica were a metal capacitance of C_p(tt) that the kit's corners do not move, "
        "like C_p's own wiring. Its silicon variation is not modelled here.",
        "",
        "| units a group | area (um^2) | MIM-corner term slow_hot / fast_cold (%) | wiring replica instead (%) | "
        "mismatch 3 sigma (%) | alpha terms, worst corner (%) | read-2 load slow_hot (fF) | read 2 (sequencer) | "
        "with the residue at that read 2 (%) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for units, op in st["options"].items():
        s = op["study"]
        ka, wa = worst({c: s[c]["alpha_pct"] for c in CORNERS})
        kw, ww = worst({c: s[c]["total_seq_pct"] for c in CORNERS})
        out.append(f"| {units} | {op['area']:.0f} | {_pct(s['slow_hot']['corner_pct'])} / "
                   f"{_pct(s['fast_cold']['corner_pct'])} | {_pct(op['fixed']['slow_hot'])} / "
                   f"{_pct(op['fixed']['fast_cold'])} | {s['tt']['mismatch3_pct']:.3f} | {wa:.3f} ({ka}) | "
                   f"{ff(s['slow_hot']['load2_f'])} | {ns(s['slow_hot']['read2_seq_s'])} ns | "
                   f"{ww:.3f} ({kw}) |")
    out += [
        "",
        "The area is an estimate from cap_2x8 as drawn: the MIM pitch (7.94 um for 7 um units), the "
        "bottom plane's ties and the buses, with the replica in a strip beside the array. It leaves out "
        "the split of the bottom plane between DIN and VSS, and the switches. A longer read 2 moves the "
        "sequencer's total of section 4.5 by the same amount.",
    ]
    meets = [u for u, op in st["options"].items()
             if worst({c: op["study"][c]["alpha_pct"] for c in CORNERS})[1] <= ALPHA_TARGET_PCT]
    if meets:
        u = meets[0]
        op = st["options"][u]
        out += ["", f"Groups of {u} units are the fewest that meet the {ALPHA_TARGET_PCT:g} % target. They need read 2 at "
                f"{ns(op['study']['slow_hot']['read2_seq_s'])} ns, "
                f"{(op['study']['slow_hot']['read2_seq_s'] - READ2) * 1e9:.1f} ns more than the planned timing, "
                f"and {op['area'] - o['area']:.0f} um^2 more than {div.units} units."]
    else:
        out += ["", f"No unit count up to {max(st['options'])} meets the {ALPHA_TARGET_PCT:g} % target."]
    if budget_rows:
        eff = budget_effect(budget_rows, w1)
        out += [
            "",
            f"Section 5's budget with the alpha term at {w1:.2f} % in place of {ALPHA_TARGET_PCT:g} % "
            "(the term scaled, the RSS recomputed):",
            "",
            "| code | alpha at the target (mV) | alpha at this figure (mV) | RSS (mV) | left (mV) |",
            "|---|---|---|---|---|",
        ]
        out += [f"| {code} | {a0:.2f} | {a1:.2f} | {rss:.2f} | {left:+.2f} |" for code, a0, a1, rss, left in eff]
        out += ["", "Every band keeps a positive remainder." if all(x[4] > 0 for x in eff)
                else "A band goes short: the unit count or the replica above must change first."]

    # 2
    out += [
        "",
        f"### {n}.2. Candidate 2: the charge-domain ratio at the sense amplifier's input",
        "",
        f"C1 ({ch.n1} units of {ch.unit_um:g} um x {ch.unit_um:g} um, "
        f"{ch.n1 * mim('tt').cap(ch.unit_um, ch.unit_um, 27) * 1e15:.0f} fF) and a half-size capacitor C_h "
        f"({ch.nh} units) both have their top plates on one auto-zeroed node X, the amplifier's input. "
        "C1's bottom plate A follows BL through SLT1 in read 1, and C_h's bottom plate B is held at VSS. "
        "The auto-zero is released at the end of read 1, with A at V_BL1. A is then grounded, which moves X by "
        "-g1 V_BL1, and in read 2 B follows BL to V_BL2, which moves X by +g_h V_BL2. At LAT, X has moved by "
        "g1 (alpha V_BL2 - V_BL1) with alpha = C_h / C1. C_p on X only scales the "
        "signal by g1 = C1 / (C1 + C_h + C_p). SLT1's injection on A never reaches X's decision, because A "
        "is grounded afterwards. The ratio is the sampling instant, so the auto-zero has to be released "
        "at the end of read 1. This is not review D1's failure (there the stored state was one the inputs never "
        "returned to), because here X returns to its auto-zeroed value exactly at the decision "
        "threshold. The release does fall inside the enable-to-data path.",
        "",
        "| switch | between | closed | opens / closes |",
        "|---|---|---|---|",
        "| AZ (sg13_hv_nmos W 0.3 um) | X and the trip point | through the discharge and read 1 | opens at 17 ns, the end of read 1 |",
        "| SLT1 (W 4 um) | BL and A | through read 1 | opens at 17.5 ns |",
        "| G_A (W 1 um) | A and VSS | open until read 1 ends | closes at 18 ns |",
        "| G_B (W 1 um) | B and VSS | through the discharge and read 1 | opens at 18.5 ns |",
        "| SLT2 (W 4 um) | BL and B | open until RD2 | closes at 19 ns with I2 |",
        "",
        "| figure | " + " | ".join(CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
        "| alpha against 0.5, systematic (C1 and C_h of the same unit) | "
        + " | ".join(_pct(s2[c]["corner_pct"]) + " %" for c in CORNERS) + " |",
        "| unit mismatch, 3 sigma | " + " | ".join(f"{s2[c]['mismatch3_pct']:.3f} %" for c in CORNERS) + " |",
        f"| leakage at X over {T_HOLD * 1e9:.0f} ns | " + " | ".join(f"{s2[c]['leak_pct']:.4f} %" for c in CORNERS) + " |",
        "| loading: read-2 residue on B at LAT | " + " | ".join(f"{s2[c]['residue_pct']:.4f} %" for c in CORNERS) + " |",
        "| **alpha terms, sum (the residue left out)** | " + " | ".join(f"**{s2[c]['alpha_pct']:.3f} %**" for c in CORNERS) + " |",
        "| attenuation g1 = C1 / (C1 + C_h + C_p) | " + " | ".join(f"{s2[c]['g1']:.3f}" for c in CORNERS) + " |",
        "| the SA offset target 1.5 mV referred to the margin (1.5 mV / g1) | "
        + " | ".join(f"{s2[c]['offset_mv']:.2f} mV" for c in CORNERS) + " |",
        "| C_p on X (stand-in, AZ switch, wiring) | " + " | ".join(f"{ff(s2[c]['cp_f'])} fF" for c in CORNERS) + " |",
        "| AZ release injection on X (the amplifier's own offset row) | "
        + " | ".join(f"{s2[c]['inj_mv']:.2f} mV" for c in CORNERS) + " |",
        "| read 1: load on BL besides C1 (wiring and bottom plane) | "
        + " | ".join(f"{ff(s2[c]['load1_extra_f'])} fF" for c in CORNERS) + " |",
        "| read 1 settling with that, slowest cell | " + " | ".join(f"{ns(s2[c]['t1_s'])} ns" for c in CORNERS) + " |",
        "| read 2: load on BL, C_h in series with (C1 + C_p) | " + " | ".join(f"{ff(s2[c]['load2_f'])} fF" for c in CORNERS) + " |",
        "| read 2 settling, slowest cell | " + " | ".join(f"{ns(s2[c]['t2_s'])} ns" for c in CORNERS) + " |",
        "",
        f"Area: {st['charge']['area']:.0f} um^2 for C1 and C_h in one array (C1 | C_h | C1), in place of C1's own "
        "array. Planted fault: one C_h unit shorted ties X to B, and every cell then reads alike. Rejected "
        "for three reasons. The half-size capacitor's mismatch alone is "
        f"{s2['tt']['mismatch3_pct']:.2f} % at 3 sigma, and reaching 0.3 % needs C_h near 200 fF, which puts "
        "C1 at 400 fF, at the edge of the 420 fF that read 1 allows. The attenuation raises the "
        f"amplifier's offset referred to the margin by x {1 / s2['slow_hot']['g1']:.2f}. The auto-zero "
        "moves into the read.",
    ]
    big = ChargeRatio(unit_um=7.0)
    rb = charge_ratio(big, "tt", s2["tt"]["cp_f"])
    out += ["", f"With C1 of 300 fF (the same scheme on {big.n1} and {big.nh} units of 7 um), the mismatch would be "
            f"{rb['sigma3_pct']:.2f} % at 3 sigma and g1 {rb['g1']:.3f} at tt (hand figures)."]

    # 3
    out += [
        "",
        f"### {n}.3. Candidate 3: a resistive string on the bitline",
        "",
        f"An rppd string of {rs.units} units of {rs.w_um:g} um x {rs.l_um:g} um (rstring_rppd16, "
        f"{s3['tt']['rstring_ohm'] / 1e3:.1f} kohm at tt) on BL through SLT2, tapped at the half. It settles "
        "as fast as the bitline does, but in read 2 it draws current from BL. The read source's I2 is "
        "shared between the string and the cell, so V_BL2 falls by R_cell / (R_cell + R_string + R_on). "
        "That depends on the cell's resistance, so it differs by state and by scale, and only its mean "
        "can be centred. A follower in front of the string removes the loading, but its offset is not "
        "auto-zeroed. The library's largest input pair (pair_n64, 64 um^2 of gate) is 3.76 mV at 3 sigma "
        f"(slow_hot), {3.76e-3 / (2 * s1['fast_cold']['least_tap_v']) * 100:.1f} % of the lowest V_BL2, "
        "and the follower draws the string's current from its own supply.",
        "",
        "| figure | " + " | ".join(CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
        "| string resistance (kit: sheet and head resistance, temperature) | "
        + " | ".join(f"{s3[c]['rstring_ohm'] / 1e3:.2f} kohm" for c in CORNERS) + " |",
        "| V_BL2 moved by the string, high cell / low cell (s 1) | "
        + " | ".join(f"{s3[c]['load_h_pct']:.2f} / {s3[c]['load_l_pct']:.2f} %" for c in CORNERS) + " |",
        "| the mean over the six cells (centred by the beta table) | "
        + " | ".join(f"{s3[c]['load_mean_pct']:.2f} %" for c in CORNERS) + " |",
        "| the spread about it (stays) | " + " | ".join(f"{s3[c]['load_spread_pct']:.3f} %" for c in CORNERS) + " |",
        f"| unit mismatch, 3 sigma ({rs.sigma_unit * 100:.3f} % a unit, docs/primitives.md) | "
        + " | ".join(f"{s3[c]['mismatch3_pct']:.3f} %" for c in CORNERS) + " |",
        "| **alpha terms, sum** | " + " | ".join(f"**{s3[c]['alpha_pct']:.3f} %**" for c in CORNERS) + " |",
        "| the string's current in read 2, slowest cell (taken from I2) | "
        + " | ".join(f"{s3[c]['current_ua']:.1f} uA" for c in CORNERS) + " |",
        "| read 2: the tap to 0.1 %, slowest cell as a resistor (linear network, C_BL 196 fF) | "
        + " | ".join(f"{ns(s3[c]['t2_s'])} ns" for c in CORNERS) + " |",
        "",
        "Planted fault: one unit shorted moves the tap to 8/15 or 7/15 (+/-6.7 %), caught by the alpha row. "
        "Rejected. The loading's spread is already above the whole alpha target, and a string "
        "long enough to shrink it (1 Mohm for 0.1 %) cannot settle in the read, which is candidate 4.",
    ]

    # 4
    out += [
        "",
        f"### {n}.4. Candidate 4: the compensated rhigh string, for the record",
        "",
        "rstring_rhigh16c (review F6, docs/primitives.md): 16 rhigh units of 2.3 um x 180 um, each paired "
        "with a cap_cmim of 1.7 um x 178.1 um. The tap 12 ns after a step is set by the capacitive "
        "ladder, and the rhigh bodies' capacitance to the substrate loads each of its nodes.",
        "",
        "| figure | " + " | ".join(CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
        "| tap 12 ns after a step, against 0.5 (the `string` bench, signed off) | "
        + " | ".join(f"{s4[c]['t12_pct']:.2f} %" for c in CORNERS) + " |",
        "| the ladder (kulref/analysis/ladder.py, the kit's rhigh and MIM) | "
        + " | ".join(f"{s4[c]['ladder_pct']:.1f} %" for c in CORNERS) + " |",
        "| loading of BL at DC, the spread over the six cells | "
        + " | ".join(f"{s4[c]['load_spread_pct']:.3f} %" for c in CORNERS) + " |",
        "| current in read 2, slowest cell | " + " | ".join(f"{s4[c]['current_ua']:.2f} uA" for c in CORNERS) + " |",
        "",
        f"Area {RHIGH_AREA_UM2:.0f} um^2. One unit shorted moves the DC tap by +/-6.7 %. Rejected: the ratio "
        "at the latch is the ladder's, not the resistors'.",
    ]

    # 5
    out += [
        "",
        f"### {n}.5. Checks against ngspice",
        "",
        "Each hand figure against its ngspice run (schematic, kit devices, tt unless the row says "
        "otherwise; the bitline a resistor "
        "of 3.76 kohm with 196 fF, ideal current steps I1 then I2). 'rel' is hand / ngspice - 1 and 'abs' "
        "is hand - ngspice. tests/test_divider_study.py holds the same checks.",
        "",
        "| check | deck | hand | ngspice | deviation | limit |",
        "|---|---|---|---|---|---|",
    ]
    labels = {
        "cap_cp": ("C_p, fF (hand: inverted gate, overlaps, wiring)", "divider_cap.sp", 1e15),
        "cap_alpha": ("alpha, the design (ngspice: incremental from RD2 to LAT)", "divider_cap.sp", 1),
        "cap_alpha_dev": ("alpha - 0.5, replica 5 um a side", "divider_cap.sp", 1),
        "cap_alpha_corner": ("alpha - 0.5, the design at slow_hot (the MIM-corner term)", "divider_cap.sp", 1),
        "cap_charge": ("charge into the divider in read 2, fC", "divider_cap.sp", 1),
        "cap_settle": ("read 2 to 0.1 % on DIN, ns (hand: linear two-node network)", "divider_cap.sp", 1),
        "cap_injection": ("reset step on the tap, W 0.3 um, no dummy, mV", "divider_cap.sp", 1),
        "charge_alpha": ("alpha = g_h / g1", "divider_charge.sp", 1),
        "charge_g1": ("attenuation g1", "divider_charge.sp", 1),
        "charge_signal": ("X at LAT less the AZ step, mV", "divider_charge.sp", 1),
        "charge_charge": ("charge into B in read 2, fC", "divider_charge.sp", 1),
        "charge_settle": ("read 2 to 0.1 % on B, ns", "divider_charge.sp", 1),
        "charge_injection": ("AZ release step on X, mV", "divider_charge.sp", 1),
        "res_r": ("string resistance, ohm", "divider_res.sp", 1),
        "res_load_h": ("V_BL2 moved, 3.76 kohm cell, %", "divider_res.sp", 1),
        "res_load_l": ("V_BL2 moved, 1.95 kohm cell, %", "divider_res.sp", 1),
        "res_settle": ("tap to 0.1 %, ns (hand: linear network of the string)", "divider_res.sp", 1),
        "rhigh_12ns": ("rhigh16c-like string at 12 ns, % (design a)", "compensated_string.sp", 1),
    }
    for name, (label, deck, scale) in labels.items():
        hand, spice = st["checks"][name]
        kind, tol = LIMITS[name]
        dev = deviation(kind, hand, spice)
        out.append(f"| {label} | {deck} | {hand * scale:.6g} | {spice * scale:.6g} | "
                   f"{kind} {dev:+.2e} | {tol:g} |" if kind == "abs" else
                   f"| {label} | {deck} | {hand * scale:.6g} | {spice * scale:.6g} | "
                   f"{kind} {dev:+.4f} | {tol:g} |")
    ex = st["check_extra"]
    out += [
        "",
        f"The design's dummy leaves {ex['inj_design_mv']:.4f} mV of the undummied {ex['inj_nodummy_mv']:.3f} mV "
        f"(limit {DUMMY_LIMIT * 100:g} %). SLT2 takes {ex['qslt2_fc']:.1f} fC from BL in read 2, and its own gate "
        "supplies the rest of the charge into the divider. Not checked against a second simulation: the "
        "off currents (ngspice op at each corner, used directly), and the wiring figures taken from the "
        "extracted cap_2x8.",
        "",
    ]
    return out


def report_section(rt_tables=None, budget_rows=None, folder=RUNS, number=6):
    """For kulref/analysis/sections.py: ([markdown lines of section `number`], {name: value})."""
    st = study(rt_tables, folder)
    f = figures(st)
    return report(st, f, budget_rows, number), f


def fmt(v):
    return f"{v:.6g}" if isinstance(v, float) else str(v)


def main(argv=None):
    import argparse
    p = argparse.ArgumentParser(prog="python3 -m kulref.analysis.divider", description=__doc__.splitlines()[0])
    p.add_argument("--report", help="write the markdown section here")
    args = p.parse_args(argv)
    try:
        st = study()
    except (SpiceError, CheckError, ValueError, FileNotFoundError) as err:
        print(f"kulref.analysis.divider: {err}", file=sys.stderr)
        return 1
    f = figures(st)
    for name, value in f.items():
        print(f"{name} = {fmt(value)}")
    if args.report:
        Path(args.report).write_text("\n".join(report(st, f, None)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
