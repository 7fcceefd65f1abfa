"""Hand analysis of the nondestructive self-reference read (architecture section 3).

Paper: "A Nondestructive Self-Reference Scheme for Spin-Transfer Torque Random Access Memory
(STT-RAM)", Chen et al., DATE 2010. Two reads of one cell, I1 = I2 / beta, then I2; the first bitline
voltage is held, the second divided by alpha, and the two compared (Section III-A):

    SM1 = I1 (R_H1 + R_T1) - alpha I2 (R_H2 + R_T2)     high state reads right when SM1 > 0
    SM0 = alpha I2 (R_L2 + R_T2) - I1 (R_L1 + R_T1)     low state reads right when SM0 > 0

R(I) is the shared linear roll-off law of law.py. Voltages in V, resistances in ohm, currents in A.
The symbolic derivation of Eq. 10 is in symbolic.py; the command line and report in __main__.py.
"""

import math
from dataclasses import dataclass

import numpy as np

from .law import resistance

__all__ = ["Cell", "margins", "beta_equal", "beta_range", "alpha_range", "rt_shift_range",
           "symmetric", "worst_margin", "robust_beta", "sensitivities", "scale_range"]


@dataclass(frozen=True)
class Cell:
    """One 1T1J cell: the MTJ states at near-zero current, their roll-off at imax, the access R_T."""
    rh: float            # ohm, high state at near-zero current
    rl: float            # ohm, low state at near-zero current
    drh: float           # ohm, high-state roll-off at imax
    drl: float           # ohm, low-state roll-off at imax
    rt: float            # ohm, access transistor
    imax: float          # A, largest non-disturbing read current
    alpha: float = 0.5   # divider ratio V_BO / V_BL2

    def __post_init__(self):
        for name, unit in (("rh", "ohm"), ("rl", "ohm"), ("drh", "ohm"), ("drl", "ohm"),
                           ("rt", "ohm"), ("imax", "A"), ("alpha", "")):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{name} = {value!r}: must be a finite number ({unit or 'ratio'})")
        for name, unit in (("rh", "ohm"), ("rl", "ohm"), ("drh", "ohm"), ("drl", "ohm"), ("imax", "A")):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} = {getattr(self, name)!r} {unit}: must be > 0 {unit}")
        if self.drh >= self.rh:
            raise ValueError(f"drh = {self.drh!r} ohm: must be < rh = {self.rh!r} ohm (0 < drh < rh)")
        if self.drl >= self.rl:
            raise ValueError(f"drl = {self.drl!r} ohm: must be < rl = {self.rl!r} ohm (0 < drl < rl)")
        if self.rt < 0:
            raise ValueError(f"rt = {self.rt!r} ohm: must be >= 0 ohm")
        if not 0 < self.alpha < 1:
            raise ValueError(f"alpha = {self.alpha!r}: must be in (0, 1), 0 and 1 excluded")


def _voltages(cell, beta, i2=None, rt1=None, rt2=None, scale=1.0):
    """Bitline voltages (V_H1, V_H2, V_L1, V_L2) and I2 of the two reads."""
    i2 = cell.imax if i2 is None else i2
    rt1 = cell.rt if rt1 is None else rt1
    rt2 = rt1 if rt2 is None else rt2
    i1 = i2 / beta
    vh1 = i1 * (resistance(cell.rh, cell.drh, cell.imax, i1, scale) + rt1)
    vh2 = i2 * (resistance(cell.rh, cell.drh, cell.imax, i2, scale) + rt2)
    vl1 = i1 * (resistance(cell.rl, cell.drl, cell.imax, i1, scale) + rt1)
    vl2 = i2 * (resistance(cell.rl, cell.drl, cell.imax, i2, scale) + rt2)
    return vh1, vh2, vl1, vl2, i2


def margins(cell, beta, i2=None, alpha=None, rt1=None, rt2=None, scale=1.0):
    """(SM1, SM0) in V. I2 defaults to imax, R_T1 to cell.rt, R_T2 to R_T1, alpha to cell.alpha."""
    alpha = cell.alpha if alpha is None else alpha
    vh1, vh2, vl1, vl2, _ = _voltages(cell, beta, i2, rt1, rt2, scale)
    return vh1 - alpha * vh2, alpha * vl2 - vl1


def _root(f, lo, hi):
    """Bisection: the x in [lo, hi] where f changes sign (f(lo) > 0 > f(hi) or the reverse)."""
    flo = f(lo)
    if flo * f(hi) > 0:
        raise ValueError(f"no sign change of the margin between beta/scale {lo} and {hi}")
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        fmid = f(mid)
        if fmid == 0 or hi - lo < 1e-13 * abs(mid):
            return mid
        if (fmid > 0) == (flo > 0):
            lo, flo = mid, fmid
        else:
            hi = mid
    return 0.5 * (lo + hi)


# beta = 1 gives SM1 - SM0 > 0 and SM0 < 0 (alpha < 1); beta -> infinity gives SM1 < 0 < SM0.
BETA_LO, BETA_HI = 1.0, 1e4


