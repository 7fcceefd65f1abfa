"""The bitline and the read-time budget (architecture sections 6.2, 6.5 and 6.8; later review D3, D5).

Paper: "A Nondestructive Self-Reference Scheme for Spin-Transfer Torque Random Access Memory (STT-RAM)",
Chen et al., DATE 2010. A read forces I1 and then I2 = beta I1 into the bitline (Section III-A); each
read is a current into the cell (MTJ + access device) in parallel with the bitline's capacitance, so it
settles with tau = (R_cell + R_T) C_total, and what is left unsettled at the sense instant is one-signed
and cell-dependent (section 7 of the architecture budgets it).

    python3 -m kulref.analysis.bitline [--beta 2.13] [--i2 200e-6] [--s 1.15] [--w-bot 1] [--clock 500e6]
                                       [--wl-lead 2e-9] [--sa 2e-9] [--pitch 2] [--report FILE]

prints `name = value` lines: C_BL of the 127 unselected cells (ngspice AC, 10 MHz) at the read voltages
of each corner, the wire term (capacitance per length read from the kit's technology LEF), the read
source's output capacitance, SLT1's on-resistance against width, the settling times of both reads (an
ODE in numpy over the cell's nonlinear I-V), the read-time budget against 40 ns, and three checks
against second simulations (127 explicit cells against one m = 127 instance, a current step against
the AC figure, the ODE against an ngspice transient of the same network). It exits non-zero on any
failed run, missing or garbled ngspice line, or failed check.

ngspice decks (benches/own/): cbl_ac.sp (C_BL, C_src), bl_dc.sp (R_on, the access device below
60 uA), cbl_explicit.sp, cbl_step.sp, bl_settle.sp; R_T(I) from 60 to 220 uA comes from
kulref.analysis.access (rt_access.sp). One ngspice thread a run, at most three runs at once, each in
its own folder under build/analysis/bitline/. report_section() gives docs/analysis.md its section
and the residue of each BSEL code (kulref/analysis/sections.py); residue() is the error budget's.
"""

import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..sweep import (ROOT, SpiceError, grid_index, parse as parse_names, run_raw, sub_once, table_rows,
                     with_params)
from . import access
from .law import resistance_array

# ---- the specification's corners and the design's cell -------------------------------------------


@dataclass(frozen=True)
class Corner:
    name: str      # the specification's name
    mos: str       # the cornerMOShv.lib section, without mos_
    vdd: float     # V, also the word line and the switches' gates
    temp: float    # C


CORNERS = {c.name: c for c in (Corner("tt", "tt", 3.3, 27), Corner("slow_hot", "ss", 3.0, 125),
                               Corner("fast_cold", "ff", 3.6, -40))}
MTJ = {"h": (2500.0, 600.0), "l": (1220.0, 10.0)}   # state: (R0, dRmax) ohm, the design's cell
IMAX = 200e-6                 # A
N_CELLS = 128                 # cells on the bitline, 127 unselected
BETA = 2.13                   # the paper's Table I; the BSEL table will give one a band
I2 = 200e-6                   # A, the top of the I2 window (architecture section 3, point 4)
S_SLOW = 1.15                 # the slowest cell: high state at the top of the spread
TOL = 1e-3                    # settled: within 0.1 % of the final value
WIDTHS = (0.3, 0.6, 1.0, 1.6, 2.0, 4.0, 8.0)    # um, the switches of bl_dc.sp
RON_LIMIT = 750.0             # ohm, the top switch at slow_hot (architecture section 6.2)
W_BOT = 1.0                   # um, the bottom-plate switch (first cut, see the report)
C1_TABLE = (100e-15, 150e-15, 200e-15, 250e-15, 300e-15, 400e-15)
CDIV_TABLE = (100e-15, 170e-15, 250e-15, 350e-15, 500e-15, 700e-15)
C1_DESIGN, CDIV_DESIGN = 200e-15, 170e-15

# the ngspice decks and their grids
DECK_AC = Path("benches/own/cbl_ac.sp")
DECK_DC = Path("benches/own/bl_dc.sp")
DECK_EXPLICIT = Path("benches/own/cbl_explicit.sp")
DECK_STEP = Path("benches/own/cbl_step.sp")
DECK_SETTLE = Path("benches/own/bl_settle.sp")
AC_V = tuple(round(0.025 * k, 6) for k in range(33))     # V, cbl_ac.sp biases
RON_V = tuple(round(0.05 * k, 6) for k in range(17))     # V, bl_dc.sp node voltages
IV_I = tuple(round(1e-6 * k, 12) for k in range(65))     # A, bl_dc.sp access-device currents
SEAM = 60e-6                                             # A, below it bl_dc.sp, from it rt_access.sp
RUNS = ROOT / "build" / "analysis" / "bitline"
JOBS = 3                                                 # ngspice runs at once

LEF = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")   # under PDK_ROOT


# ---- deck text -----------------------------------------------------------------------------------

def corner_text(deck, corner):
    """The deck's text with its .lib corner, .temp and vdd lines set to `corner` (a CORNERS name)."""
    if corner not in CORNERS:
        raise ValueError(f"corner {corner!r}: one of {', '.join(CORNERS)}")
    c = CORNERS[corner]
    text = (ROOT / deck).read_text()
    text = sub_once(r"^(\.lib\s+\S+/cornerMOShv\.lib\s+)mos_\w+[ \t]*$", rf"\g<1>mos_{c.mos}", text,
                     "`.lib ...cornerMOShv.lib mos_..`", deck)
    text = sub_once(r"^\.temp\s+\S+[ \t]*$", f".temp {c.temp:g}", text, "`.temp`", deck)
    return sub_once(r"^(\.param\s+vdd=)\S+", rf"\g<1>{c.vdd:g}", text, "`.param vdd=`", deck)


# ---- strict readers of the decks' tables ---------------------------------------------------------

@dataclass
class AcTable:
    """cbl_ac.sp at one corner: C(V) of the bitline's 127 unselected cells and of the mirror groups."""
    corner: str
    v: np.ndarray       # V
    cbl: np.ndarray     # F
    ci2: np.ndarray     # F, the I2 group (28 units)
    ci1: np.ndarray     # F, the I1 group (13 units)
    ii2: np.ndarray     # A, the I2 group's drain current at that drain voltage
    vg: float           # V, the mirror's gate bias
    iunit: float        # A, the reference unit's current


def parse_ac(text, corner="?"):
    label = f"cbl_ac {corner}"
    head = parse_names(text, ["vg_v", "iunit_ua"])
    table = np.full((len(AC_V), 4), np.nan)
    for v, cbl, ci2, ci1, ii2 in table_rows(text, "cac", 5, label):
        k = grid_index(AC_V, v, "bias", label, 1e-6)
        if not np.isnan(table[k, 0]):
            raise SpiceError(f"{label}: bias {v} V printed twice")
        if min(cbl, ci2, ci1) <= 0 or ii2 <= 0:
            raise SpiceError(f"{label}: bias {v} V: a capacitance or current is not positive")
        table[k] = cbl, ci2, ci1, ii2
    if np.isnan(table).any():
        raise SpiceError(f"{label}: {int(np.isnan(table[:, 0]).sum())} bias points missing")
    return AcTable(corner, np.array(AC_V), table[:, 0], table[:, 1], table[:, 2], table[:, 3],
                   head["vg_v"], head["iunit_ua"] * 1e-6)


@dataclass
class DcTable:
    """bl_dc.sp at one corner: R_on[V, W] of the switches, V_DS(I) of the access device below 65 uA."""
    corner: str
    ron: np.ndarray     # ohm, [node voltage RON_V, width WIDTHS]
    iv_i: np.ndarray    # A
    iv_v: np.ndarray    # V


