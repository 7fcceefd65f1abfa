"""rcs: the switched read-current source (cells/rcs/rcs.spice) with iref inside it; docs/rcs.md, Layout, gives the plan."""

import importlib.util
import sys
from pathlib import Path

from kulref import array, block, logic, mirror, resstring, route, tech
from kulref.devices import ParameterError

# Sizes that may still move while the circuit is tuned (one line each): units, and W, L of a unit in um
MU_UNITS = 4                         # pull-up diode MU, pmos W 4, L 1 (in rcs_C)
MF_UNITS, MF_W, MF_L = 8, 5.0, 0.5   # follower MF, pmos, body on PG (rcs_F)
CD_UNITS, CD_W, CD_L = 2, 5.0, 5.0   # loop capacitor CD, nmos (rcs_CD)
MA_UNITS, MA_W, MA_L = 4, 5.0, 1.0   # follower MA, nmos (rcs_MA)
RA_UNITS = 4                         # RA, rhigh W 1, L 10 in series (rcs_RA)

GRID_ROWS = 7    # rows of rcs_M and rcs_C (odd: a centre row for the odd groups)
GAP = 3000       # nm between blocks in a row
PORTS = ["BL", "PD", "RD1", "RD2", "BSEL0", "BSEL1", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "VDD", "VSS"]
INTERNAL = ["b1p", "b2p", "b1n", "b2n", "k1n", "k1m", "k2n", "k2m", "ap", "cn"]   # nets that one array joins on its own trunk
# iref's stubs from the cell outward: PD's nearest the cell, D's riser between VSS's and VDD's
REF_STUBS = ["PD", "VSS", "D", "VDD", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0"]
# the channel's groups of nets, bottom rows first: BL; the output logic's nets (each with an empty row
# on both sides, each output's beside the other's, which is static while this one switches); the quiet
# analog nets (each between shield rows of VSS); the static nets; PD and PDB
BL_ROW = ["BL"]
OUTPUT_LOGIC = ["RD1", "RD2", "BK1", "BK2", "DK1", "DK2", "BK1B", "BK2B", "DK1B", "DK2B"]
QUIET = ["PG", "PC", "D", "A", "MIS", "M2S", "M1S", "MFS", "X1", "X2", "FD", "SA", "SB", "SC"]
STATIC = ["VDD", "VSS", "BSEL0", "BSEL1", "ASB", "AS", "BSB", "BS", "CSB", "CS", "PBS",
          "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4"]
POWER_DOWN = ["PD", "PDB"]   # the top rows: the power-down switches' gate risers stop at once


def load_iref():
    """cells/iref/layout.py as a module (its draw(layout) draws the cell iref)."""
    path = Path(__file__).resolve().parents[1] / "iref" / "layout.py"
    spec = importlib.util.spec_from_file_location("iref_layout", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def centred(counts, rows):
    """A rows x cols grid (cols the least odd number that holds every unit; rows odd) of group
    indices, None for a dummy, with every group's mean row and column at the centre site."""
    total = sum(counts)
    cols = -(-total // rows)
    cols += 1 - cols % 2
    if rows % 2 == 0 or rows < 3 or cols < 5:
        raise ParameterError(f"a {rows} x {cols} grid: both odd, at least 3 x 5")
    dummy = len(counts)
    groups = list(counts) + [rows * cols - total]
    odd = [g for g, n in enumerate(groups) if n % 2]
    ones = [g for g in odd if groups[g] == 1]
    if len(ones) > 1:
        raise ParameterError(f"counts {counts}: more than one group of one unit cannot all sit at the centre")
    mid = ones[0] if ones else (dummy if dummy in odd else odd[0])
    rest = [g for g in odd if g != mid]
    grid = [[None] * cols for _ in range(rows)]
    r0, c0 = rows // 2, cols // 2
    grid[r0][c0] = mid
    left = list(groups)
    left[mid] -= 1
    for k, (a, b) in enumerate(zip(rest[0::2], rest[1::2]), start=1):   # a triangle and its mirror image
        if 4 * k + 1 > cols or min(groups[a], groups[b]) < 3:
            raise ParameterError(f"counts {counts}: no room for the odd groups' triangles in {cols} columns")
        for dr, dc in ((0, 2 * k), (1, -k), (-1, -k)):
            grid[r0 + dr][c0 + dc], grid[r0 - dr][c0 - dc] = a, b
        left[a] -= 3
        left[b] -= 3
    # kulref's array spaces its rows alternately by a source/drain and a gate channel, so a row at an odd
    # offset from the centre row lies (sd - gate channel) / 2 off its grid place: every group gets about
    # the grid's share of its units on those rows, so that the groups' centroids shift alike
    odd_row = [abs(r - r0) % 2 == 1 for r in range(rows)]
    share = sum(odd_row) / rows
    slots = {cls: [(r, c) for r in range(rows) for c in range(cols) if odd_row[r] == cls
                   and (r, c) < (rows - 1 - r, cols - 1 - c) and grid[r][c] is None
                   and grid[rows - 1 - r][cols - 1 - c] is None] for cls in (True, False)}
    fixed = [sum(1 for r in range(rows) for c in range(cols) if grid[r][c] == g and odd_row[r]) for g in range(len(groups))]
    ideal = [min(max((n * share - fixed[g]) / 2, 0), left[g] // 2) for g, n in enumerate(groups)]
    on_odd = [int(v) for v in ideal]
    for g in sorted(range(len(groups)), key=lambda g: (on_odd[g] - ideal[g], g)):   # the largest remainders
        if sum(on_odd) < len(slots[True]) and on_odd[g] < left[g] // 2:
            on_odd[g] += 1
    if sum(on_odd) != len(slots[True]):
        raise ParameterError(f"counts {counts}: the pairs do not fill the rows at odd offsets ({sum(on_odd)} of {len(slots[True])})")
    for cls, pairs in ((True, on_odd), (False, [left[g] // 2 - on_odd[g] for g in range(len(groups))])):
        given = [0] * len(groups)
        for k, (r, c) in enumerate(slots[cls]):   # each pair to the group furthest behind its even share
            g = max(range(len(groups)), key=lambda g: (pairs[g] * (k + 1) / len(slots[cls]) - given[g], -g)
                    if given[g] < pairs[g] else (-1e9, 0))
            given[g] += 1
            grid[r][c] = grid[rows - 1 - r][cols - 1 - c] = g
    for g, n in enumerate(groups):
        sites = [(r, c) for r in range(rows) for c in range(cols) if grid[r][c] == g]
        if len(sites) != n or (n and (sum(r for r, _ in sites) != n * r0 or sum(c for _, c in sites) != n * c0)):
            raise RuntimeError(f"group {g}: {len(sites)} units, centroid off the centre")
    return [[None if g == dummy else g for g in row] for row in grid]


def units(grid, devices):
    """A grid of group indices as a grid of (gate, drain, source) units, None (a dummy) kept."""
    return [[None if g is None else devices[g] for g in row] for row in grid]


def draw(layout):
    """Draw rcs and its blocks into `layout`; returns the cell rcs."""
    # mirror and cascodes, common-centroid; splitter, point-symmetric; MF in its own well on PG
    m = array.array(layout, "rcs_M", "pmosHV", units(centred([4, 28, 13, 1], GRID_ROWS), [
        ("PG", "MIS", "VDD"), ("PG", "M2S", "VDD"), ("PG", "M1S", "VDD"), ("PG", "MFS", "VDD")]), w=4.0, l=4.0)
    c = array.array(layout, "rcs_C", "pmosHV", units(centred([4, 28, 13, MU_UNITS], GRID_ROWS), [
        ("PC", "D", "MIS"), ("PC", "X2", "M2S"), ("PC", "X1", "M1S"), ("PG", "PG", "VDD")]), w=4.0, l=1.0)
    split = mirror.centroid_grid([6, 2, 6], 1)[0]
    split = split[:7] + [3, 4] + split[7:]          # SB and SC side by side at the centre
    s = array.array(layout, "rcs_S", "pmosHV", [[("PC", ("X1", "SA", "VSS", "SB", "SC")[g], "MFS") for g in split]],
                    w=1.0, l=4.0)
    # MF in its own n-well on PG, a logic row: the follower needs no matching
    f = logic.row(layout, "rcs_F", "pmosHV", [("A", "FD", "PG", MF_UNITS * MF_W, MF_L, MF_UNITS)], tap_net="PG")
    # output steering, pmos L 0.5: switches, not matched; each output's BL and VSS switches share their X
    sw = logic.row(layout, "rcs_SW", "pmosHV", [("BK2", "BL", "X2", 32.0, 0.5, 8), ("DK2", "VSS", "X2", 32.0, 0.5, 8),
                                               ("BK1", "BL", "X1", 16.0, 0.5, 4), ("DK1", "VSS", "X1", 16.0, 0.5, 4)],
                   tap_net="VDD", order=["BL", "BK2", "DK1", "BK1", "DK2", "VSS", "X2", "X1"])
    # output logic, a pmos row and an nmos row for each output, L 0.5 (the PDB inverter in output 1's)
    logic_rows = {}
    for k in (1, 2):
        pmos = [(f"DK{k}", f"BK{k}", f"b{k}p", 8.0, 0.5, 2), (f"RD{k}", f"b{k}p", "VDD", 8.0, 0.5, 2),
                ("PDB", f"b{k}p", "VDD", 8.0, 0.5, 2), (f"BK{k}", f"BK{k}B", "VDD", 8.0, 0.5, 2),
                (f"DK{k}B", f"DK{k}", "VDD", 8.0, 0.5, 2), (f"RD{k}", f"DK{k}B", "VDD", 4.0, 0.5),
                ("PDB", f"DK{k}B", "VDD", 4.0, 0.5), (f"BK{k}B", f"DK{k}B", "VDD", 4.0, 0.5)]
        nmos = [(f"PDB", f"k{k}m", "VSS", 8.0, 0.5, 4), ("PDB", f"b{k}n", "VSS", 8.0, 0.5, 4),
                (f"DK{k}B", f"DK{k}", "VSS", 4.0, 0.5, 2), (f"BK{k}", f"BK{k}B", "VSS", 2.0, 0.5),
                (f"DK{k}", f"BK{k}", "VSS", 2.0, 0.5), (f"RD{k}", f"BK{k}", f"b{k}n", 8.0, 0.5, 4),
                (f"RD{k}", f"k{k}n", f"k{k}m", 8.0, 0.5, 4), (f"BK{k}B", f"DK{k}B", f"k{k}n", 8.0, 0.5, 4)]
        if k == 1:
            pmos.append(("PD", "PDB", "VDD", 4.0, 0.5))
            nmos.append(("PD", "PDB", "VSS", 0.5, 0.5))
        logic_rows[k] = [logic.row(layout, f"rcs_P{k}", "pmosHV", pmos, tap_net="VDD"),
                         logic.row(layout, f"rcs_N{k}", "nmosHV", nmos, tap_net="VSS")]
    # BSEL decoder and power-down switches, L 0.5; XAP1 and XAP2 (W 2 um) in two fingers
    ps = logic.row(layout, "rcs_PS", "pmosHV", [
        ("BSEL1", "ASB", "ap", 2.0, 0.5, 2), ("BSEL0", "ap", "VDD", 2.0, 0.5, 2), ("ASB", "AS", "VDD", 1.0, 0.5),
        ("BSEL1", "BSB", "VDD", 1.0, 0.5), ("BSB", "BS", "VDD", 1.0, 0.5), ("BSEL0", "CSB", "VDD", 1.0, 0.5),
        ("BSEL1", "CSB", "VDD", 1.0, 0.5), ("CSB", "CS", "VDD", 1.0, 0.5), ("PDB", "PG", "VDD", 1.0, 0.5)],
        tap_net="VDD")
    nd = logic.row(layout, "rcs_ND", "nmosHV", [
        ("BSEL0", "CSB", "cn", 1.0, 0.5), ("BSEL1", "cn", "VSS", 1.0, 0.5), ("PDB", "PBS", "VSS", 1.0, 0.5),
        ("PDB", "FD", "VSS", 4.0, 0.5), ("PD", "D", "VSS", 0.5, 0.5)], tap_net="VSS")
    ns = logic.row(layout, "rcs_NS", "nmosHV", [
        ("BSEL0", "ASB", "VSS", 0.5, 0.5), ("BSEL1", "ASB", "VSS", 0.5, 0.5), ("ASB", "AS", "VSS", 0.5, 0.5),
        ("BSEL1", "BSB", "VSS", 0.5, 0.5), ("BSB", "BS", "VSS", 0.5, 0.5), ("CSB", "CS", "VSS", 0.5, 0.5),
        ("ASB", "VSS", "SA", 0.5, 0.5), ("AS", "X1", "SA", 0.5, 0.5), ("BS", "X1", "SB", 0.5, 0.5),
        ("BSB", "VSS", "SB", 0.5, 0.5), ("CSB", "VSS", "SC", 0.5, 0.5), ("CS", "X1", "SC", 0.5, 0.5)],
        tap_net="VSS")
    # the loop: CD, MA (logic rows: neither needs matching), and the resistor strings RA and RB
    cd = logic.row(layout, "rcs_CD", "nmosHV", [("D", "VSS", "VSS", CD_UNITS * CD_W, CD_L, CD_UNITS)], tap_net="VSS")
    ma = logic.row(layout, "rcs_MA", "nmosHV", [("D", "VDD", "A", MA_UNITS * MA_W, MA_L, MA_UNITS)], tap_net="VSS")
    ra = resstring.resstring(layout, "rcs_RA", "rhigh", n=RA_UNITS, w=1.0, l=10.0)
    rb = resstring.resstring(layout, "rcs_RB", "rhigh", n=8, w=1.0, l=10.0, taps={"PC": 3})
    ref = load_iref().draw(layout)

    top = layout.create_cell("rcs")
    # lower row: the steering at the channel's left end (BL's port), output 2's logic, output 1's, the PDB
    # inverter's nmos, the splitter, the cascodes, the mirror, iref (its stubs face the mirror)
    lower, x = [], 0
    for cell in (sw, *logic_rows[2], *logic_rows[1], s, c, m):
        lower.append(block.place(top, cell, x, -cell.bbox().height()))
        x += cell.bbox().width() + GAP
    lower.append(block.place_block(top, ref, x, -ref.bbox().height(), "below", {"IOUT": "D"}, order=REF_STUBS))
    # upper row: the BSEL decoder and the power-down switches (flipped, so that their pins face the
    # channel) over the output logic's right end, then the analog blocks from over the splitter on, so
    # that no quiet track runs over the output logic
    digital = (ps, nd)
    upper, x = [], lower[-4].box.left - sum(cell.bbox().width() + GAP for cell in digital)
    for cell, nets in ((ps, None), (nd, None), (rb, {"TOP": "PG", "BOT": "PBS"}),
                       (f, None), (ns, None), (ma, None), (cd, None), (ra, {"TOP": "A", "BOT": "VSS"})):
        upper.append(block.place(top, cell, x, 0, nets, flip=cell in digital))
        x += cell.bbox().width() + GAP
    block.channel(top, lower, upper, ports=PORTS, internal=INTERNAL,
                  groups=[BL_ROW, OUTPUT_LOGIC, QUIET, STATIC, POWER_DOWN], shield="VSS", guard=QUIET,
                  apart=BL_ROW + OUTPUT_LOGIC)
    block.flatten(top)
    return top


if __name__ == "__main__":
    layout = tech.new_layout()
    route.write(layout, draw(layout), sys.argv[1])
