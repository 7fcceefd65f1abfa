"""rcs: the switched read-current source (cells/rcs/rcs.spice), with the reference iref inside it.

Every device stands in a matched array (kulref/array.py: end dummies, a dummy row below and above,
tap strips, a guard ring) or a resistor string (kulref/resstring.py), one unit size a block. A device
of several fingers is one unit of that many fingers, or several units side by side (LVS adds their W):

  block     devices                                        unit W x L (um)   units        grid     ring
  rcs_M     MI 4, M2 28, M1 13, MF1 1                      pmos 4 x 4        46 + 3 dum   7 x 7    ntap VDD
  rcs_C     CI 4, C2 28, C1 13, MU 4                       pmos 4 x 1        49           7 x 7    ntap VDD
  rcs_S     splitter: 6 X1, 2 SA, 1 SB, 1 SC, 6 VSS        pmos 1 x 4        16           1 x 16   ntap VDD
  rcs_F     MF                                             pmos 5 x 0.5      8            1 x 8    ntap PG
  rcs_SW    XS1 2, XS2 4 (lower row); XD1 2, XD2 4         pmos 8 ng 2 x 0.5 12           2 x 6    ntap VDD
  rcs_PWk   XBkP1, XBkP2, XBkP3, XKkIP, XKkOP (k = 1, 2)   pmos 8 ng 2 x 0.5 5            1 x 5    ntap VDD
  rcs_NLk   XBkN3, XKkIN, XKkON (2 units)                  nmos 2 x 0.5      4            1 x 4    ptap VSS
  rcs_NWk   XBkN1, XBkN2, XKkN1, XKkN2, XKkN3              nmos 8 ng 4 x 0.5 5            1 x 5    ptap VSS
  rcs_PKk   XKkP1, XKkP2, XKkP3 (rcs_PK1: and XIPP)        pmos 4 x 0.5      3 (4)        1 x 3(4) ntap VDD
  rcs_NC    XIPN                                           nmos 0.5 x 0.5    1            1 x 1    ptap VSS
  rcs_PS    XAP1/2, XAIP, XBIP, XBOP, XCP1/2, XCIP         pmos 1 x 0.5      10           1 x 10   ntap VDD
  rcs_N1    XCN1/2, XMBS                                   nmos 1 x 0.5      3            1 x 3    ptap VSS
  rcs_MFS   XMFS                                           nmos 4 x 0.5      1            1 x 1    ptap VSS
  rcs_PD1   XPD1 (PG to VDD in power-down)                 pmos 1 x 0.5      1            1 x 1    ntap VDD
  rcs_PD2   XPD2 (D to VSS in power-down)                  nmos 0.5 x 0.5    1            1 x 1    ptap VSS
  rcs_NS    XAN1/2, XAIN, XBIN, XBON, XCIN, XSA*, XSB*,    nmos 0.5 x 0.5    12           1 x 12   ptap VSS
            XSC*
  rcs_CD    CD                                             nmos 5 x 5        2            1 x 2    ptap VSS
  rcs_MA    MA                                             nmos 5 x 1        4            1 x 4    ptap VSS
  rcs_RA    RA, A to VSS                                   rhigh 1 x 10      4            string   ptap VSS
  rcs_RB    RB, PG to PBS, tap PC after unit 3             rhigh 1 x 10      8            string   ptap VSS
  iref      the reference (cells/iref/layout.py), its IOUT on D

rcs_M and rcs_C are common-centroid on the grid (every group's mean row and column at the centre
site): pairs of units point-symmetric about the centre, the one group of one unit at the centre, and
where two groups have odd counts, three units of one (rows 0, +1, -1 about the centre; columns +2k,
-k, -k) and their three mirror images of the other (rcs_M: M1 and the three inner dummies). Each
group has about the grid's share of its units on the rows at odd offsets from the centre row, which
kulref's array draws off their grid places (see centred()). rcs_S is point-symmetric but for SB and
SC, which sit side by side at the centre. rcs_SW holds switches, which need no matching: the BL
switches in one row and the VSS switches in the other, output 2's nearest the trunks, so that BL and
each gate net have one short Metal2 track.

Placement (kulref/block.py), so that BL and the output logic's nets are short and no net that switches
at a read couples into the analog nets: below a Metal4 routing channel, tops aligned, from the left
rcs_SW (its BL trunk first, its X2 and X1 trunks last), output 2's logic rcs_PW2, rcs_NL2, rcs_NW2,
rcs_PK2, output 1's, rcs_NC, then rcs_S, rcs_C, rcs_M and iref; above it, bottoms aligned, the digital
blocks rcs_PS, rcs_N1, rcs_MFS, rcs_PD1, rcs_PD2 (flipped top to bottom, so that their pins face the
channel) over the output logic's right end, then rcs_RB, rcs_F, rcs_NS, rcs_MA, rcs_CD, rcs_RA from
over rcs_S on; 3 um between blocks. The channel's rows hold five groups of nets, bottom up: BL alone,
from its port at the channel's left end to rcs_SW's BL trunk (about 25 um); the output logic's nets
(OUTPUT_LOGIC, each with an empty row on both sides); the quiet analog nets (QUIET, each between two
shield rows); the static nets; PD and PDB. A VSS shield row runs the channel's length between two
groups. The output logic's risers rise only to the bottom rows, so cross no quiet track; the quiet
risers from below cross the bottom rows only right of every output-logic track (rcs_SW's X2 and X1
trunks are its rightmost, the logic's tracks end at its own pins, left of rcs_S) but for X1 and X2,
which cross the output logic's tracks at right angles at rcs_SW; quiet risers from above reach only
the quiet rows. PD and PDB cross a few quiet tracks and risers: their risers from the output logic,
rcs_NC and iref's stub, and their tracks over the power-down switches' drains. iref stands as a
finished block (block.place_block): its Metal4 port pins run out on stubs to the channel's risers, D's
between VSS's and VDD's. Everything is flattened into rcs without the primitives' labels; the ports
are pinned on Metal4 at the channel's left end.

Writes the GDS named on the command line (make gds: build/gds/rcs.gds).
"""

