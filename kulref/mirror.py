"""Ratioed common-centroid current mirror of sg13_hv_pmos units, with dummies and an n-well tie ring.

groups: [(name, units), ...]; the first group is the diode-connected input (its drains are the gate
net), the others are outputs. Units of all groups are interleaved point-symmetrically about the array
centre, so every group's centroid is the centre. The drawing (end dummies, dummy rows, channels, tap
strips, the n-well ring on VDD, Metal3 trunks) is kulref/array.py's.
"""

from . import array
from .devices import ParameterError


def centroid_grid(counts, rows):
    """A rows x cols grid of group indices, point-symmetric about its centre (every group's centroid
    at the centre) and interleaved in raster order. Raises ParameterError where that cannot be."""
    if not isinstance(rows, int) or rows < 1:
        raise ParameterError(f"rows = {rows!r}: a whole number, 1 or more")
    if not counts or any(not isinstance(c, int) or c < 1 for c in counts):
        raise ParameterError(f"unit counts {counts!r}: whole numbers, 1 or more each")
    total = sum(counts)
    if total % rows:
        raise ParameterError(f"rows = {rows}: the {total} units do not fill whole rows (a divisor of {total} is needed)")
    cols = total // rows
    odd = [k for k, c in enumerate(counts) if c % 2]
    if total % 2 == 0 and odd or len(odd) > 1:
        raise ParameterError(f"unit counts {counts}: a common-centroid placement takes at most one odd count, "
                             "and none when the total is even")
    half = total // 2
    pairs = [c // 2 for c in counts]
    order, given = [], [0] * len(counts)
    for k in range(half):  # each slot to the group furthest behind its even share
        group = max(range(len(counts)), key=lambda g: (pairs[g] * (k + 1) / half - given[g], -g) if given[g] < pairs[g] else (-1e9, 0))
        given[group] += 1
        order.append(group)
    grid = [[None] * cols for _ in range(rows)]
    sites = [(r, c) for r in range(rows) for c in range(cols)]
    for (r, c), group in zip(sites[:half], order):
        grid[r][c] = group
        grid[rows - 1 - r][cols - 1 - c] = group
    if odd:
        grid[rows // 2][cols // 2] = odd[0]
    return grid


def mirror(layout, name, groups, w, l, ng=1, rows=1, dummies=1, ring_width=0.5):
    """Draw the mirror as a new top cell `name`; returns the cell. Ports: VDD and each group's name."""
    names = [g[0] for g in groups]
    if len(groups) < 2 or len(set(names)) != len(names) or "VDD" in names:
        raise ParameterError(f"groups {groups!r}: an input and at least one output, each with its own name (not VDD)")
    grid = centroid_grid([g[1] for g in groups], rows)
    units = [[(names[0], names[g], "VDD") for g in row] for row in grid]
    return array.array(layout, name, "pmosHV", units, w, l, ng, dummies=dummies, ring_net="VDD",
                       ring_width=ring_width, order=names)