def parse_dc(text, corner="?"):
    label = f"bl_dc {corner}"
    ron = np.full((len(RON_V), len(WIDTHS)), np.nan)
    for v, w, r in table_rows(text, "ron", 3, label):
        i, j = grid_index(RON_V, v, "node voltage", label, 1e-6), grid_index(WIDTHS, w, "width", label, 1e-6)
        if not np.isnan(ron[i, j]):
            raise SpiceError(f"{label}: R_on at {v} V, {w} um printed twice")
        if r <= 0:
            raise SpiceError(f"{label}: R_on at {v} V, {w} um is {r}, not positive")
        ron[i, j] = r
    if np.isnan(ron).any():
        raise SpiceError(f"{label}: {int(np.isnan(ron).sum())} R_on points missing")
    vds = np.full(len(IV_I), np.nan)
    for i, v in table_rows(text, "iv", 2, label):
        k = grid_index(IV_I, i, "current", label, 1e-10)
        if not np.isnan(vds[k]):
            raise SpiceError(f"{label}: access current {i} A printed twice")
        vds[k] = v
    if np.isnan(vds).any():
        raise SpiceError(f"{label}: {int(np.isnan(vds).sum())} access-device points missing")
    if vds[0] != 0 or np.any(np.diff(vds) <= 0):
        raise SpiceError(f"{label}: the access device's V_DS does not rise from 0 with the current")
    return DcTable(corner, ron, np.array(IV_I), vds)


# ---- one corner's characterisation ---------------------------------------------------------------

class CornerData:
    """Everything the settling needs at one corner: the cell's I-V, C_BL(V), C_src(V), R_on(W, V)."""

    def __init__(self, corner, rt, ac, dc, wire_f):
        self.corner = CORNERS[corner]
        self.name = corner
        self.rt, self.ac, self.dc, self.wire_f = rt, ac, dc, wire_f
        c = self.corner
        # V_DS(I) of the access device: bl_dc.sp below SEAM, rt_access.sp from SEAM to 220 uA; the two
        # runs of the same device must agree where they overlap (60, 62, 64 uA)
        hi_i = np.array(access.CURRENTS)
        hi_v = rt.vds_at(c.temp, c.vdd, hi_i)
        for k, i in enumerate(hi_i):
            if i <= dc.iv_i[-1] + 1e-12:
                lo = np.interp(i, dc.iv_i, dc.iv_v)
                if abs(lo - hi_v[k]) > 2e-6 + 1e-4 * hi_v[k]:
                    raise SpiceError(f"{corner}: access device V_DS at {i * 1e6:g} uA is {lo:.7g} V in "
                                     f"bl_dc.sp and {hi_v[k]:.7g} V in rt_access.sp")
        keep = dc.iv_i < SEAM - 1e-12
        self.i_grid = np.concatenate([dc.iv_i[keep], hi_i])
        self.vds_grid = np.concatenate([dc.iv_v[keep], hi_v])

    def vcell_grid(self, state, s):
        """V(I) of the selected cell on self.i_grid: I s R(I) + V_DS(I), in V; strictly rising."""
        r0, dr = MTJ[state]
        v = self.i_grid * resistance_array(r0, dr, IMAX, self.i_grid, s) + self.vds_grid
        if np.any(np.diff(v) <= 0):
            raise ValueError(f"{self.name}: cell {state} s={s}: V(I) does not rise with I")
        return v

    def v_read(self, state, s, current):
        """Bitline voltage of a settled read, V (the ODE's own final value: the same table)."""
        if not 0 <= current <= self.i_grid[-1]:
            raise ValueError(f"read current {current!r} A outside 0 to {self.i_grid[-1]:g} A")
        return float(np.interp(current, self.i_grid, self.vcell_grid(state, s)))

    def c_bl(self, v):
        """C of the 127 unselected cells at bitline voltage v (F, ngspice AC), without the wire."""
        return _interp_checked(v, self.ac.v, self.ac.cbl, "bitline voltage")

    def c_src(self, group, v):
        """Output capacitance of the mirror group `i1` (13 units) or `i2` (28 units) at drain voltage v."""
        table = {"i1": self.ac.ci1, "i2": self.ac.ci2}[group]
        return _interp_checked(v, self.ac.v, table, "drain voltage")

    def ron(self, w_um, v):
        """On-resistance (ohm) of an sg13_hv_nmos switch of width w_um (one of WIDTHS), L 0.45 um,
        gate at the corner's VDD, both ends at v."""
        j = _width_index(w_um)
        return _interp_checked(v, np.array(RON_V), self.dc.ron[:, j], "switch node voltage")


def _width_index(w_um):
    for j, w in enumerate(WIDTHS):
        if math.isclose(w, w_um, rel_tol=0, abs_tol=1e-9):
            return j
    raise ValueError(f"switch width {w_um!r} um: one of the widths bl_dc.sp simulates, {WIDTHS}")


def _interp_checked(v, grid, values, what):
    v = np.asarray(v, dtype=float)
    if np.any(v < grid[0] - 1e-9) or np.any(v > grid[-1] + 1e-9):
        raise ValueError(f"{what} {np.min(v):.4g} to {np.max(v):.4g} V outside the simulated "
                         f"{grid[0]:g} to {grid[-1]:g} V")
    out = np.interp(v, grid, values)
    return float(out) if out.ndim == 0 else out


# ---- the wire --------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Wire:
    layer: str
    width_um: float
    pitch_um: float          # cell pitch along the bitline
    cells: int
    cpersq: float            # F/um^2, the LEF's CAPACITANCE CPERSQDIST
    edge: float              # F/um, the LEF's EDGECAPACITANCE (one edge)
    source: str

    @property
    def per_um(self):
        """F/um: area under the width plus both edges (the LEF's to-ground model)."""
        return self.width_um * self.cpersq + 2 * self.edge

    @property
    def length_um(self):
        return self.cells * self.pitch_um

    @property
    def cap(self):
        return self.per_um * self.length_um


