"""The MTJ resistance law that the analysis and models/mtj.va share (architecture section 3).

R(I) = s * (R0 - dRmax * |I|_s / I_max), the linear roll-off of the paper's Section III-B (Eq. 15),
with |I| smoothed near zero as |I|_s = sqrt(I^2 + ISMOOTH^2) - ISMOOTH so that Newton sees a smooth
branch. models/mtj.va uses the same ISMOOTH; the smoothing moves R by under 0.01 ohm above 1 uA.
Above I_max (outside every read) the roll-off saturates smoothly at (1 + RSAT) I_max, as in
models/mtj.va, so that V = I R(I) keeps rising; up to I_max the law is the paper's.
"""

import math

import numpy as np

ISMOOTH = 1e-9  # A, the same constant as `ismooth` in models/mtj.va
RSAT = 0.2      # the same as `rsat` in models/mtj.va


def abs_smooth(current):
    """|I| smoothed near zero, in A."""
    return math.sqrt(current * current + ISMOOTH * ISMOOTH) - ISMOOTH


def resistance(r0, dr, imax, current, scale=1.0):
    """Resistance in ohm of one MTJ state at the given read current (A)."""
    ia = abs_smooth(current)
    if ia > imax:
        ia = imax + RSAT * imax * math.tanh((ia - imax) / (RSAT * imax))
    return scale * (r0 - dr * ia / imax)


def resistance_array(r0, dr, imax, current, scale=1.0):
    """resistance() over numpy arrays (current and scale broadcast), in ohm; the same law."""
    i = np.asarray(current, dtype=float)
    ia = np.sqrt(i * i + ISMOOTH * ISMOOTH) - ISMOOTH
    ia = np.where(ia > imax, imax + RSAT * imax * np.tanh((ia - imax) / (RSAT * imax)), ia)
    return np.asarray(scale, dtype=float) * (r0 - dr * ia / imax)