def beta_equal(cell, i2=None):
    """The beta where SM1 = SM0 (Section III-B, Eq. 10), solved on the exact margins."""
    def diff(b):
        sm1, sm0 = margins(cell, b, i2)
        return sm1 - sm0
    return _root(diff, BETA_LO, BETA_HI)


def beta_range(cell, i2=None):
    """(beta_min, beta_max) with both margins > 0 (Section IV-A, Eq. 15 to 17).

    SM0 = 0 at beta_min, SM1 = 0 at beta_max. (nan, nan) when no beta gives both > 0 (Eq. 17 fails).
    """
    beq = beta_equal(cell, i2)
    if min(margins(cell, beq, i2)) <= 0:
        return math.nan, math.nan
    return (_root(lambda b: margins(cell, b, i2)[1], BETA_LO, beq),
            _root(lambda b: margins(cell, b, i2)[0], beq, BETA_HI))


def alpha_range(cell, beta=None, i2=None):
    """(dev_min, dev_max), relative: alpha * (1 + dev) keeps both margins > 0 (Section IV-C, Eq. 20).

    Exact, the margins being linear in alpha: SM1 = 0 at dev_max, SM0 = 0 at dev_min.
    beta defaults to beta_equal.
    """
    beta = beta_equal(cell, i2) if beta is None else beta
    vh1, vh2, vl1, vl2, _ = _voltages(cell, beta, i2)
    return vl1 / (cell.alpha * vl2) - 1, vh1 / (cell.alpha * vh2) - 1


def rt_shift_range(cell, beta=None, i2=None):
    """(d_min, d_max) in ohm: R_T2 = R_T1 + d keeps both margins > 0 (Section IV-B, Eq. 19).

    Exact, the margins being linear in R_T2: SM1 = 0 at d_max, SM0 = 0 at d_min.
    beta defaults to beta_equal.
    """
    beta = beta_equal(cell, i2) if beta is None else beta
    sm1, sm0 = margins(cell, beta, i2)
    i2 = cell.imax if i2 is None else i2
    return -sm0 / (cell.alpha * i2), sm1 / (cell.alpha * i2)


def symmetric(lo, hi, centre=0.0):
    """The symmetric tolerance +/-t around centre that fits inside [lo, hi]: the nearer edge."""
    return min(centre - lo, hi - centre)


def worst_margin(cell, beta, lo=0.90, hi=1.00, n=101):
    """(worst, worst SM1, worst SM0) in V over I2 in [lo, hi] * imax (n points), beta fixed."""
    pts = [margins(cell, beta, f * cell.imax) for f in np.linspace(lo, hi, n)]
    w1 = min(p[0] for p in pts)
    w0 = min(p[1] for p in pts)
    return min(w1, w0), w1, w0


def robust_beta(cell, lo=0.90, hi=1.00, n=101):
    """(beta, worst margin in V): the fixed beta that maximises the worst margin over the I2 window.

    The worst SM1 falls and the worst SM0 rises with beta, so the optimum is where they are equal.
    """
    def diff(b):
        _, w1, w0 = worst_margin(cell, b, lo, hi, n)
        return w1 - w0
    beta = _root(diff, BETA_LO, BETA_HI)
    return beta, worst_margin(cell, beta, lo, hi, n)[0]


def sensitivities(cell, beta=None, step_pct=0.1):
    """{name: (dSM1, dSM0)} in mV per % change of beta, alpha, R_T (both reads), I2 (beta fixed)
    and cell scale s, at beta (default beta_equal), I2 = imax; central difference of +/-step_pct %.
    """
    beta = beta_equal(cell) if beta is None else beta
    k = step_pct / 100

    def at(name, f):
        return {"beta": lambda: margins(cell, beta * f),
                "alpha": lambda: margins(cell, beta, alpha=cell.alpha * f),
                "rt": lambda: margins(cell, beta, rt1=cell.rt * f),
                "i2": lambda: margins(cell, beta, i2=cell.imax * f),
                "scale": lambda: margins(cell, beta, scale=f)}[name]()

    out = {}
    for name in ("beta", "alpha", "rt", "i2", "scale"):
        up, dn = at(name, 1 + k), at(name, 1 - k)
        out[name] = tuple((u - d) * 1e3 / (2 * step_pct) for u, d in zip(up, dn))
    return out


def scale_range(cell, budget, beta=None, i2=None):
    """(s_min, s_max): the whole-cell scale s (all four resistances x s, R_T fixed) over which
    min(SM1, SM0) >= budget (V), beta (default beta_equal) and I2 fixed. Either edge may be
    0 or inf when the margins never fall to the budget on that side.

    Exact, the margins being linear in s: SM = a + b s, a from s = 0, b from s = 1.
    """
    beta = beta_equal(cell, i2) if beta is None else beta
    a = margins(cell, beta, i2, scale=0.0)
    b = [m1 - m0 for m1, m0 in zip(margins(cell, beta, i2, scale=1.0), a)]
    lo, hi = 0.0, math.inf
    for ai, bi in zip(a, b):
        if bi > 0:
            lo = max(lo, (budget - ai) / bi)
        elif bi < 0:
            hi = min(hi, (budget - ai) / bi)
        elif ai < budget:
            return math.nan, math.nan
    return (lo, hi) if lo < hi else (math.nan, math.nan)
