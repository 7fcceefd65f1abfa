"""The BSEL table: one beta a temperature band, each optimised over its whole band (architecture
section 3, points 3 and 4; design review R1, second review case C5).

    python3 -m kulref.analysis.bsel [--write] [--cell design|pessimistic]

For each band [t_lo, t_hi] (edges included), the beta that maximises the worst of SM1 and SM0 over
the band's temperatures (the 5 C grid and 27 C), the five MOS corners, VDD 3.0 / 3.3 / 3.6 V, cell
scale s from 0.85 to 1.15 (the margins are linear in s with the read currents forced, so its two ends
bound it) and I2 from 0.92 to 1.00 I_max (17 points). R_T(I) is the access device's V_DS / I from
ngspice (access.py), taken at I1 and at I2 of each condition:

    SM1 = I1 (s R_H(I1) + R_T(I1)) - alpha I2 (s R_H(I2) + R_T(I2))
    SM0 = alpha I2 (s R_L(I2) + R_T(I2)) - I1 (s R_L(I1) + R_T(I1)),   I1 = I2 / beta

Every condition's SM1 falls and SM0 rises with beta (V(I) of the cell rises with I), so the best
beta of a band is where its worst SM1 equals its worst SM0. The four bands' edges are chosen on the
grid so that the bands' worst margins, sorted, are as large as possible (the least first, then the
next). The table in the mirror's units (unit_plan) follows. `--write` writes the committed table
kulref/analysis/bsel_table.txt, which the blocks read (load_table).
"""

import argparse
import itertools
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import Cell
from . import access
from .law import resistance_array

DESIGN = Cell(rh=2500, rl=1220, drh=600, drl=10, rt=917, imax=200e-6)   # the design's cell (F1)
PESSIMISTIC = replace(DESIGN, drl=100)                                  # the first reading
CELLS = {"design": DESIGN, "pessimistic": PESSIMISTIC}

T_MIN, T_MAX = -40, 125          # C, the customer's range
N_CODES = 4
S_ENDS = (0.85, 1.15)            # cell scale s
I2_WINDOW = (0.92, 1.00)         # I2 / I_max
I2_POINTS = 17
BETA_GRID = np.round(np.arange(1.9000, 2.4000 + 1e-9, 0.0002), 6)
N2 = 28                          # units of the I2 group (architecture 6.1 and 6.8: 28 units, 4 um x 4 um)
SUBUNITS = 16                    # the I1 group's fractional part: units of 1/16 of a unit (unit_plan)
TABLE = Path(__file__).with_name("bsel_table.txt")
COMMAND = "python3 -m kulref.analysis.bsel --write"


@dataclass(frozen=True)
class Worst:
    """The worst margin of a band at one beta, and where it occurs."""
    margin: float                # V
    state: str                   # "high" (SM1) or "low" (SM0)
    corner: str
    temp: float                  # C
    vdd: float                   # V
    scale: float
    i2: float                    # A


@dataclass(frozen=True)
class Band:
    code: int
    t_lo: float
    t_hi: float
    beta: float
    worst: Worst


def check_bands(edges):
    """Refuse a band list with a gap, an overlap, an empty band or an edge off the grid.

    edges: [(t_lo, t_hi), ...] in C, in order; together they must cover T_MIN to T_MAX, each band
    starting at the edge where the one before it ends.
    """
    edges = [tuple(e) for e in edges]
    if not edges:
        raise ValueError("band list is empty")
    for lo, hi in edges:
        for t in (lo, hi):
            if not any(math.isclose(t, g, abs_tol=1e-9) for g in access.TEMPS):
                raise ValueError(f"band edge {t!r} C is not on the temperature grid "
                                 f"({access.TEMPS[0]} to {access.TEMPS[-1]} C, 5 C steps and 27 C)")
        if not lo < hi:
            raise ValueError(f"band {lo:g} to {hi:g} C is empty or reversed")
    if edges[0][0] != T_MIN or edges[-1][1] != T_MAX:
        raise ValueError(f"bands cover {edges[0][0]:g} to {edges[-1][1]:g} C, not {T_MIN} to {T_MAX} C")
    for (lo0, hi0), (lo1, hi1) in zip(edges, edges[1:]):
        if lo1 > hi0:
            raise ValueError(f"gap between bands: {hi0:g} C to {lo1:g} C is in no band")
        if lo1 < hi0:
            raise ValueError(f"overlap of bands: {lo1:g} C to {hi0:g} C is in two bands")
    return edges


