"""R_T(I) of the customer's access device from ngspice, over MOS corners, temperature and supply.

Architecture section 3, point 2. benches/own/rt_access.sp sweeps the read current into one
sg13_hv_nmos (W 1.655 um, L 0.45 um, word line at VDD, source at VSS) over the grid below and prints
`rt TEMP_C VDD_V I_A VDS_V` lines; this module runs it once for each MOS corner (one ngspice run a
corner, one thread each, one run folder each) and reads the lines strictly: a missing, doubled,
garbled or off-grid line, or a count that disagrees with `rt_points`, is an error, never a gap.

    from kulref.analysis.access import sweep_corners
    rt = sweep_corners()                   # {corner: RtTable}
    rt["ss"].rt(125, 3.0, 192e-6)          # ohm, V_DS / I
"""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ..sweep import ROOT, SpiceError, grid_index, run_raw, sub_once, table_rows

DECK = Path("benches/own/rt_access.sp")
CORNERS = ("tt", "ss", "ff", "sf", "fs")         # the five MOS corners of cornerMOShv.lib
TEMPS = tuple(sorted(set(range(-40, 126, 5)) | {27}))   # C, 35 points: 5 C steps and 27 C
VDDS = (3.0, 3.3, 3.6)                           # V, word line at VDD
CURRENTS = tuple(round(60e-6 + 2e-6 * k, 12) for k in range(81))   # A, 60 to 220 uA
DEVICE = "sg13_hv_nmos W 1.655 um, L 0.45 um, ng 1, m 1; word line at VDD, source and body at VSS"

_LIB = r"^(\.lib\s+\S+cornerMOShv\.lib\s+)mos_tt[ \t]*$"


class RtTable:
    """V_DS(T, VDD, I) of one MOS corner on the deck's grid; R_T by linear interpolation in I."""

    def __init__(self, corner, vds):
        self.corner = corner
        self.vds = np.asarray(vds, dtype=float)      # [temp, vdd, current], V
        want = (len(TEMPS), len(VDDS), len(CURRENTS))
        if self.vds.shape != want:
            raise ValueError(f"{corner}: V_DS table of shape {self.vds.shape}, not {want}")
        self.currents = np.array(CURRENTS)

    def vds_at(self, temp, vdd, current):
        """V_DS in V at a grid temperature and supply; current (A, scalar or array) inside the grid."""
        ti, vi = _index(TEMPS, temp, "temperature"), _index(VDDS, vdd, "VDD")
        current = np.asarray(current, dtype=float)
        if np.any(current < CURRENTS[0]) or np.any(current > CURRENTS[-1]):
            raise ValueError(f"current {current.min():.4g} to {current.max():.4g} A: outside the swept "
                             f"{CURRENTS[0]:g} to {CURRENTS[-1]:g} A")
        return np.interp(current, self.currents, self.vds[ti, vi])

    def rt(self, temp, vdd, current):
        """R_T = V_DS / I in ohm."""
        return self.vds_at(temp, vdd, current) / np.asarray(current, dtype=float)


def _index(grid, value, what):
    for k, g in enumerate(grid):
        if math.isclose(g, value, rel_tol=0, abs_tol=1e-6):
            return k
    raise ValueError(f"{what} {value!r} is not on the swept grid {grid[0]} ... {grid[-1]}")


def parse(text, corner="?"):
    """An RtTable from the deck's standard output. Raises SpiceError on any missing or garbled line."""
    label = f"rt_access {corner}"
    vds = np.full((len(TEMPS), len(VDDS), len(CURRENTS)), np.nan)
    for t, v, i, vd in table_rows(text, "rt", 4, label, key=3):
        ti, vi = grid_index(TEMPS, t, "temperature", label, 1e-6), grid_index(VDDS, v, "VDD", label, 1e-6)
        ii = grid_index(CURRENTS, i, "current", label, 1e-9)
        if not vd > 0:
            raise SpiceError(f"{label}: V_DS {vd!r} at {t:g} C, {v:g} V, {i:g} A: must be a positive number")
        if not math.isnan(vds[ti, vi, ii]):
            raise SpiceError(f"{label}: {t:g} C, {v:g} V, {i:g} A: this point was printed twice")
        vds[ti, vi, ii] = vd
    if np.isnan(vds).any():
        raise SpiceError(f"{label}: {int(np.isnan(vds).sum())} grid points missing")
    return RtTable(corner, vds)


def deck_text(corner):
    """The deck with its .lib line set to mos_<corner>."""
    if corner not in CORNERS:
        raise ValueError(f"corner {corner!r}: one of {', '.join(CORNERS)}")
    return sub_once(_LIB, lambda m: m.group(1) + f"mos_{corner}", (ROOT / DECK).read_text(),
                    "`.lib ...cornerMOShv.lib mos_tt`", str(DECK))


def sweep_corner(corner, folder):
    return parse(run_raw(deck_text(corner), Path(folder), kit=True), corner)


def sweep_corners(corners=CORNERS, folder=None, jobs=None):
    """{corner: RtTable}, one ngspice run a corner in folder/<corner>/ (default build/analysis/rt)."""
    folder = Path(folder or ROOT / "build" / "analysis" / "rt")
    jobs = jobs or min(len(corners), 8)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {c: pool.submit(sweep_corner, c, folder / c) for c in corners}
        return {c: f.result() for c, f in futures.items()}
