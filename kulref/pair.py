"""ABBA matched pair of sg13_hv_nmos or sg13_hv_pmos units, with end dummies and a guard ring.

Two devices A and B with a common source S. Each row holds A B B A (odd rows B A A B, so that A and B
each take the row ends equally often), rows alternate in orientation (mirrored about x), and each
device is 2 x rows units of W x L with `ng` fingers in parallel: both centroids lie at the array's
centre. The drawing (a dummy unit at both row ends, a dummy row below and above, tap strips, the guard
ring, Metal3 trunks) is kulref/array.py's: nmosHV units inside a ptap ring on VSS, pmosHV units in an
n-well inside an ntap ring on VDD. Ports: DA GA DB GB S and the ring's net.
"""

from . import array
from .devices import ParameterError

RING_NET = {"nmosHV": "VSS", "pmosHV": "VDD"}
ORDER = ["DA", "GA", "DB", "GB", "S"]


def abba_grid(rows):
    """rows x 4 units: A B B A, then B A A B, alternately."""
    if not isinstance(rows, int) or rows < 1:
        raise ParameterError(f"rows = {rows!r}: a whole number, 1 or more")
    a, b = ("GA", "DA", "S"), ("GB", "DB", "S")
    return [[a, b, b, a] if r % 2 == 0 else [b, a, a, b] for r in range(rows)]


def pair(layout, name, kind, w, l, ng=1, rows=1, dummies=1, ring_width=0.5):
    """Draw the pair as a new top cell `name`; returns the cell. w is one unit's total width (um)."""
    if kind not in RING_NET:
        raise ParameterError(f"kind = {kind!r}: one of {', '.join(RING_NET)}")
    return array.array(layout, name, kind, abba_grid(rows), w, l, ng, dummies=dummies,
                       ring_net=RING_NET[kind], ring_width=ring_width, order=ORDER)