class Grid:
    """Every condition of the analysis, with V_DS of the access device at I2 precomputed."""

    def __init__(self, tables, corners=access.CORNERS, temps=access.TEMPS, vdds=access.VDDS,
                 scales=S_ENDS, i2_fracs=None):
        missing = [c for c in corners if c not in tables]
        if missing:
            raise ValueError(f"no R_T table for corner(s) {', '.join(missing)}")
        self.corners, self.temps, self.vdds = tuple(corners), tuple(temps), tuple(vdds)
        self.i2_fracs = np.linspace(*I2_WINDOW, I2_POINTS) if i2_fracs is None else np.array(i2_fracs, float)
        self.scales = np.array(scales, dtype=float)
        # vds[c, t, v, k] on the current grid
        self.vds = np.stack([np.stack([np.stack([tables[c].vds[access.TEMPS.index(t), access.VDDS.index(v)]
                                                 for v in self.vdds]) for t in self.temps])
                             for c in self.corners])
        self.i0, self.di = access.CURRENTS[0], access.CURRENTS[1] - access.CURRENTS[0]

    def vds_at(self, ti, current):
        """V_DS [c, v, ...current shape] at temperature index ti, linear in I on the grid."""
        x = (np.asarray(current) - self.i0) / self.di
        n = self.vds.shape[-1]
        if np.any(x < 0) or np.any(x > n - 1):
            raise ValueError("a read current lies outside the swept 60 to 220 uA")
        k = np.clip(np.floor(x).astype(int), 0, n - 2)
        f = x - k
        table = self.vds[:, ti]                              # [c, v, n]
        lo = np.take(table, k, axis=-1)                      # [c, v, *shape]
        hi = np.take(table, k + 1, axis=-1)
        return lo + (hi - lo) * f


def margins_at_temp(cell, grid, ti, betas):
    """(SM1, SM0) in V, shape [beta, corner, vdd, i2, s], at temperature index ti."""
    betas = np.atleast_1d(np.asarray(betas, dtype=float))
    i2 = grid.i2_fracs * cell.imax                                      # [i2]
    i1 = i2[None, :] / betas[:, None]                                   # [beta, i2]
    vt1 = np.moveaxis(grid.vds_at(ti, i1), (0, 1), (1, 2))              # [beta, c, v, i2]
    vt2 = grid.vds_at(ti, i2)[None]                                     # [1, c, v, i2]
    s = grid.scales
    rh1 = resistance_array(cell.rh, cell.drh, cell.imax, i1[..., None], s)   # [beta, i2, s]
    rl1 = resistance_array(cell.rl, cell.drl, cell.imax, i1[..., None], s)
    rh2 = resistance_array(cell.rh, cell.drh, cell.imax, i2[:, None], s)     # [i2, s]
    rl2 = resistance_array(cell.rl, cell.drl, cell.imax, i2[:, None], s)
    i1e, i2e = i1[:, None, None, :, None], i2[None, None, None, :, None]
    vh1 = i1e * rh1[:, None, None] + vt1[..., None]
    vl1 = i1e * rl1[:, None, None] + vt1[..., None]
    vh2 = i2e * rh2[None, None, None] + vt2[..., None]
    vl2 = i2e * rl2[None, None, None] + vt2[..., None]
    a = cell.alpha
    return vh1 - a * vh2, a * vl2 - vl1


def band_indices(grid, t_lo, t_hi):
    return [k for k, t in enumerate(grid.temps) if t_lo - 1e-9 <= t <= t_hi + 1e-9]


def worst_at(cell, grid, tis, beta, states=("high", "low")):
    """The Worst of a band (temperature indices tis) at one beta, over the given states."""
    best = None
    for ti in tis:
        sm1, sm0 = margins_at_temp(cell, grid, ti, beta)
        for state, m in (("high", sm1[0]), ("low", sm0[0])):
            if state not in states:
                continue
            idx = np.unravel_index(np.argmin(m), m.shape)
            value = float(m[idx])
            if best is None or value < best.margin:
                c, v, i, s = idx
                best = Worst(value, state, grid.corners[c], float(grid.temps[ti]), grid.vdds[v],
                             float(grid.scales[s]), float(grid.i2_fracs[i] * cell.imax))
    return best


def worst_pair(cell, grid, tis, beta):
    """(worst SM1, worst SM0) in V over a band at one beta."""
    w1 = w0 = math.inf
    for ti in tis:
        sm1, sm0 = margins_at_temp(cell, grid, ti, beta)
        w1, w0 = min(w1, float(sm1.min())), min(w0, float(sm0.min()))
    return w1, w0


