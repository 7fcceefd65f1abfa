"""The equal-margin condition (Section III-B, Eq. 10) derived with sympy from the linear roll-off law.

Both read currents are positive, so |I| = I (law.py's smoothing moves R by under 0.01 ohm here).
"""

import sympy as sp

I2, Imax, RH, RL, dRH, dRL, RT, a, b, s, RH2, RL2 = sp.symbols(
    "I2 I_max R_H R_L dR_Hmax dR_Lmax R_T alpha beta s R_H2 R_L2", positive=True)


def derive():
    """(SM1 - SM0 as an expression, Eq. 10 as an Eq in R_H2 and R_L2, the law's R_H2 and R_L2 as a
    substitution, True when SM1 - SM0 = 0 and Eq. 10 agree identically)."""
    i1 = I2 / b
    rh1, rh2 = s * (RH - dRH * i1 / Imax), s * (RH - dRH * I2 / Imax)
    rl1, rl2 = s * (RL - dRL * i1 / Imax), s * (RL - dRL * I2 / Imax)
    sm1 = i1 * (rh1 + RT) - a * I2 * (rh2 + RT)
    sm0 = a * I2 * (rl2 + RT) - i1 * (rl1 + RT)
    law = {RH2: rh2, RL2: rl2}
    den = rh2 + rl2 + 2 * RT
    eq10 = sp.Eq(a * b, 1 + (1 - 1 / b) * s * (dRH + dRL) * (I2 / Imax) / (RH2 + RL2 + 2 * RT))
    # SM1 - SM0 = I1 (R_H1 + R_L1 + 2 R_T) - alpha I2 (R_H2 + R_L2 + 2 R_T); divided by I1 * den
    # it is Eq. 10's right side minus its left side, identically.
    same = sp.simplify((sm1 - sm0) / (i1 * den) - (eq10.rhs - eq10.lhs).subs(law)) == 0
    return sm1 - sm0, eq10, law, same


def beta_closed(eq10, law, values):
    """The root beta > 1 of Eq. 10 (a quadratic in beta) at the given {symbol: number}."""
    roots = [r for r in sp.solve(eq10.subs(law).subs(values), b) if r.is_real and r > 1]
    return float(max(roots))


def values_of(cell, i2=None, scale=1.0):
    """Symbol values of a Cell at I2 (default imax) and scale s."""
    return {I2: cell.imax if i2 is None else i2, Imax: cell.imax, RH: cell.rh, RL: cell.rl,
            dRH: cell.drh, dRL: cell.drl, RT: cell.rt, a: cell.alpha, s: scale}