def wire(layer="Metal2", pitch_um=2.0, cells=N_CELLS, width_um=None, pdk_root=None):
    """The bitline wire from the kit's technology LEF (read now, never retyped): `layer` at `width_um`
    (default: the LEF's WIDTH, the layer's minimum), `cells` x `pitch_um` long."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / LEF
    if not path.is_file():
        raise FileNotFoundError(f"{path}: the kit's technology LEF is missing (PDK_ROOT={root})")
    text = path.read_text()
    m = re.search(rf"^LAYER\s+{re.escape(layer)}\s*$(.*?)^END\s+{re.escape(layer)}\s*$", text, re.M | re.S)
    if not m:
        raise ValueError(f"{path}: no LAYER {layer} ... END {layer} block")
    block = m.group(1)

    def one(pattern, what):
        found = re.findall(pattern, block, re.M)
        if len(found) != 1:
            raise ValueError(f"{path}: LAYER {layer}: expected one {what}, found {len(found)}")
        value = float(found[0])
        if not value > 0:
            raise ValueError(f"{path}: LAYER {layer}: {what} = {value}")
        return value

    lef_width = one(r"^\s*WIDTH\s+([0-9.eE+-]+)\s*;", "WIDTH")
    cpersq = one(r"^\s*CAPACITANCE\s+CPERSQDIST\s+([0-9.eE+-]+)\s*;", "CAPACITANCE CPERSQDIST") * 1e-12
    edge = one(r"^\s*EDGECAPACITANCE\s+([0-9.eE+-]+)\s*;", "EDGECAPACITANCE") * 1e-12
    width = lef_width if width_um is None else float(width_um)
    if width < lef_width:
        raise ValueError(f"wire width {width} um under {layer}'s minimum {lef_width} um ({path})")
    if not (pitch_um > 0 and cells >= 1):
        raise ValueError(f"pitch {pitch_um!r} um and cells {cells!r}: both must be positive")
    return Wire(layer, width, float(pitch_um), int(cells), cpersq, edge, str(path))


# ---- the ngspice runs --------------------------------------------------------------------------------

def run_corner(corner, folder):
    """(AcTable, DcTable) of one corner: cbl_ac.sp and bl_dc.sp, each in its own folder."""
    ac = parse_ac(run_raw(corner_text(DECK_AC, corner), Path(folder) / "cbl_ac", kit=True), corner)
    dc = parse_dc(run_raw(corner_text(DECK_DC, corner), Path(folder) / "bl_dc", kit=True), corner)
    return ac, dc


def characterise(corners=tuple(CORNERS), folder=RUNS, wire_spec=None, jobs=JOBS, rt=None):
    """{corner: CornerData}: R_T(I) from kulref.analysis.access (run here, or `rt` = {mos: RtTable}
    from an earlier access.sweep_corners()), then cbl_ac.sp and bl_dc.sp a corner."""
    folder = Path(folder)
    w = wire_spec or wire()
    mos = tuple(CORNERS[c].mos for c in corners)
    if rt is None:
        rt = access.sweep_corners(mos, folder / "rt", jobs=min(jobs, len(mos)))
    missing = [m for m in mos if m not in rt]
    if missing:
        raise ValueError(f"R_T tables missing for mos_{', mos_'.join(missing)}")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {c: pool.submit(run_corner, c, folder / c) for c in corners}
        tables = {c: f.result() for c, f in futures.items()}
    return {c: CornerData(c, rt[CORNERS[c].mos], *tables[c], w.cap) for c in corners}


def explicit_check(folder=RUNS / "explicit"):
    """cbl_explicit.sp: 127 explicit cells against one m = 127 instance (slow_hot); {name: value}."""
    text = (ROOT / DECK_EXPLICIT).read_text()
    cells = len(re.findall(r"^XE\d+ e\d+ 0 0 0 sg13_hv_nmos ", text, re.M))
    mtjs = len(re.findall(r"^NE\d+ bl_e e\d+ mtje$", text, re.M))
    if cells != N_CELLS - 1 or mtjs != N_CELLS - 1:
        raise SpiceError(f"{DECK_EXPLICIT}: {cells} access devices and {mtjs} MTJs, not {N_CELLS - 1} each")
    names = [f"{a}_{k}" for k in range(3) for a in ("ce_f", "cl_f", "ie_a", "il_a")]
    got = parse_names(run_raw(text, Path(folder), kit=True), names)
    out = {"c_dev_pct": max(abs(got[f"cl_f_{k}"] / got[f"ce_f_{k}"] - 1) * 100 for k in range(3)),
           "i_dev_pct": max(abs(got[f"il_a_{k}"] / got[f"ie_a_{k}"] - 1) * 100 for k in (1, 2)),
           "c_explicit_04_f": got["ce_f_1"], "c_lumped_04_f": got["cl_f_1"], "i_explicit_08_a": got["ie_a_2"]}
    return out


def step_check(folder=RUNS / "step"):
    """cbl_step.sp: C from a 10 uA step between 0.35 and 0.40 V against the AC mean (slow_hot)."""
    got = parse_names(run_raw(DECK_STEP, Path(folder), kit=True),
                      ["c_step_f", "c_ac_f", "t_a_s", "t_b_s", "dc_pct"])
    if not (got["c_step_f"] > 0 and got["c_ac_f"] > 0 and got["t_b_s"] > got["t_a_s"] > 0):
        raise SpiceError(f"cbl_step: figures out of order: {got}")
    return got


def settle_deck(cd, c1=C1_DESIGN, cdiv=CDIV_DESIGN, w_top=4.0, w_bot=W_BOT, beta=BETA, i2=I2, s=S_SLOW):
    """bl_settle.sp's text for this corner and point, with the ODE's constants (cx1, cx2)."""
    i1 = i2 / beta
    v1, v2 = cd.v_read("h", s, i1), cd.v_read("h", s, i2)
    values = {"i2": i2, "beta": beta, "s": s, "c1": c1, "cdiv": cdiv,
              "cx1": cd.wire_f + cd.c_src("i1", v1), "cx2": cd.wire_f + cd.c_src("i2", v2),
              "wtop": w_top * 1e-6, "wbot": w_bot * 1e-6}
    return with_params(corner_text(DECK_SETTLE, cd.name), values, str(DECK_SETTLE))


def settle_check(cd, folder=RUNS / "settle", c1=C1_DESIGN, cdiv=CDIV_DESIGN, w_top=4.0, w_bot=W_BOT,
                 beta=BETA, i2=I2, s=S_SLOW):
    """The ODE against bl_settle.sp at one point: {t1_spice, t1_ode, t2_spice, t2_ode (s), ...}."""
    got = parse_names(run_raw(settle_deck(cd, c1, cdiv, w_top, w_bot, beta, i2, s), Path(folder), kit=True),
                      ["t1_ns", "t2_ns", "v1_v", "v2_v", "over1_pct", "over2_pct", "nflipped"])
    t1 = read1(cd, c1, w_top, w_bot, beta, i2, s)
    t2 = read2(cd, cdiv, w_top, beta, i2, s)
    out = {"t1_spice": got["t1_ns"] * 1e-9, "t1_ode": float(t1), "t2_spice": got["t2_ns"] * 1e-9,
           "t2_ode": float(t2), "v1_spice": got["v1_v"], "v2_spice": got["v2_v"],
           "v1_ode": cd.v_read("h", s, i2 / beta), "v2_ode": cd.v_read("h", s, i2),
           "over_pct": max(got["over1_pct"], got["over2_pct"]), "nflipped": got["nflipped"]}
    out["t1_dev_pct"] = (out["t1_ode"] / out["t1_spice"] - 1) * 100
    out["t2_dev_pct"] = (out["t2_ode"] / out["t2_spice"] - 1) * 100
    return out


# ---- the settling ODE ------------------------------------------------------------------------------

@dataclass
class Case:
    """One settling problem: a current i_src into the bitline (C_BL(V) of `cd` + c_ext), the cell
    (state, s) from BL to VSS, and a far capacitor c_far behind a series resistance r. BL starts at
    vb0, the far node at vf0; t_settle is when the far node stays within TOL of v_final."""
    cd: CornerData
    state: str
    s: float
    i_src: float
    c_ext: float
    c_far: float
    r: float
    vb0: float
    vf0: float
    v_final: float


def solve(cases, tol=TOL, t_max=200e-9, t_at=None, dt_max=10e-12):
    """Integrate every case at once (RK4, fixed step: 10 ps or 0.4 of the fastest R C, numpy over
    the cases; 2 ps moves the settling times by under 1e-5).

    Returns (t_settle, v_at): t_settle in s (inf where the far node is not settled by t_max);
    v_at the far node's voltage at the times t_at (one a case, s), or None.
    """
    n = len(cases)
    if n == 0:
        raise ValueError("no cases")
    # one table a case, laid end to end with a voltage offset so that one np.interp serves all
    off = 10.0
    iv_v, iv_i, cb_v, cb_c = [], [], [], []
    for k, c in enumerate(cases):
        if not (c.c_far > 0 and c.r > 0 and c.c_ext >= 0 and c.i_src > 0 and c.v_final > 0):
            raise ValueError(f"case {k}: c_far, r, i_src and v_final must be > 0, c_ext >= 0: {c}")
        iv_v.append(c.cd.vcell_grid(c.state, c.s) + k * off)
        iv_i.append(c.cd.i_grid)
        cb_v.append(c.cd.ac.v + k * off)
        cb_c.append(c.cd.ac.cbl)
    iv_v, iv_i = np.concatenate(iv_v), np.concatenate(iv_i)
    cb_v, cb_c = np.concatenate(cb_v), np.concatenate(cb_c)
    kof = np.arange(n) * off
    vmax_iv = np.array([c.cd.vcell_grid(c.state, c.s)[-1] for c in cases])
    vmax_cb = np.array([c.cd.ac.v[-1] for c in cases])
    arr = lambda name: np.array([getattr(c, name) for c in cases], dtype=float)
    i_src, c_ext, c_far, r = arr("i_src"), arr("c_ext"), arr("c_far"), arr("r")
    vb, vf, v_final = arr("vb0"), arr("vf0"), arr("v_final")
    if np.any(vb < 0) or np.any(vb > vmax_cb):
        raise ValueError("a case starts its bitline outside the simulated C_BL(V)")

    def deriv(vb, vf):
        if np.any(vb > np.minimum(vmax_iv, vmax_cb)) or np.any(vb < -1e-3):
            raise ValueError("the bitline left the simulated range (0 to 0.8 V, 220 uA)")
        vbc = np.maximum(vb, 0.0)
        icell = np.interp(vbc + kof, iv_v, iv_i)
        cb = np.interp(vbc + kof, cb_v, cb_c) + c_ext
        isw = (vb - vf) / r
        return (i_src - icell - isw) / cb, isw / c_far

    cb_min = np.array([c.cd.ac.cbl.min() for c in cases]) + c_ext
    tau_fast = r * c_far * cb_min / (c_far + cb_min)
    dt = min(dt_max, 0.4 * float(tau_fast.min()))
    t_at = None if t_at is None else np.broadcast_to(np.asarray(t_at, dtype=float), (n,)).copy()
    v_at = None if t_at is None else np.full(n, np.nan)
    err = np.abs(vf - v_final) / v_final
    t_settle = np.where(err > tol, np.inf, 0.0)
    t = 0.0
    if v_at is not None:
        v_at[t_at <= 0] = vf[t_at <= 0]
    while True:
        k1b, k1f = deriv(vb, vf)
        k2b, k2f = deriv(vb + 0.5 * dt * k1b, vf + 0.5 * dt * k1f)
        k3b, k3f = deriv(vb + 0.5 * dt * k2b, vf + 0.5 * dt * k2f)
        k4b, k4f = deriv(vb + dt * k3b, vf + dt * k3f)
        vf_new = vf + dt / 6 * (k1f + 2 * k2f + 2 * k3f + k4f)
        vb = vb + dt / 6 * (k1b + 2 * k2b + 2 * k3b + k4b)
        t_new = t + dt
        if v_at is not None:
            hit = (t_at > t) & (t_at <= t_new)
            v_at[hit] = vf[hit] + (vf_new - vf)[hit] * (t_at[hit] - t) / dt
        err_new = np.abs(vf_new - v_final) / v_final
        out = err_new > tol
        entered = ~out & (err > tol)
        t_settle[entered] = t + dt * (err[entered] - tol) / (err[entered] - err_new[entered])
        t_settle[out] = np.inf
        vf, err, t = vf_new, err_new, t_new
        done = not out.any() and err.max() < tol / 10
        if done and (t_at is None or t >= t_at.max()):
            break
        if t >= t_max:
            break
    return t_settle, v_at


def _case1(cd, c1, w_top, w_bot, beta, i2, s, state="h"):
    i1 = i2 / beta
    v1 = cd.v_read(state, s, i1)
    r = cd.ron(w_top, v1) + (0.0 if w_bot is None else cd.ron(w_bot, 0.0))
    return Case(cd, state, s, i1, cd.wire_f + cd.c_src("i1", v1), c1, r, 0.0, 0.0, v1)


def _case2(cd, cdiv, w, beta, i2, s, state="h"):
    v1, v2 = cd.v_read(state, s, i2 / beta), cd.v_read(state, s, i2)
    return Case(cd, state, s, i2, cd.wire_f + cd.c_src("i2", v2), cdiv, cd.ron(w, v2), v1, 0.0, v2)


def read1(cd, c1=C1_DESIGN, w_top=4.0, w_bot=W_BOT, beta=BETA, i2=I2, s=S_SLOW, state="h", t_max=200e-9):
    """Read 1's time (s) to 0.1 % on C1: I1 into BL from 0 V, C1 behind the top switch (R_on at V_BL1)
    and the bottom-plate switch (R_on at 0 V; w_bot None: none), both discharged. Raises if not
    settled by t_max."""
    t, _ = solve([_case1(cd, c1, w_top, w_bot, beta, i2, s, state)], t_max=t_max)
    return _settled(t, t_max)[0]


def read2(cd, cdiv=CDIV_DESIGN, w=4.0, beta=BETA, i2=I2, s=S_SLOW, state="h", t_max=200e-9):
    """Read 2's time (s) to 0.1 % on the divider input: BL from V_BL1, the divider load cdiv from 0 V
    through SLT2 (R_on of width w at V_BL2), I2 into BL, C1 detached."""
    t, _ = solve([_case2(cd, cdiv, w, beta, i2, s, state)], t_max=t_max)
    return _settled(t, t_max)[0]


def _settled(t, t_max):
    if np.isinf(t).any():
        raise ValueError(f"a case is not settled to {TOL * 100:g} % within {t_max * 1e9:g} ns")
    return t


def residue(cd, t1, t2, c1=C1_DESIGN, cdiv=CDIV_DESIGN, w_top=4.0, w_bot=W_BOT, beta=BETA, i2=I2,
            s=S_SLOW, state="h"):
    """What is left unsettled after phase lengths t1 (read 1) and t2 (read 2), in s: {c1_mv, c1_pct,
    div_mv, div_pct}, positive below the final value (one-signed: the node rises towards it)."""
    if not (t1 > 0 and t2 > 0):
        raise ValueError(f"phase lengths {t1!r}, {t2!r} s: both must be > 0")
    cases = [_case1(cd, c1, w_top, w_bot, beta, i2, s, state), _case2(cd, cdiv, w_top, beta, i2, s, state)]
    _, v = solve(cases, t_at=[t1, t2], t_max=max(t1, t2) + 1e-9)
    if not np.isfinite(v).all():
        raise ValueError(f"residue: the integration stopped before {max(t1, t2)!r} s")
    d1, d2 = cases[0].v_final - v[0], cases[1].v_final - v[1]
    return {"c1_mv": d1 * 1e3, "c1_pct": d1 / cases[0].v_final * 100,
            "div_mv": d2 * 1e3, "div_pct": d2 / cases[1].v_final * 100}


# ---- the read-time budget ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Timing:
    clock: float = 500e6         # Hz; the sequencer uses both edges
    en_sample: float = None      # s; default one clock period (EN arrives up to one period before its edge)
    wl_lead: float = 2e-9        # s, the customer's row decoder and word line (assumed)
    sa: float = 2e-9             # s, the latch's delay LAT to DOUT (first cut, until the SA issue)
    limit: float = 40e-9         # s, the read-time row

    @property
    def half(self):
        return 0.5 / self.clock


def round_half(t, half):
    """t rounded up to a whole number of half clock periods (1e-6 of a half period of slack)."""
    return math.ceil(t / half - 1e-6) * half


def phases(t1, t2, timing=Timing()):
    """[(phase, length s)] of one read, EN edge to DOUT, each rounded up to half clock periods."""
    h = timing.half
    en = 2 * h if timing.en_sample is None else timing.en_sample
    return [("en_sample", round_half(en, h)), ("wl_lead", round_half(timing.wl_lead, h)),
            ("read1", round_half(t1, h)), ("slt1_off", 2 * h), ("read2", round_half(t2, h)),
            ("latch", round_half(timing.sa, h))]


def total(t1, t2, timing=Timing()):
    """EN edge to DOUT, s; inf when a read did not settle (t1 or t2 inf)."""
    if not (math.isfinite(t1) and math.isfinite(t2)):
        return math.inf
    return sum(length for _, length in phases(t1, t2, timing))


def largest_fit(values, fits_by_corner):
    """The largest of `values` (rising) that fits at every corner: it and every smaller value fit in
    each list of `fits_by_corner` ({corner: [bool a value]}). ValueError when even the smallest does
    not fit somewhere, or when the largest fits everywhere (no limit inside the grid)."""
    values = list(values)
    if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])):
        raise ValueError("values: two or more, rising")
    if not fits_by_corner:
        raise ValueError("no corner")
    limit = len(values)
    for corner, fits in fits_by_corner.items():
        fits = list(fits)
        if len(fits) != len(values):
            raise ValueError(f"{corner}: {len(fits)} fits for {len(values)} values")
        first_bad = next((k for k, ok in enumerate(fits) if not ok), len(values))
        if first_bad == 0:
            raise ValueError(f"{corner}: even {values[0]!r} does not fit")
        limit = min(limit, first_bad)
    if limit == len(values):
        raise ValueError(f"every value up to {values[-1]!r} fits: widen the grid")
    return values[limit - 1]


def choose_top_width(cd_slow, beta=BETA, i2=I2, s=S_SLOW, limit=RON_LIMIT):
    """The narrowest of WIDTHS whose R_on at V_BL1 of the slowest cell (slow_hot) is at most `limit`."""
    v1 = cd_slow.v_read("h", s, i2 / beta)
    for w in WIDTHS:
        if cd_slow.ron(w, v1) <= limit:
            return w
    raise ValueError(f"no width up to {WIDTHS[-1]} um gives R_on <= {limit} ohm at {cd_slow.name}")


def sequencer_phases(by_corner):
    """The sequencer's phase lengths: one set of counts for every corner, each phase the longest any
    corner needs ({corner: [(phase, s)]} -> [(phase, s)]); the corners must list the same phases."""
    if not by_corner:
        raise ValueError("no corner")
    lists = list(by_corner.values())
    names = [p for p, _ in lists[0]]
    for corner, ph in by_corner.items():
        if [p for p, _ in ph] != names:
            raise ValueError(f"{corner}: phases {[p for p, _ in ph]}, not {names}")
    return [(p, max(dict(ph)[p] for ph in lists)) for p in names]


def budget(data, w_top, w_bot=W_BOT, c1=C1_DESIGN, cdiv=CDIV_DESIGN, beta=BETA, i2=I2, s=S_SLOW,
           timing=Timing(), step=10e-15):
    """The read-time budget: what each corner needs, the sequencer's phases (the longest of each phase
    over the corners: one set of counts for every die), the residues at those phases, and the largest
    C1 (cdiv held) and the largest divider load (c1 held) whose sequencer total fits timing.limit, on
    a grid of `step`."""
    out = {"corners": {}}
    for name, cd in data.items():
        t1 = read1(cd, c1, w_top, w_bot, beta, i2, s)
        t2 = read2(cd, cdiv, w_top, beta, i2, s)
        ph = phases(t1, t2, timing)
        out["corners"][name] = {"t1": t1, "t2": t2, "phases": ph, "total": sum(x for _, x in ph)}
    seq = sequencer_phases({n: r["phases"] for n, r in out["corners"].items()})
    out["sequencer"], out["total"] = seq, sum(x for _, x in seq)
    for name, cd in data.items():
        out["corners"][name]["residue"] = residue(cd, dict(seq)["read1"], dict(seq)["read2"], c1, cdiv,
                                                  w_top, w_bot, beta, i2, s)
    grid = np.round(np.arange(100e-15, 1000e-15 + step / 2, step), 18)
    h = timing.half
    fixed = total(0.0, 0.0, timing)      # every phase but the two reads (each read rounds 0 to 0)
    t1_worst = max(r["t1"] for r in out["corners"].values())
    t2_worst = max(r["t2"] for r in out["corners"].values())
    ta, tb = np.zeros(len(grid)), np.zeros(len(grid))
    for name, cd in data.items():
        room1 = timing.limit - fixed - round_half(t2_worst, h)
        room2 = timing.limit - fixed - round_half(t1_worst, h)
        a, _ = solve([_case1(cd, c, w_top, w_bot, beta, i2, s) for c in grid], t_max=max(room1, 1e-12))
        b, _ = solve([_case2(cd, c, w_top, beta, i2, s) for c in grid], t_max=max(room2, 1e-12))
        ta, tb = np.maximum(ta, a), np.maximum(tb, b)
    out["grid"] = grid
    out["c1_max"] = largest_fit(grid, {"sequencer": [total(x, t2_worst, timing) <= timing.limit + 1e-15
                                                     for x in ta]})
    out["cdiv_max"] = largest_fit(grid, {"sequencer": [total(t1_worst, x, timing) <= timing.limit + 1e-15
                                                       for x in tb]})
    return out


# ---- the command ------------------------------------------------------------------------------------

CELLS = (("h", 1.0, "h"), ("l", 1.0, "l"), ("h", S_SLOW, "slow"))     # state, s, name
EXTREMES = (("h", 0.85), ("h", S_SLOW), ("l", 0.85), ("l", S_SLOW))


def _tag(x):
    """0.3 -> 0p3, 4.0 -> 4 (a number inside a printed name)."""
    return f"{x:g}".replace(".", "p")


def figures(data, w_top=None, w_bot=W_BOT, beta=BETA, i2=I2, s=S_SLOW, timing=Timing(), checks=None):
    """All printed figures, {name: value} in print order (units in the names)."""
    f = {}
    i1 = i2 / beta
    f["beta"], f["i2_ua"], f["i1_ua"], f["s_slow"] = beta, i2 * 1e6, i1 * 1e6, s
    any_cd = next(iter(data.values()))
    for cd in data.values():
        f[f"vdd_{cd.name}_v"], f[f"temp_{cd.name}_c"] = cd.corner.vdd, cd.corner.temp
    # 1. read voltages and C_BL
    for name, cd in data.items():
        for state, sc, cell in CELLS:
            sc = s if cell == "slow" else sc
            for k, cur in ((1, i1), (2, i2)):
                v = cd.v_read(state, sc, cur)
                f[f"vbl_{name}_{cell}{k}_v"] = v
                f[f"cbl_{name}_{cell}{k}_ff"] = cd.c_bl(v) * 1e15
    f["cbl_grid_points"] = len(AC_V)
    f["wire_ff"] = any_cd.wire_f * 1e15
    # 2. the read source
    for name, cd in data.items():
        f[f"mirror_vg_{name}_v"] = cd.ac.vg
        for state, sc, cell in CELLS:
            sc = s if cell == "slow" else sc
            f[f"csrc_i1_{name}_{cell}1_ff"] = cd.c_src("i1", cd.v_read(state, sc, i1)) * 1e15
            v2 = cd.v_read(state, sc, i2)
            f[f"csrc_i2_{name}_{cell}2_ff"] = cd.c_src("i2", v2) * 1e15
        f[f"mirror_i2_{name}_slow2_ua"] = float(np.interp(cd.v_read("h", s, i2), cd.ac.v, cd.ac.ii2)) * 1e6
    # 3. R_on
    for name, cd in data.items():
        v1 = cd.v_read("h", s, i1)
        for wd in WIDTHS:
            f[f"ron_{name}_top_w{_tag(wd)}_ohm"] = cd.ron(wd, v1)
        for wd in WIDTHS:
            f[f"ron_{name}_bot_w{_tag(wd)}_ohm"] = cd.ron(wd, 0.0)
    slow = data.get("slow_hot")
    if w_top is None:
        if slow is None:
            raise ValueError("the top switch's width is chosen at slow_hot: run that corner or give w_top")
        w_top = choose_top_width(slow, beta, i2, s)
    f["w_top_um"], f["w_bot_um"] = w_top, w_bot
    if slow is not None:    # review D3's case: one 0.6 um switch (no bottom plate), C1 200 fF, 10.5 ns
        f["d3_residue_c1_mv"] = residue(slow, 10.5e-9, 10.5e-9, C1_DESIGN, CDIV_DESIGN, 0.6, None,
                                        beta, i2, s)["c1_mv"]
    # 4. settling tables (one solve a corner and table)
    for name, cd in data.items():
        # read 1 against C1 and the top switch's width, then against C1 and the bottom switch's
        for tag, switches in (("w", lambda wd: (wd, w_bot)), ("wb", lambda wd: (w_top, wd))):
            t, _ = solve([_case1(cd, c, *switches(wd), beta, i2, s) for c in C1_TABLE for wd in WIDTHS])
            t = _settled(t, 200e-9).reshape(len(C1_TABLE), len(WIDTHS))
            for a, c in enumerate(C1_TABLE):
                for b, wd in enumerate(WIDTHS):
                    f[f"t1_{name}_c{c * 1e15:.0f}_{tag}{_tag(wd)}_ns"] = t[a, b] * 1e9
        t, _ = solve([_case2(cd, c, w_top, beta, i2, s) for c in CDIV_TABLE])
        for c, x in zip(CDIV_TABLE, _settled(t, 200e-9)):
            f[f"t2_{name}_cdiv{c * 1e15:.0f}_ns"] = x * 1e9
        t1, _ = solve([_case1(cd, C1_DESIGN, w_top, w_bot, beta, i2, sc, st) for st, sc in EXTREMES])
        t2, _ = solve([_case2(cd, CDIV_DESIGN, w_top, beta, i2, sc, st) for st, sc in EXTREMES])
        for (st, sc), x, y in zip(EXTREMES, _settled(t1, 200e-9), _settled(t2, 200e-9)):
            f[f"t1_{name}_{st}{sc * 100:.0f}_ns"] = x * 1e9
            f[f"t2_{name}_{st}{sc * 100:.0f}_ns"] = y * 1e9
    # 5. the budget
    b = budget(data, w_top, w_bot, C1_DESIGN, CDIV_DESIGN, beta, i2, s, timing)
    f["clock_mhz"] = timing.clock / 1e6
    f["half_period_ns"] = timing.half * 1e9
    f["wl_lead_ns"], f["sa_delay_ns"], f["limit_ns"] = timing.wl_lead * 1e9, timing.sa * 1e9, timing.limit * 1e9
    for name, r in b["corners"].items():
        f[f"settle1_{name}_ns"], f[f"settle2_{name}_ns"] = r["t1"] * 1e9, r["t2"] * 1e9
        for ph, length in r["phases"]:
            f[f"phase_{name}_{ph}_ns"] = length * 1e9
        f[f"total_{name}_ns"] = r["total"] * 1e9
        for key, value in r["residue"].items():
            f[f"residue_{name}_{key}"] = value
        f[f"total_250mhz_{name}_ns"] = total(r["t1"], r["t2"], Timing(250e6, None, timing.wl_lead,
                                                                     timing.sa, timing.limit)) * 1e9
    for ph, length in b["sequencer"]:
        f[f"seq_{ph}_ns"] = length * 1e9
    f["seq_total_ns"] = b["total"] * 1e9
    f["seq_cycles"] = b["total"] * timing.clock
    f["c1_max_ff"], f["cdiv_max_ff"] = b["c1_max"] * 1e15, b["cdiv_max"] * 1e15
    f["fit_step_ff"] = (b["grid"][1] - b["grid"][0]) * 1e15
    # 6. the checks
    for key, value in (checks or {}).items():
        f[f"check_{key}"] = value
    return f


def run_checks(data, w_top, w_bot=W_BOT, beta=BETA, i2=I2, s=S_SLOW, folder=RUNS, jobs=JOBS):
    """The three second simulations (three ngspice runs at once); {name: value}, and raises
    CheckError when one is past its limit."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        fe = pool.submit(explicit_check, Path(folder) / "explicit")
        fs = pool.submit(step_check, Path(folder) / "step")
        ft = pool.submit(settle_check, data["slow_hot"], Path(folder) / "settle", C1_DESIGN, CDIV_DESIGN,
                         w_top, w_bot, beta, i2, s)
        e, st, se = fe.result(), fs.result(), ft.result()
    cd = data["slow_hot"]
    vv = np.linspace(0.35, 0.40, 11)
    cv = cd.c_bl(vv)
    c_table = float((cv.sum() - (cv[0] + cv[-1]) / 2) / (len(vv) - 1))    # mean, trapezoid
    out = {"explicit_c_dev_pct": e["c_dev_pct"], "explicit_i_dev_pct": e["i_dev_pct"],
           "explicit_c04_ff": e["c_explicit_04_f"] * 1e15, "lumped_c04_ff": e["c_lumped_04_f"] * 1e15,
           "step_c_ff": st["c_step_f"] * 1e15, "step_c_ac_ff": st["c_ac_f"] * 1e15,
           "step_dev_pct": (st["c_step_f"] / st["c_ac_f"] - 1) * 100,
           "step_vs_table_pct": (st["c_step_f"] / c_table - 1) * 100,
           "settle_t1_spice_ns": se["t1_spice"] * 1e9, "settle_t1_ode_ns": se["t1_ode"] * 1e9,
           "settle_t1_dev_pct": se["t1_dev_pct"],
           "settle_t2_spice_ns": se["t2_spice"] * 1e9, "settle_t2_ode_ns": se["t2_ode"] * 1e9,
           "settle_t2_dev_pct": se["t2_dev_pct"],
           "settle_v1_dev_mv": (se["v1_ode"] - se["v1_spice"]) * 1e3,
           "settle_v2_dev_mv": (se["v2_ode"] - se["v2_spice"]) * 1e3,
           "settle_over_pct": se["over_pct"], "settle_nflipped": se["nflipped"]}
    failed = check_failures(out)
    if failed:
        raise CheckError("; ".join(failed))
    return out