def best_beta(cell, grid, tis, lo=None, hi=None):
    """(beta, Worst): the beta where the band's worst SM1 equals its worst SM0, by bisection."""
    lo = BETA_GRID[0] if lo is None else lo
    hi = BETA_GRID[-1] if hi is None else hi
    d = lambda b: (lambda w: w[0] - w[1])(worst_pair(cell, grid, tis, b))
    dlo, dhi = d(lo), d(hi)
    if not (dlo > 0 > dhi):
        raise ValueError(f"the band's worst SM1 - worst SM0 does not change sign between beta {lo:g} "
                         f"and {hi:g} ({dlo * 1e3:+.3f} / {dhi * 1e3:+.3f} mV)")
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if d(mid) > 0:
            lo = mid
        else:
            hi = mid
        if hi - lo < 1e-9:
            break
    beta = 0.5 * (lo + hi)
    return beta, worst_at(cell, grid, tis, beta)


def temp_curves(cell, grid):
    """(F1, F0): worst SM1 and worst SM0 in V at each temperature index and beta of BETA_GRID."""
    f1 = np.empty((len(grid.temps), len(BETA_GRID)))
    f0 = np.empty_like(f1)
    for ti in range(len(grid.temps)):
        sm1, sm0 = margins_at_temp(cell, grid, ti, BETA_GRID)
        f1[ti] = sm1.reshape(len(BETA_GRID), -1).min(axis=1)
        f0[ti] = sm0.reshape(len(BETA_GRID), -1).min(axis=1)
    return f1, f0


def band_worst_table(f1, f0):
    """W[a, b]: the best worst margin (V, on BETA_GRID) of the band from temperature index a to b."""
    n = f1.shape[0]
    w = np.full((n, n), -np.inf)
    for a in range(n):
        g1, g0 = f1[a].copy(), f0[a].copy()
        for b in range(a + 1, n):
            g1, g0 = np.minimum(g1, f1[b]), np.minimum(g0, f0[b])
            w[a, b] = np.max(np.minimum(g1, g0))
    return w


def leximin_key(values, quantum=1e-6):
    """Sort key: the least value first, then the next; values rounded to quantum (V) so that
    float noise below 1 uV does not decide between two partitions."""
    return tuple(sorted(round(v / quantum) for v in values))


def choose_edges(w, temps, n_codes=N_CODES):
    """Band edges (as temperature lists) that maximise the sorted band worsts (leximin).

    w: band_worst_table; temps: the grid temperatures. Edges lie on the grid; every band spans at
    least one step. Ties go to the first partition in order.
    """
    n = len(temps)
    best, best_key = None, None
    for cut in itertools.combinations(range(1, n - 1), n_codes - 1):
        idx = (0,) + cut + (n - 1,)
        key = leximin_key([w[a, b] for a, b in zip(idx, idx[1:])])
        if best_key is None or key > best_key:
            best, best_key = idx, key
    return [(temps[a], temps[b]) for a, b in zip(best, best[1:])]


def bsel_table(cell, tables, edges=None):
    """[Band, ...] for the four codes (edges chosen by choose_edges unless given), and the single
    band over the whole range as a fifth entry with code -1."""
    grid = Grid(tables)
    if edges is None:
        f1, f0 = temp_curves(cell, grid)
        edges = choose_edges(band_worst_table(f1, f0), grid.temps)
    edges = check_bands(edges)
    out = []
    for code, (lo, hi) in enumerate(edges):
        beta, worst = best_beta(cell, grid, band_indices(grid, lo, hi))
        out.append(Band(code, lo, hi, beta, worst))
    beta, worst = best_beta(cell, grid, band_indices(grid, T_MIN, T_MAX))
    out.append(Band(-1, T_MIN, T_MAX, beta, worst))
    return out, grid


def margin_at_beta(cell, grid, band, beta, states=("high", "low")):
    """The Worst of a band at a given beta (a quantised one), over the given states."""
    return worst_at(cell, grid, band_indices(grid, band.t_lo, band.t_hi), beta, states)


# ---- the table in the mirror's units ----

def whole_units(beta, n2=N2):
    """The I1 group's whole unit count nearest n2 / beta."""
    return max(1, round(n2 / beta))


def fractional_units(beta, n2=N2, q=SUBUNITS):
    """(whole units, sub-units of 1/q): the I1 group nearest n2 / beta in steps of 1/q unit."""
    steps = round(n2 / beta * q)
    return steps // q, steps % q


