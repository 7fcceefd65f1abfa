"""The capacitive ladder of a compensated resistor string: its tap ratio when every inner node has a
shunt capacitance to ground.

A string of n equal series capacitors C (the paired cap_cmim units) from TOP (1 V) to BOT (0 V),
with a shunt c at each of its n - 1 inner nodes (the resistor bodies' capacitance to the substrate):
the node voltages right after a step solve a tridiagonal system. tap_ratio returns V(node k) / V(TOP).
"""

import numpy as np


def tap_ratio(n, shunt_over_series, tap):
    """V(tap) / V(TOP) of the ladder; n units, shunt c / series C, tap an inner node 1 .. n-1."""
    if not isinstance(n, int) or n < 2:
        raise ValueError(f"n = {n!r}: 2 or more units")
    if not isinstance(tap, int) or not 0 < tap < n:
        raise ValueError(f"tap = {tap!r}: an inner node, 1 to {n - 1}")
    if not shunt_over_series >= 0:
        raise ValueError(f"shunt / series = {shunt_over_series!r}: 0 or more")
    size = n - 1
    a = np.zeros((size, size))
    b = np.zeros(size)
    for i in range(size):
        a[i, i] = 2 + shunt_over_series
        if i > 0:
            a[i, i - 1] = -1
        if i < size - 1:
            a[i, i + 1] = -1
    b[0] = 1.0
    return float(np.linalg.solve(a, b)[tap - 1])


def rhigh_node_shunt(w, l, ca=90e-18, cp=25e-18, lhead=0.86e-6):
    """The shunt at an inner node of a string of straight rhigh units w x l (m): the two ends that
    meet there, each with half the body's area and its perimeter, as the kit's rhigh subcircuit
    writes them (resistors_mod.lib: a = (leff + lhead) w / 2, p = leff + lhead + w, at each end)."""
    area = 0.5 * (l + lhead) * w * 1e12      # um^2
    perim = (l + lhead + w) * 1e6            # um
    return 2 * (ca * area + cp * perim)