class CheckError(RuntimeError):
    """A second simulation disagrees with the figure it checks."""


LIMITS = {"explicit_c_dev_pct": 0.1, "explicit_i_dev_pct": 1.0, "step_dev_pct": 2.0,
          "step_vs_table_pct": 2.0, "settle_t1_dev_pct": 10.0, "settle_t2_dev_pct": 10.0,
          "settle_v1_dev_mv": 0.1, "settle_v2_dev_mv": 0.1, "settle_over_pct": TOL * 100,
          "settle_nflipped": 0}


def check_failures(out):
    """[message] of every check past its limit (|value| > limit); a missing figure is a failure."""
    failed = []
    for key, limit in LIMITS.items():
        if key not in out or not math.isfinite(out[key]):
            failed.append(f"{key}: missing")
        elif abs(out[key]) > limit:
            failed.append(f"{key} = {out[key]:.4g}, limit {limit:g}")
    return failed


def fmt(v):
    return f"{v:.6g}" if isinstance(v, float) else str(v)


def report(f, wire_spec, timing, command, runtime, number=None):
    """The markdown section of this analysis (docs/analysis.md takes it as it is); `number` (e.g. 4)
    numbers the section and its subsections."""
    cn = [c for c in CORNERS if f"vdd_{c}_v" in f]
    g = lambda name, d=1: f"{f[name]:.{d}f}"
    corner_line = "; ".join(f"{c} = mos_{CORNERS[c].mos}, {CORNERS[c].vdd:g} V, {CORNERS[c].temp:g} C"
                            for c in cn)
    out = [
        f"## {number}. The bitline and the read-time budget" if number else "## The bitline and the read-time budget",
        "",
        f"Generated by `{command}` ({runtime:.0f} s). Corners: {corner_line}. Every figure is one "
        "deterministic run at its corner (no mismatch samples); the ngspice decks are in benches/own/ "
        "and ran in build/analysis/bitline/. Paper: *A Nondestructive Self-Reference Scheme for "
        "Spin-Transfer Torque Random Access Memory (STT-RAM)*, Section III-A (the two reads). "
        f"Reads: I2 = {g('i2_ua')} uA, beta = {f['beta']:.4g}, I1 = {g('i1_ua', 2)} uA; cells: h and l at "
        f"s = 1, slow = high at s = {f['s_slow']:g} (the slowest cell).",
        "",
        f"### {str(number) + '.' if number else ''}1. Bitline capacitance",
        "",
        "C_BL of the 127 unselected cells (MTJ over the access sg13_hv_nmos W 1.655 um, L 0.45 um, word "
        "line at 0 V), ngspice AC at 10 MHz (benches/own/cbl_ac.sp, one instance of m = 127 under one MTJ "
        "of scale 1/127; 33 biases 0 to 0.8 V, interpolated), at the read voltages V_BL = I (s R(I) + "
        "R_T(I)), and the wire. fF.",
        "",
        "| corner | " + " | ".join(f"{c} {k}: V_BL (V) / C_BL (fF)" for _, _, c in CELLS for k in (1, 2)) + " |",
        "|---|" + "---|" * (2 * len(CELLS)),
    ]
    for c in cn:
        out.append(f"| {c} | " + " | ".join(f"{f[f'vbl_{c}_{cell}{k}_v']:.3f} / {f[f'cbl_{c}_{cell}{k}_ff']:.1f}"
                                           for _, _, cell in CELLS for k in (1, 2)) + " |")
    out += [
        "",
        f"Wire: {wire_spec.layer}, {wire_spec.width_um:g} um wide (the LEF's minimum width), cell pitch "
        f"{wire_spec.pitch_um:g} um along the bitline (assumed: the customer's array is not drawn), "
        f"{wire_spec.cells} cells, {wire_spec.length_um:g} um; {wire_spec.per_um * 1e15:.4f} fF/um = "
        f"width x CPERSQDIST {wire_spec.cpersq * 1e15:.4g} fF/um^2 + 2 x EDGECAPACITANCE "
        f"{wire_spec.edge * 1e15:.4g} fF/um, read from `{wire_spec.source}` at run time: "
        f"**{g('wire_ff')} fF**, the same at every corner (the LEF has one figure). The LEF's model is "
        "to ground only; coupling to neighbouring bitlines is not in it.",
        "",
        f"Checks (slow_hot): 127 explicit cells against the m = 127 instance (benches/own/cbl_explicit.sp, "
        f"biases 0, 0.4, 0.8 V): C within {f['check_explicit_c_dev_pct']:.3f} %, leakage within "
        f"{f['check_explicit_i_dev_pct']:.3f} % ({f['check_explicit_c04_ff']:.2f} / "
        f"{f['check_lumped_c04_ff']:.2f} fF at 0.4 V). A 10 uA step (benches/own/cbl_step.sp): "
        f"C = I dt / dV from 0.35 to 0.40 V = {f['check_step_c_ff']:.2f} fF against the AC mean over the "
        f"same interval {f['check_step_c_ac_ff']:.2f} fF ({f['check_step_dev_pct']:+.3f} %; against the "
        f"interpolated cbl_ac table {f['check_step_vs_table_pct']:+.3f} %; limit 2 %).",
        "",
        f"### {str(number) + '.' if number else ''}2. The read source's output capacitance",
        "",
        "Mirror groups of sg13_hv_pmos units W 4 um, L 4 um, source and body at VDD, gates at the bias of "
        "a diode-connected unit carrying 192 uA / 28 (held by an ideal source), drains at V_BL; ngspice AC "
        "at 10 MHz (benches/own/cbl_ac.sp). The I1 group (13 units) at the read-1 voltages, the I2 group "
        "(28 units) at the read-2 voltages. fF.",
        "",
        "| corner | gate bias (V) | " + " | ".join(f"I1 group at {c}1" for _, _, c in CELLS) + " | "
        + " | ".join(f"I2 group at {c}2" for _, _, c in CELLS) + " | I2 group current at slow2 (uA) |",
        "|---|---|" + "---|" * (2 * len(CELLS) + 1),
    ]
    for c in cn:
        out.append(f"| {c} | {f[f'mirror_vg_{c}_v']:.3f} | "
                   + " | ".join(f"{f[f'csrc_i1_{c}_{cell}1_ff']:.1f}" for _, _, cell in CELLS) + " | "
                   + " | ".join(f"{f[f'csrc_i2_{c}_{cell}2_ff']:.1f}" for _, _, cell in CELLS)
                   + f" | {f[f'mirror_i2_{c}_slow2_ua']:.1f} |")
    out += [
        "",
        f"### {str(number) + '.' if number else ''}3. SLT1's on-resistance",
        "",
        "sg13_hv_nmos, L 0.45 um, gate at the corner's VDD, both ends at V_BL1 of the slowest cell (top "
        "switch) or at 0 V (bottom-plate switch), R_on = 1 mV / I (benches/own/bl_dc.sp). ohm.",
        "",
        "| corner | switch | " + " | ".join(f"W {w:g} um" for w in WIDTHS) + " |",
        "|---|---|" + "---|" * len(WIDTHS),
    ]
    for c in cn:
        for sw, label in (("top", f"top, at {f[f'vbl_{c}_slow1_v']:.3f} V"), ("bot", "bottom plate, at 0 V")):
            out.append(f"| {c} | {label} | " + " | ".join(f"{f[f'ron_{c}_{sw}_w{_tag(w)}_ohm']:.0f}"
                                                          for w in WIDTHS) + " |")
    out += [
        "",
        f"Chosen: top switch W {f['w_top_um']:g} um, the narrowest simulated width with R_on <= "
        f"{RON_LIMIT:g} ohm at slow_hot ({f['ron_slow_hot_top_w' + _tag(f['w_top_um']) + '_ohm']:.0f} ohm); "
        f"bottom-plate switch W {f['w_bot_um']:g} um "
        f"({f['ron_slow_hot_bot_w' + _tag(f['w_bot_um']) + '_ohm']:.0f} ohm at slow_hot). SLT2 takes the "
        "top switch's width, its R_on at V_BL2. The bottom-plate switch is in series with C1 as much as "
        "the top switch is: it is kept small for its charge injection (section 6.2), and the second read-1 "
        "table below shows what that costs.",
        "",
        f"### {str(number) + '.' if number else ''}4. Settling",
        "",
        "ODE in numpy (RK4, step at most 10 ps): the current source into BL (C_BL(V) of section 1 + the "
        "wire + the active mirror group at the read's final voltage), the cell as its nonlinear I-V (the "
        "MTJ law of kulref/analysis/law.py + V_DS(I) of the access device at the corner: "
        "kulref.analysis.access from 60 uA, bl_dc.sp below), and the far capacitor behind the switches "
        "(constant R_on at the final voltage). Read 1: from 0 V, I1 on, C1 behind the top switch and the "
        "bottom-plate switch in series; time until the voltage on C1 stays within 0.1 % of V_BL1. Read 2: "
        "BL from V_BL1, the divider's bitline load from 0 V behind SLT2, I2 on, C1 detached; time until "
        "the divider input stays within 0.1 % of V_BL2. Slowest cell (high, s = "
        f"{f['s_slow']:g}). ns.",
        "",
    ]
    for c in cn:
        out += [f"Read 1, {c}: time to 0.1 % on C1 against C1 (rows) and the top switch's width (columns; "
                f"bottom-plate switch W {f['w_bot_um']:g} um)", "",
                "| C1 (fF) | " + " | ".join(f"W {w:g}" for w in WIDTHS) + " |", "|---|" + "---|" * len(WIDTHS)]
        for c1 in C1_TABLE:
            out.append(f"| {c1 * 1e15:.0f} | " + " | ".join(
                f"{f[f't1_{c}_c{c1 * 1e15:.0f}_w{_tag(w)}_ns']:.2f}" for w in WIDTHS) + " |")
        out.append("")
    for c in cn:
        out += [f"Read 1, {c}: against C1 and the bottom-plate switch's width (top switch W "
                f"{f['w_top_um']:g} um)", "",
                "| C1 (fF) | " + " | ".join(f"W_bot {w:g}" for w in WIDTHS) + " |",
                "|---|" + "---|" * len(WIDTHS)]
        for c1 in C1_TABLE:
            out.append(f"| {c1 * 1e15:.0f} | " + " | ".join(
                f"{f[f't1_{c}_c{c1 * 1e15:.0f}_wb{_tag(w)}_ns']:.2f}" for w in WIDTHS) + " |")
        out.append("")
    out += [f"Read 2: time to 0.1 % on the divider input against the divider's bitline load (SLT2 W "
            f"{f['w_top_um']:g} um)", "",
            "| corner | " + " | ".join(f"{c * 1e15:.0f} fF" for c in CDIV_TABLE) + " |",
            "|---|" + "---|" * len(CDIV_TABLE)]
    for c in cn:
        out.append(f"| {c} | " + " | ".join(f"{f[f't2_{c}_cdiv{x * 1e15:.0f}_ns']:.2f}" for x in CDIV_TABLE) + " |")
    out += ["", f"The four extreme cells at C1 {C1_DESIGN * 1e15:.0f} fF, divider load {CDIV_DESIGN * 1e15:.0f} fF "
            "(read 1 / read 2, ns): the high cell at s 1.15 is the slowest at every corner.", "",
            "| corner | " + " | ".join(f"{st} s {sc:g}" for st, sc in EXTREMES) + " |",
            "|---|" + "---|" * len(EXTREMES)]
    for c in cn:
        out.append(f"| {c} | " + " | ".join(
            f"{f[f't1_{c}_{st}{sc * 100:.0f}_ns']:.2f} / {f[f't2_{c}_{st}{sc * 100:.0f}_ns']:.2f}"
            for st, sc in EXTREMES) + " |")
    out += [
        "",
        f"Check (slow_hot, C1 {C1_DESIGN * 1e15:.0f} fF, divider {CDIV_DESIGN * 1e15:.0f} fF, the chosen "
        "switches): the same network as an ngspice transient with the kit's devices (MTJ model, access "
        "device, 127 unselected cells, switches; benches/own/bl_settle.sp): read 1 "
        f"{f['check_settle_t1_spice_ns']:.2f} ns (ODE {f['check_settle_t1_ode_ns']:.2f}, "
        f"{f['check_settle_t1_dev_pct']:+.1f} %), read 2 {f['check_settle_t2_spice_ns']:.2f} ns (ODE "
        f"{f['check_settle_t2_ode_ns']:.2f}, {f['check_settle_t2_dev_pct']:+.1f} %); limit 10 %. Final "
        f"values within {max(abs(f['check_settle_v1_dev_mv']), abs(f['check_settle_v2_dev_mv'])):.3f} mV; "
        f"no state flipped.",
        "",
        "Review D3's case (one 0.6 um switch, no bottom-plate switch, C1 200 fF, slow_hot, the slowest "
        f"cell): {f['d3_residue_c1_mv']:.2f} mV left on C1 at 10.5 ns (the review: 3.22 mV; its network "
        "is not stated, and this one adds the wire and the read source to C_BL).",
        "",
        f"### {str(number) + '.' if number else ''}5. The read-time budget",
        "",
        f"Clock {f['clock_mhz']:g} MHz, both edges (half period {f['half_period_ns']:g} ns); each phase "
        "rounded up to half periods. EN sampled: one clock (EN may arrive up to a period before the edge "
        f"that samples it). Word-line lead {f['wl_lead_ns']:g} ns: assumed for the customer's row decoder and "
        "word line, from WLEN to the word line at VDD. SLT1 off: the bottom-plate switch opens at the end "
        "of read 1, the top switch half a period later, I1 gives way to I2 half a period after that. "
        f"Latch: {f['sa_delay_ns']:g} ns from LAT to DOUT, a first cut until the sense-amplifier issue "
        "measures it. Discharge, divider reset and auto-zero are outside the enable-to-data path "
        f"(review D5). C1 {C1_DESIGN * 1e15:.0f} fF, divider load {CDIV_DESIGN * 1e15:.0f} fF, top switch "
        f"and SLT2 W {f['w_top_um']:g} um, bottom-plate switch W {f['w_bot_um']:g} um. ns.",
        "",
        "Each corner on its own (the phases it needs), then the sequencer: one set of phase counts for "
        "every die, each phase the longest any corner needs. The residue is what the slowest cell leaves "
        "at the sequencer's phase ends (one-signed, below the final value).",
        "",
        "| corner | EN sampled | WL lead | read 1 (settles in) | SLT1 off | read 2 (settles in) | latch | "
        "total | total at 250 MHz | residue on C1 / divider at the sequencer's phase ends |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for c in cn:
        p = lambda ph: f"{f[f'phase_{c}_{ph}_ns']:g}"
        out.append(f"| {c} | {p('en_sample')} | {p('wl_lead')} | {p('read1')} ({f[f'settle1_{c}_ns']:.2f}) | "
                   f"{p('slt1_off')} | {p('read2')} ({f[f'settle2_{c}_ns']:.2f}) | {p('latch')} | "
                   f"{f[f'total_{c}_ns']:g} | {f[f'total_250mhz_{c}_ns']:g} | "
                   f"{f[f'residue_{c}_c1_mv']:.3f} mV ({f[f'residue_{c}_c1_pct']:.3f} %) / "
                   f"{f[f'residue_{c}_div_mv']:.3f} mV ({f[f'residue_{c}_div_pct']:.3f} %) |")
    q = lambda ph: f"{f[f'seq_{ph}_ns']:g}"
    out += [
        f"| **sequencer** | {q('en_sample')} | {q('wl_lead')} | {q('read1')} | {q('slt1_off')} | "
        f"{q('read2')} | {q('latch')} | **{f['seq_total_ns']:g}** ({f['seq_cycles']:g} clocks) | | |",
        "",
        f"Largest C1 that fits {f['limit_ns']:g} ns at every corner (the sequencer's total; divider load "
        f"{CDIV_DESIGN * 1e15:.0f} fF): **{f['c1_max_ff']:.0f} fF**; largest divider load (C1 "
        f"{C1_DESIGN * 1e15:.0f} fF): **{f['cdiv_max_ff']:.0f} fF** (grid of {f['fit_step_ff']:.0f} fF; one "
        "step more does not fit).",
        "",
        "Not in these figures: the switches' and the discharge device's own junctions on BL and on C1's "
        "plates (in the ngspice check, not in the ODE), C1's bottom-plate capacitance to the substrate, "
        "the sense amplifier's input on the divider tap, the I2 group settling within 3 ns of RD2 "
        "(architecture section 6.1: the currents are ideal steps here), the word line's own rise.",
        "",
    ]
    return "\n".join(out)


def report_section(bands=None, plan=None, rt_tables=None, folder=RUNS, w_bot=W_BOT, beta=BETA, i2=I2,
                   s=S_SLOW, timing=Timing(), number=4):
    """For kulref/analysis/sections.py: ([markdown lines of section `number` of docs/analysis.md],
    residue, {name: value} as the command prints), residue = {code: (read-1 %, read-2 %)}: the slowest cell's residue on C1 and on the
    divider input at the sequencer's phase lengths, with each code's beta (plan[k]['fractional'][2],
    the mirror's units), the largest over the three corners; {} without bands. Runs the decks (and
    R_T unless rt_tables, {mos: RtTable}, is given); raises on any failed run or check."""
    start = time.time()
    wspec = wire()
    data = characterise(folder=folder, wire_spec=wspec, rt=rt_tables)
    w_top = choose_top_width(data["slow_hot"], beta, i2, s)
    checks = run_checks(data, w_top, w_bot, beta, i2, s, folder)
    f = figures(data, w_top, w_bot, beta, i2, s, timing, checks)
    res = {}
    if bands is not None:
        if plan is None or len(plan) != len(bands):
            raise ValueError("one plan entry a band")
        t1, t2 = f["seq_read1_ns"] * 1e-9, f["seq_read2_ns"] * 1e-9
        for band, p in zip(bands, plan):
            code_beta = p["fractional"][2]
            r = [residue(cd, t1, t2, C1_DESIGN, CDIV_DESIGN, w_top, w_bot, code_beta, i2, s)
                 for cd in data.values()]
            res[band.code] = (float(max(x["c1_pct"] for x in r)), float(max(x["div_pct"] for x in r)))
    command = "kulref.analysis.bitline.report_section (python3 -m kulref.analysis --report)"
    text = report(f, wspec, timing, command, time.time() - start, number)
    return [""] + text.splitlines(), res, f


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m kulref.analysis.bitline", description=__doc__.splitlines()[0])
    p.add_argument("--beta", type=float, default=BETA, help=f"I2 / I1 (default {BETA}, the paper's Table I)")
    p.add_argument("--i2", type=float, default=I2, help="A (default 200e-6, the top of the window)")
    p.add_argument("--s", type=float, default=S_SLOW, help="scale of the slowest cell (default 1.15)")
    p.add_argument("--w-bot", type=float, default=W_BOT, help=f"um, bottom-plate switch, one of {WIDTHS}")
    p.add_argument("--clock", type=float, default=500e6, help="Hz (default 500e6)")
    p.add_argument("--wl-lead", type=float, default=2e-9, help="s, row decoder and word line (default 2e-9)")
    p.add_argument("--sa", type=float, default=2e-9, help="s, LAT to DOUT (default 2e-9)")
    p.add_argument("--pitch", type=float, default=2.0, help="um, cell pitch along the bitline (default 2)")
    p.add_argument("--report", help="write the markdown section here")
    args = p.parse_args(argv)
    if not (args.beta > 1 and 0 < args.i2 <= 220e-6 and 0.5 < args.s < 2 and args.clock > 0):
        p.error("beta > 1, 0 < i2 <= 220e-6 A, 0.5 < s < 2, clock > 0")
    start = time.time()
    try:
        _width_index(args.w_bot)
        wspec = wire(pitch_um=args.pitch)
        data = characterise(wire_spec=wspec)
        w_top = choose_top_width(data["slow_hot"], args.beta, args.i2, args.s)
        checks = run_checks(data, w_top, args.w_bot, args.beta, args.i2, args.s)
        timing = Timing(args.clock, None, args.wl_lead, args.sa)
        f = figures(data, w_top, args.w_bot, args.beta, args.i2, args.s, timing, checks)
    except (SpiceError, CheckError, ValueError, FileNotFoundError) as err:
        print(f"kulref.analysis.bitline: {err}", file=sys.stderr)
        return 1
    runtime = time.time() - start
    f["wire_width_um"], f["wire_pitch_um"], f["wire_length_um"] = wspec.width_um, wspec.pitch_um, wspec.length_um
    f["wire_ff_per_um"] = wspec.per_um * 1e15
    f["runtime_s"] = runtime
    for name, value in f.items():
        print(f"{name} = {fmt(value)}")
    if args.report:
        command = "python3 -m kulref.analysis.bitline " + " ".join(argv if argv is not None else sys.argv[1:])
        Path(args.report).write_text(report(f, wspec, timing, command.strip(), runtime) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