def unit_plan(cell, grid, bands, n2=N2, q=SUBUNITS):
    """Per code: {'whole': (n1, beta, err %, cost mV), 'fractional': (n1, m, beta, err %, cost mV)}.

    err = quantised beta / the band's beta - 1; cost = the band's worst margin at its beta minus at
    the quantised beta (exact, over the whole band)."""
    plan = []
    for band in bands:
        n1 = whole_units(band.beta, n2)
        bw = n2 / n1
        cw = (band.worst.margin - margin_at_beta(cell, grid, band, bw).margin) * 1e3
        nf, m = fractional_units(band.beta, n2, q)
        bf = n2 / (nf + m / q)
        cf = (band.worst.margin - margin_at_beta(cell, grid, band, bf).margin) * 1e3
        plan.append({"whole": (n1, bw, (bw / band.beta - 1) * 100, cw),
                     "fractional": (nf, m, bf, (bf / band.beta - 1) * 100, cf)})
    return plan


def more_units(bands, tol_pct=0.12, n2_from=N2, n2_to=400):
    """(n2, [n1, ...]): the smallest I2 group, whole units only, whose every code lies within
    tol_pct % of its band's beta; None when no n2 up to n2_to does."""
    for n2 in range(n2_from, n2_to + 1):
        n1s = [whole_units(b.beta, n2) for b in bands]
        if all(abs(n2 / n1 / b.beta - 1) * 100 <= tol_pct for n1, b in zip(n1s, bands)):
            return n2, n1s
    return None


def outside_band(cell, grid, band, steps=1):
    """The Worst of a code used one grid step (5 C) past each edge of its band, where the range
    allows: what a temperature sensor's error of that size costs."""
    k_lo = grid.temps.index(band.t_lo)
    k_hi = grid.temps.index(band.t_hi)
    tis = list(range(max(0, k_lo - steps), min(len(grid.temps) - 1, k_hi + steps) + 1))
    return worst_at(cell, grid, tis, band.beta)


# ---- the committed table ----

HEADER = """\
# BSEL table of the read path: one beta a temperature band, band edges included.
# Generated by `{command}` (kulref/analysis/bsel.py); do not edit, rerun the command.
# A test (tests/test_bsel.py) regenerates it and compares.
# Cell: the design's (R_H 2500, R_L 1220, dR_Hmax 600, dR_Lmax 10 ohm, I_max 200 uA, alpha 0.5).
# Access device: {device}; R_T(I) from benches/own/rt_access.sp.
# Conditions a band: its grid temperatures, MOS corners tt ss ff sf fs, VDD 3.0 / 3.3 / 3.6 V,
# s 0.85 and 1.15, I2 0.92 to 1.00 I_max in 17 points.
# Mirror: the I2 group of {n2} units; the I1 group of n1 whole units and m sub-units of 1/{q} unit.
# beta_units = {n2} / (n1 + m / {q}); quant_pct = beta_units / beta - 1; worst_units_mv at beta_units.
# code t_lo_c t_hi_c beta worst_mv state corner temp_c vdd_v s i2_ua n1 m beta_units quant_pct worst_units_mv
"""


def table_text(cell, grid, bands, plan):
    lines = [HEADER.format(command=COMMAND, device=access.DEVICE, n2=N2, q=SUBUNITS)]
    for band, p in zip(bands[:N_CODES], plan):
        w = band.worst
        nf, m, bf, err, cost = p["fractional"]
        wu = band.worst.margin * 1e3 - cost
        lines.append(f"{band.code} {band.t_lo:g} {band.t_hi:g} {band.beta:.4f} {w.margin * 1e3:.2f} "
                     f"{w.state} {w.corner} {w.temp:g} {w.vdd:.1f} {w.scale:.2f} {w.i2 * 1e6:.1f} "
                     f"{nf} {m} {bf:.4f} {err:+.3f} {wu:.2f}\n")
    return "".join(lines)


@dataclass(frozen=True)
class Code:
    code: int
    t_lo: float
    t_hi: float
    beta: float
    worst_mv: float
    n1: int
    m: int
    beta_units: float