import importlib.util
import sys
from pathlib import Path

from kulref import array, block, mirror, resstring, route, tech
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
    f = array.array(layout, "rcs_F", "pmosHV", [[("A", "FD", "PG")] * MF_UNITS], w=MF_W, l=MF_L, ring_net="PG")
    # output steering, pmos W 8 ng 2, L 0.5 (XS2 4, XD2 4, XS1 2, XD1 2 units): switches, not matched; the BL
    # switches in the lower row, the VSS switches in the upper, output 2's nearest the trunks, so that each
    # gate net and BL have one short Metal2 track
    sw = array.array(layout, "rcs_SW", "pmosHV", [
        [("BK1", "BL", "X1")] * 2 + [("BK2", "BL", "X2")] * 4, [("DK1", "VSS", "X1")] * 2 + [("DK2", "VSS", "X2")] * 4],
        w=8.0, l=0.5, ng=2, order=["BL", "BK2", "DK1", "BK1", "DK2", "VSS", "X2", "X1"])
    # output logic, one array of one row for each output and unit size, L 0.5: pmos W 8 ng 2 and W 1 (with
    # the PDB inverter's pmos in output 1's), nmos W 8 ng 4 and W 2 (XKkON, W 4, is two W 2 units); on the
    # trunks, no two nets side by side that swing apart at once (RDk and BKk, BKk and BKkB, DKkB and DKk)
    logic = {}
    for k in (1, 2):
        logic[k] = [
            array.array(layout, f"rcs_PW{k}", "pmosHV", [[
                (f"RD{k}", f"b{k}p", "VDD"), ("PDB", f"b{k}p", "VDD"), (f"DK{k}", f"BK{k}", f"b{k}p"),
                (f"BK{k}", f"BK{k}B", "VDD"), (f"DK{k}B", f"DK{k}", "VDD")]], w=8.0, l=0.5, ng=2,
                order=[f"BK{k}B", "PDB", f"BK{k}", f"b{k}p", f"DK{k}B", f"RD{k}", f"DK{k}"]),
            array.array(layout, f"rcs_NL{k}", "nmosHV", [[
                (f"DK{k}", f"BK{k}", "VSS"), (f"BK{k}", f"BK{k}B", "VSS"), (f"DK{k}B", f"DK{k}", "VSS"),
                (f"DK{k}B", f"DK{k}", "VSS")]], w=2.0, l=0.5, ring_net="VSS",
                order=[f"BK{k}B", f"DK{k}", f"BK{k}", f"DK{k}B"]),
            array.array(layout, f"rcs_NW{k}", "nmosHV", [[
                (f"RD{k}", f"BK{k}", f"b{k}n"), ("PDB", f"b{k}n", "VSS"), (f"BK{k}B", f"DK{k}B", f"k{k}n"),
                (f"RD{k}", f"k{k}n", f"k{k}m"), ("PDB", f"k{k}m", "VSS")]], w=8.0, l=0.5, ng=4, ring_net="VSS",
                order=[f"RD{k}", f"k{k}m", f"BK{k}", "PDB", f"BK{k}B", f"b{k}n", f"DK{k}B", f"k{k}n"]),
            array.array(layout, f"rcs_PK{k}", "pmosHV", [[
                (f"RD{k}", f"DK{k}B", "VDD"), ("PDB", f"DK{k}B", "VDD"), (f"BK{k}B", f"DK{k}B", "VDD")]
                + ([("PD", "PDB", "VDD")] if k == 1 else [])], w=4.0, l=0.5,
                order=[f"RD{k}", f"DK{k}B", "PDB"] + (["PD"] if k == 1 else []) + [f"BK{k}B"])]
    nc = array.array(layout, "rcs_NC", "nmosHV", [[("PD", "PDB", "VSS")]], w=0.5, l=0.5, ring_net="VSS")
    # BSEL decoder and power-down switches, pmos and nmos L 0.5
    pd1 = array.array(layout, "rcs_PD1", "pmosHV", [[("PDB", "PG", "VDD")]], w=1.0, l=0.5)
    ps = array.array(layout, "rcs_PS", "pmosHV", [[
        ("BSEL0", "ap", "VDD"), ("BSEL0", "ap", "VDD"), ("BSEL1", "ASB", "ap"), ("BSEL1", "ASB", "ap"),
        ("ASB", "AS", "VDD"), ("BSEL1", "BSB", "VDD"), ("BSB", "BS", "VDD"), ("BSEL0", "CSB", "VDD"),
        ("BSEL1", "CSB", "VDD"), ("CSB", "CS", "VDD")]], w=1.0, l=0.5)
    pd2 = array.array(layout, "rcs_PD2", "nmosHV", [[("PD", "D", "VSS")]], w=0.5, l=0.5, ring_net="VSS")
    ns = array.array(layout, "rcs_NS", "nmosHV", [[
        ("BSEL0", "ASB", "VSS"), ("BSEL1", "ASB", "VSS"), ("ASB", "AS", "VSS"), ("BSEL1", "BSB", "VSS"),
        ("BSB", "BS", "VSS"), ("CSB", "CS", "VSS"), ("AS", "X1", "SA"), ("ASB", "VSS", "SA"),
        ("BS", "X1", "SB"), ("BSB", "VSS", "SB"), ("CS", "X1", "SC"), ("CSB", "VSS", "SC")]],
        w=0.5, l=0.5, ring_net="VSS")
    n1 = array.array(layout, "rcs_N1", "nmosHV", [[
        ("BSEL0", "CSB", "cn"), ("BSEL1", "cn", "VSS"), ("PDB", "PBS", "VSS")]], w=1.0, l=0.5, ring_net="VSS")
    mfs = array.array(layout, "rcs_MFS", "nmosHV", [[("PDB", "FD", "VSS")]], w=4.0, l=0.5, ring_net="VSS")
    # the loop: CD, MA, and the resistor strings RA and RB
    cd = array.array(layout, "rcs_CD", "nmosHV", [[("D", "VSS", "VSS")] * CD_UNITS], w=CD_W, l=CD_L, ring_net="VSS")
    ma = array.array(layout, "rcs_MA", "nmosHV", [[("D", "VDD", "A")] * MA_UNITS], w=MA_W, l=MA_L, ring_net="VSS")
    ra = resstring.resstring(layout, "rcs_RA", "rhigh", n=RA_UNITS, w=1.0, l=10.0)
    rb = resstring.resstring(layout, "rcs_RB", "rhigh", n=8, w=1.0, l=10.0, taps={"PC": 3})
    ref = load_iref().draw(layout)

    top = layout.create_cell("rcs")
    # lower row: the steering at the channel's left end (BL's port), output 2's logic, output 1's, the PDB
    # inverter's nmos, the splitter, the cascodes, the mirror, iref (its stubs face the mirror)
    lower, x = [], 0
    for cell in (sw, *logic[2], *logic[1], nc, s, c, m):
        lower.append(block.place(top, cell, x, -cell.bbox().height()))
        x += cell.bbox().width() + GAP
    lower.append(block.place_block(top, ref, x, -ref.bbox().height(), "below", {"IOUT": "D"}, order=REF_STUBS))
    # upper row: the BSEL decoder and the power-down switches (flipped, so that their pins face the
    # channel) over the output logic's right end, then the analog blocks from over the splitter on, so
    # that no quiet track runs over the output logic
    digital = (ps, n1, mfs, pd1, pd2)
    upper, x = [], lower[-4].box.left - sum(cell.bbox().width() + GAP for cell in digital)
    for cell, nets in ((ps, None), (n1, None), (mfs, None), (pd1, None), (pd2, None), (rb, {"TOP": "PG", "BOT": "PBS"}),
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
