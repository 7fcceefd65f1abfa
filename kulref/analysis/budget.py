"""The error budget of architecture section 7, for each BSEL band.

Systematic shifts (R_T's level and rise, I2 anywhere in its window, the cell's spread) are inside the
band's worst nominal margin (bsel.py). The random terms, at the design targets of section 7, are
turned into mV with the margin's sensitivities at the band's worst condition (its state, corner,
temperature, supply, s and I2) and added root-sum-square; the bitline's settling residue is
one-signed and cell-dependent, so it is subtracted whole. What is left must be positive for the
column test (architecture section 8.3) to read every cell right.
"""

import math
from dataclasses import dataclass

from . import _voltages, margins

K_BOLTZMANN = 1.380649e-23       # J/K

# Design targets of architecture section 7 (3 sigma unless said)
BETA_ERR_PCT = 0.7               # beta error
ALPHA_ERR_PCT = 0.3              # alpha error at the sense instant
SA_OFFSET_MV = 1.5               # SA offset after auto-zero
HOLD_VAR_MV = 0.3                # hold-switch injection, varying part
C1_F = 200e-15                   # hold capacitor, first cut (section 6.2)
I2_STEP_PCT = 1.0                # I2 trim step and drift inside the window
SETTLE_PCT = 0.1                 # settling residue at the sense instant, of V_BL (one-signed)


@dataclass(frozen=True)
class Budget:
    worst_mv: float              # the band's worst nominal margin at the code's beta
    state: str
    beta_mv: float               # the random terms, 3 sigma, mV
    alpha_mv: float
    offset_mv: float
    hold_mv: float
    ktc_mv: float
    i2_mv: float
    rss_mv: float
    settle_mv: float             # one-signed
    left_mv: float


def rt_pair(grid, worst, beta):
    """(R_T at I1, R_T at I2) in ohm at the worst condition."""
    ti = grid.temps.index(worst.temp)
    c, v = grid.corners.index(worst.corner), grid.vdds.index(worst.vdd)
    i1, i2 = worst.i2 / beta, worst.i2
    vds = grid.vds_at(ti, [i1, i2])[c, v]
    return vds[0] / i1, vds[1] / i2


def sensitivity(cell, beta, worst, rt1, rt2, name, pct):
    """|change of the worst state's margin| in mV for a change of pct % in beta, alpha or I2
    (beta fixed), central difference."""
    k = 0 if worst.state == "high" else 1
    def at(f):
        kw = dict(i2=worst.i2, rt1=rt1, rt2=rt2, scale=worst.scale)
        if name == "beta":
            return margins(cell, beta * f, **kw)[k]
        if name == "alpha":
            return margins(cell, beta, alpha=cell.alpha * f, **kw)[k]
        if name == "i2":
            kw["i2"] = worst.i2 * f
            return margins(cell, beta, **kw)[k]
        raise ValueError(f"no sensitivity {name!r}")
    d = 1e-3
    per_pct = (at(1 + d) - at(1 - d)) / (2 * d * 100)
    return abs(per_pct * pct) * 1e3


def band_budget(cell, grid, worst, beta, temp_hi, c1=C1_F, settle_pct=SETTLE_PCT):
    """Budget of one band at the code's beta, from its Worst (bsel.worst_at)."""
    rt1, rt2 = rt_pair(grid, worst, beta)
    terms = {
        "beta": sensitivity(cell, beta, worst, rt1, rt2, "beta", BETA_ERR_PCT),
        "alpha": sensitivity(cell, beta, worst, rt1, rt2, "alpha", ALPHA_ERR_PCT),
        "offset": SA_OFFSET_MV,
        "hold": HOLD_VAR_MV,
        "ktc": 3 * math.sqrt(K_BOLTZMANN * (temp_hi + 273.15) / c1) * 1e3,
        "i2": sensitivity(cell, beta, worst, rt1, rt2, "i2", I2_STEP_PCT),
    }
    rss = math.sqrt(sum(v * v for v in terms.values()))
    # Residue: C1 short by settle_pct of V_BL1 lowers SM1; the tap short by settle_pct of alpha V_BL2
    # lowers SM0. Voltages at the worst condition.
    vh1, _, _, vl2, _ = _voltages(cell, beta, worst.i2, rt1, rt2, worst.scale)
    settle = settle_pct / 100 * (vh1 if worst.state == "high" else cell.alpha * vl2) * 1e3
    w = worst.margin * 1e3
    return Budget(w, worst.state, terms["beta"], terms["alpha"], terms["offset"], terms["hold"],
                  terms["ktc"], terms["i2"], rss, settle, w - rss - settle)
