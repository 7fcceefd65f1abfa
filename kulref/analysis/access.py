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
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ..sweep import ROOT, SpiceError, run_raw

DECK = Path("benches/own/rt_access.sp")
CORNERS = ("tt", "ss", "ff", "sf", "fs")         # the five MOS corners of cornerMOShv.lib
TEMPS = tuple(sorted(set(range(-40, 126, 5)) | {27}))   # C, 35 points: 5 C steps and 27 C
VDDS = (3.0, 3.3, 3.6)                           # V, word line at VDD
CURRENTS = tuple(round(60e-6 + 2e-6 * k, 12) for k in range(81))   # A, 60 to 220 uA
DEVICE = "sg13_hv_nmos W 1.655 um, L 0.45 um, ng 1, m 1; word line at VDD, source and body at VSS"

_LIB = re.compile(r"^(\.lib\s+\S+cornerMOShv\.lib\s+)mos_tt\s*$", re.M)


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
    vds = np.full((len(TEMPS), len(VDDS), len(CURRENTS)), np.nan)
    count, declared = 0, None
    for line in text.splitlines():
        if line.startswith("rt_points"):
            m = re.fullmatch(r"rt_points = (\d+)", line.strip())
            if not m:
                raise SpiceError(f"{corner}: garbled line {line!r}")
            declared = int(m.group(1))
            continue
        if not line.startswith("rt"):
            continue
        fields = line.split()
        if fields[0] != "rt" or len(fields) != 5:
            raise SpiceError(f"{corner}: garbled line {line!r}")
        try:
            t, v, i, vd = (float(x) for x in fields[1:])
        except ValueError:
            raise SpiceError(f"{corner}: garbled line {line!r}") from None
        try:
            ti, vi = _index(TEMPS, t, "temperature"), _index(VDDS, v, "VDD")
            ii = _current_index(i)
        except ValueError as e:
            raise SpiceError(f"{corner}: line {line!r}: {e}") from None
        if not (math.isfinite(vd) and vd > 0):
            raise SpiceError(f"{corner}: line {line!r}: V_DS must be a positive number")
        if not math.isnan(vds[ti, vi, ii]):
            raise SpiceError(f"{corner}: line {line!r}: this point was printed twice")
        vds[ti, vi, ii] = vd
        count += 1
    if declared is None:
        raise SpiceError(f"{corner}: ngspice printed no `rt_points = N` (the run did not finish)")
    if declared != count or np.isnan(vds).any():
        missing = int(np.isnan(vds).sum())
        raise SpiceError(f"{corner}: {count} rt lines read, the deck counted {declared}; "
                         f"{missing} grid points missing")
    return RtTable(corner, vds)


def _current_index(i):
    k = round((i - CURRENTS[0]) / 2e-6)
    if not (0 <= k < len(CURRENTS)) or abs(CURRENTS[k] - i) > 1e-9:
        raise ValueError(f"current {i!r} A is not on the swept grid")
    return k


def deck_text(corner):
    """The deck with its .lib line set to mos_<corner>."""
    if corner not in CORNERS:
        raise ValueError(f"corner {corner!r}: one of {', '.join(CORNERS)}")
    text = (ROOT / DECK).read_text()
    new, n = _LIB.subn(lambda m: m.group(1) + f"mos_{corner}", text)
    if n != 1:
        raise SpiceError(f"{DECK}: expected one `.lib ...cornerMOShv.lib mos_tt` line, found {n}")
    return new


def sweep_corner(corner, folder):
    return parse(run_raw(deck_text(corner), Path(folder), kit=True), corner)


def sweep_corners(corners=CORNERS, folder=None, jobs=None):
    """{corner: RtTable}, one ngspice run a corner in folder/<corner>/ (default build/analysis/rt)."""
    folder = Path(folder or ROOT / "build" / "analysis" / "rt")
    jobs = jobs or min(len(corners), 8)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {c: pool.submit(sweep_corner, c, folder / c) for c in corners}
        return {c: f.result() for c, f in futures.items()}