def load_table(path=TABLE):
    """[Code, ...] from the committed table; a missing, short or garbled table is an error."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: the BSEL table is missing (run `{COMMAND}`)")
    codes = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        f = line.split()
        if len(f) != 16:
            raise ValueError(f"{path}: garbled line {line!r}")
        try:
            codes.append(Code(int(f[0]), float(f[1]), float(f[2]), float(f[3]), float(f[4]),
                              int(f[11]), int(f[12]), float(f[13])))
        except ValueError:
            raise ValueError(f"{path}: garbled line {line!r}") from None
    if [c.code for c in codes] != list(range(N_CODES)):
        raise ValueError(f"{path}: codes {[c.code for c in codes]}, not 0 to {N_CODES - 1}")
    check_bands([(c.t_lo, c.t_hi) for c in codes])
    return codes


# ---- command line ----

def figures(cell, grid, bands, plan, prefix=""):
    f = {}
    for band, p in zip(bands[:N_CODES], plan):
        k, w = band.code, band.worst
        f[f"{prefix}bsel{k}_t_lo_c"] = band.t_lo
        f[f"{prefix}bsel{k}_t_hi_c"] = band.t_hi
        f[f"{prefix}bsel{k}_beta"] = band.beta
        f[f"{prefix}bsel{k}_worst_mv"] = w.margin * 1e3
        f[f"{prefix}bsel{k}_worst_at"] = (f"{w.state} {w.corner} {w.temp:g}C {w.vdd:.1f}V "
                                          f"s={w.scale:.2f} i2={w.i2 * 1e6:.1f}uA")
        n1, bw, ew, cw = p["whole"]
        f[f"{prefix}bsel{k}_whole_n1"] = n1
        f[f"{prefix}bsel{k}_whole_beta"] = bw
        f[f"{prefix}bsel{k}_whole_quant_pct"] = ew
        f[f"{prefix}bsel{k}_whole_cost_mv"] = cw
        w5 = outside_band(cell, grid, band)
        f[f"{prefix}bsel{k}_worst_5c_outside_mv"] = w5.margin * 1e3
        nf, m, bf, ef, cf = p["fractional"]
        f[f"{prefix}bsel{k}_units"] = f"{N2}:{nf}+{m}/{SUBUNITS}"
        f[f"{prefix}bsel{k}_units_beta"] = bf
        f[f"{prefix}bsel{k}_units_quant_pct"] = ef
        f[f"{prefix}bsel{k}_units_cost_mv"] = cf
    more = more_units(bands[:N_CODES], n2_to=1000)
    f[f"{prefix}whole_units_n2"] = more[0] if more else "none up to 1000"
    f[f"{prefix}whole_units_n1"] = " ".join(map(str, more[1])) if more else "none"
    single = bands[N_CODES]
    f[f"{prefix}beta_single"] = single.beta
    f[f"{prefix}beta_single_worst_mv"] = single.worst.margin * 1e3
    w = single.worst
    f[f"{prefix}beta_single_worst_at"] = (f"{w.state} {w.corner} {w.temp:g}C {w.vdd:.1f}V "
                                          f"s={w.scale:.2f} i2={w.i2 * 1e6:.1f}uA")
    return f


def fmt(v):
    if isinstance(v, str):
        return v
    if isinstance(v, (int, np.integer)):
        return str(int(v))
    return f"{v:.6g}"


def compute(cell, tables):
    bands, grid = bsel_table(cell, tables)
    plan = unit_plan(cell, grid, bands[:N_CODES])
    return bands, grid, plan


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m kulref.analysis.bsel", description=__doc__.splitlines()[0])
    p.add_argument("--write", action="store_true", help=f"write the committed table {TABLE.name}")
    args = p.parse_args(argv)
    try:
        tables = access.sweep_corners()
    except Exception as err:                                  # a run that cannot finish fails
        print(f"kulref.analysis.bsel: {err}", file=sys.stderr)
        return 1
    print("# kulref.analysis.bsel: worst margins over each band's temperatures, MOS corners tt ss ff sf fs, "
          "VDD 3.0-3.6 V, s 0.85-1.15, I2 0.92-1.00 I_max; R_T(I) from ngspice (benches/own/rt_access.sp)")
    for name, cell in CELLS.items():
        bands, grid, plan = compute(cell, tables)
        prefix = "" if name == "design" else "pess_"
        print(f"# cell {name}: dR_Lmax = {cell.drl:g} ohm" + ("" if not prefix else f", names prefixed {prefix}"))
        for k, v in figures(cell, grid, bands, plan, prefix).items():
            print(f"{k} = {fmt(v)}")
        if name == "design" and args.write:
            TABLE.write_text(table_text(cell, grid, bands, plan))
            print(f"table = {TABLE.relative_to(Path.cwd()) if TABLE.is_relative_to(Path.cwd()) else TABLE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
