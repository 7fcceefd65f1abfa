"""kulref's layout rule check (architecture section 5.2): what the kit's deck cannot know.

Over every GDS it is given (default: every *.gds under build/gds), from the geometry of each flattened
top cell, not from any marker that a generator writes:

- Units: MOS units (Activ islands crossed by GatPoly; pmos where the gates lie in pSD, else nmos; size
  W x L and finger count), resistor units (PolyRes bodies; rhigh where nSD covers the body, else rppd;
  size W x L) and capacitor units (MIM shapes; size W x L).
- Matched arrays: units of one kind and size in a row at one pitch (runs of two or more, split where
  the spacing is not the row's most common pitch); rows of one unit size that overlap in x, stacked,
  are one array (for MOS units, those inside one ring).
- Dummies, traced through every conductor and via from GatPoly and Activ to TopMetal2 by KLayout's
  netlist extraction: a MOS unit whose gate and every source/drain piece are one net, a resistor whose
  two heads are one net, a capacitor whose top plate (MIM, through Vmim) and bottom plate (the Metal5
  under it) are one net.

- Logic rows: a matched array of MOS units that is one row, holds no dummy and has no closed tap ring
  around any of its units is a logic row (kulref/logic.py draws them so): logic needs no matching, so
  neither rule below applies to it. A mirror, pair, string or cap array keeps its dummies and ring,
  so its own dummy rows or ring still mark it as matched when one of the two is removed.

Findings, one line each:
- MISSING GUARD RING: a unit of a matched array does not lie inside a closed tap ring of its kind (ntap
  in NWell for pmos, ptap in pSD for nmos), or that ring is not closed on Metal1 over it, or its outer
  band has a stretch of more than CONTACT_GAP_MAX without a contact. A ring is a closed loop of tap
  Activ around the unit: the tap strips that join the ring count, so a gap in the ring outside a
  strip that still closes the loop around the unit is no finding (tests/test_rules.py shows it).
- MISSING END DUMMY: a row of a matched array ends in a unit that is not a dummy (every kind: a
  resistor string is one row), or a MOS array's or a capacitor array's bottom or top row (a capacitor
  array's ring of dummies) holds a unit that is not a dummy. Capacitors that lie over resistor bodies
  (a paired string) are one row and need only their end dummies.

Exit status: 0 with no finding; 1 with any finding, a missing, empty or unreadable GDS, a GDS with no
top cell, or no GDS at all.
"""

import argparse
import collections
import sys
from pathlib import Path

import klayout.db as db

from . import tech

CONTACT_GAP_MAX = 2.0   # um: the longest stretch of a ring without a contact
OUTER_BAND = 0.34       # um: the ring's outer band that holds its contacts (the least ring width, guardring.WIDTH_MIN)
LAYERS = ("Activ", "GatPoly", "pSD", "nSD", "NWell", "PolyRes", "MIM", "Cont", "Metal1", "Via1", "Metal2",
          "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2",
          "Vmim")
CONDUCTORS = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
              "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")


class Unit:
    """A MOS unit: an Activ island and the gate fingers across it."""

    family = "mos"

    def __init__(self, polygon, gates, kind):
        self.polygon = polygon
        self.box = polygon.bbox()
        self.gates = gates
        self.kind = kind
        g = gates[0].bbox()
        vertical = g.height() >= self.box.height()
        self.w = self.box.height() if vertical else self.box.width()
        self.l = g.width() if vertical else g.height()
        self.ng = len(gates)
        self.dummy = False

    @property
    def key(self):
        return (self.kind, self.w, self.l, self.ng, self.box.width(), self.box.height())

    def where(self, dbu):
        c = self.box.center()
        return f"({c.x * dbu:.3f}, {c.y * dbu:.3f}) um"


class Part(Unit):
    """A resistor body (family "res") or a capacitor's MIM (family "mim")."""

    def __init__(self, polygon, family, kind, terminals=()):
        self.polygon = polygon
        self.box = polygon.bbox()
        self.family = family
        self.kind = kind
        self.terminals = terminals      # a resistor's two heads (GatPoly polygons)
        self.w, self.l = sorted((self.box.width(), self.box.height()))
        self.ng = 0
        self.dummy = False


def _region(layout, cell, name):
    layer = layout.find_layer(*tech.layer(name))
    if layer is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(layer)).merged()


def _inside(point_region, polygon):
    return not point_region.inside(db.Region(polygon)).is_empty()


def _interiors(region):
    """[(polygon, interior region)] of each merged polygon: its hull less itself (the holes)."""
    out = []
    for p in region.merged().each():
        if p.holes():
            hull = db.Region(db.Polygon([pt for pt in p.each_point_hull()]))
            out.append((p, hull - db.Region(p)))
    return out


def _units(layout, cell, shapes):
    gates = shapes["GatPoly"] & shapes["Activ"]
    units = []
    for island in shapes["Activ"].each():
        mine = [g for g in gates.each() if _inside(db.Region(g), island)]
        if not mine:
            continue
        kind = "pmos" if not (db.Region(mine[0]) & shapes["pSD"]).is_empty() else "nmos"
        units.append(Unit(island, sorted(mine, key=lambda g: (g.bbox().left, g.bbox().bottom)), kind))
    return units


def _parts(shapes):
    """Resistor bodies with their heads, and MIM units."""
    parts = []
    for body in shapes["PolyRes"].each():
        heads = list(shapes["GatPoly"].interacting(db.Region(body).sized(5)).each())
        kind = "rhigh" if not (db.Region(body) & shapes["nSD"]).is_empty() else "rppd"
        parts.append(Part(body, "res", kind, heads))
    for mim in shapes["MIM"].each():
        parts.append(Part(mim, "mim", "cmim"))
    return parts


def _mark_dummies(layout, cell, units):
    """Trace the nets of each unit's gate and source/drain pieces; a unit on one net is a dummy."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    lay = {}
    for name in ("Activ", "GatPoly", "MIM", "Vmim") + CONDUCTORS:
        index = layout.find_layer(*tech.layer(name))
        lay[name] = l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)
    sd = lay["Activ"] - lay["GatPoly"]
    l2n.register(sd, "sd")
    l2n.connect(sd)
    l2n.connect(lay["GatPoly"])
    l2n.connect(lay["MIM"])
    chain = [sd] + [lay[name] for name in CONDUCTORS]
    for a, b in zip(chain, chain[1:]):
        l2n.connect(b)
        l2n.connect(a, b)
    l2n.connect(lay["GatPoly"], lay["Cont"])
    l2n.connect(lay["Vmim"])
    l2n.connect(lay["MIM"], lay["Vmim"])
    l2n.connect(lay["Vmim"], lay["TopMetal1"])
    l2n.extract_netlist()

    def net(region, polygon):
        pt = polygon.bbox().center()
        if not polygon.inside(pt):
            pt = next(iter(polygon.each_point_hull()))
        n = l2n.probe_net(region, pt)
        return None if n is None else n.cluster_id

    for u in units:
        if u.family == "mos":
            pieces = db.Region(u.polygon) - db.Region(u.gates)
            nets = {net(lay["GatPoly"], g) for g in u.gates} | {net(sd, p) for p in pieces.each()}
        elif u.family == "res":
            nets = {net(lay["GatPoly"], h) for h in u.terminals} if len(u.terminals) >= 2 else {None}
        else:
            nets = {net(lay["MIM"], u.polygon), net(lay["Metal5"], u.polygon)}
        u.dummy = len(nets) == 1 and None not in nets


def _rows(units):
    """Runs of equal units at one pitch: [[unit, ...] sorted by x]."""
    groups = collections.defaultdict(list)
    for u in units:
        groups[u.key + (u.box.bottom, u.box.top)].append(u)
    runs = []
    for group in groups.values():
        group.sort(key=lambda u: u.box.left)
        steps = [b.box.left - a.box.left for a, b in zip(group, group[1:])]
        if not steps:
            continue
        pitch = collections.Counter(steps).most_common(1)[0][0]
        run = [group[0]]
        for u, step in zip(group[1:], steps):
            if step == pitch:
                run.append(u)
            else:
                runs.append(run)
                run = [u]
        runs.append(run)
    return [r for r in runs if len(r) >= 2]


def _arrays(runs, ring_of):
    """Rows of one unit size in one ring (or in none) whose x extents overlap, as arrays: [[row, ...]]."""
    groups = collections.defaultdict(list)
    for run in runs:
        ring = ring_of.get(id(run[0]))
        groups[(run[0].key, None if ring is None else ring.bbox().to_s())].append(run)
    arrays = []
    for rows in groups.values():
        rows.sort(key=lambda r: r[0].box.left)
        merged = []
        for run in rows:
            lo, hi = run[0].box.left, run[-1].box.right
            for a in merged:
                if lo < a["hi"] and hi > a["lo"]:
                    a["rows"].append(run)
                    a["lo"], a["hi"] = min(a["lo"], lo), max(a["hi"], hi)
                    break
            else:
                merged.append({"lo": lo, "hi": hi, "rows": [run]})
        arrays += [sorted(a["rows"], key=lambda r: r[0].box.bottom) for a in merged]
    return arrays


def check_cell(layout, cell):
    """Findings (strings) for one top cell."""
    dbu = layout.dbu
    shapes = {name: _region(layout, cell, name) for name in LAYERS}
    units = _units(layout, cell, shapes)
    parts = _parts(shapes)
    if not units and not parts:
        return []
    _mark_dummies(layout, cell, units + parts)
    gated = shapes["GatPoly"] & shapes["Activ"]
    tap = shapes["Activ"] - db.Region([u.polygon for u in units]) - gated
    rings = {"ntap": _interiors((tap & shapes["NWell"]) - shapes["pSD"]),
             "ptap": _interiors((tap & shapes["pSD"]) - shapes["NWell"])}
    want = {"pmos": "ntap", "nmos": "ptap"}
    findings = []
    runs = _rows(units + parts)

    # each MOS unit's closed ring of its own kind (if any), and whether any closed ring holds it
    ring_of, ringed = {}, set()
    for u in (u for r in runs for u in r if r[0].family == "mos"):
        here = db.Region(u.polygon)
        for kind, found in rings.items():
            for p, inner in found:
                if not here.inside(inner).is_empty():
                    ringed.add(id(u))
                    if kind == want[u.kind] and id(u) not in ring_of:
                        ring_of[id(u)] = p
    arrays = _arrays(runs, ring_of)

    # a logic row: one row of MOS units with no dummy among them and no closed ring around any of them
    logic = set()
    for rows in arrays:
        members = [u for row in rows for u in row]
        if (rows[0][0].family == "mos" and len(rows) == 1 and not any(u.dummy for u in members)
                and not any(id(u) in ringed for u in members)):
            logic.update(id(u) for u in members)

    # guard rings: every unit of a matched array, inside a closed ring of its kind
    problems = collections.OrderedDict()
    for u in (u for r in runs for u in r if r[0].family == "mos" and id(u) not in logic):
        ring_kind = want[u.kind]
        here = db.Region(u.polygon)
        if id(u) not in ring_of:
            other = "ptap" if ring_kind == "ntap" else "ntap"
            wrong = any(not here.inside(inner).is_empty() for _, inner in rings[other])
            why = (f"lies in a {other} ring, the wrong kind for {u.kind}" if wrong
                   else f"is not inside a closed {ring_kind} ring")
            problems.setdefault(("ring", why), []).append(u)
            continue
        ring = ring_of[id(u)]
        band = db.Region(ring)
        metal = _interiors(shapes["Metal1"] & band)
        if not any(not here.inside(inner).is_empty() for _, inner in metal):
            problems.setdefault(("metal", f"has a {ring_kind} ring that is not closed on Metal1"), []).append(u)
            continue
        # contacts of the ring's outer band only (not of tap strips that join it), each grown by half
        # the longest allowed stretch: they must still close a loop around the unit
        hull = db.Region(db.Polygon([pt for pt in ring.each_point_hull()]))
        outer = band & (hull - hull.sized(-int(round(OUTER_BAND / dbu))))
        reach = int(round(CONTACT_GAP_MAX / 2 / dbu))
        cut = _interiors((shapes["Cont"] & outer).sized(reach) & outer)
        if not any(not here.inside(inner).is_empty() for _, inner in cut):
            problems.setdefault(("cont", f"has a {ring_kind} ring with a stretch over {CONTACT_GAP_MAX} um "
                                         "without a contact"), []).append(u)
    for (_, why), us in problems.items():
        findings.append(f"MISSING GUARD RING {cell.name}: {len(us)} {us[0].kind} unit(s) of a matched array, "
                        f"the first {us[0].w * dbu:g} x {us[0].l * dbu:g} um at {us[0].where(dbu)}, {why}")

    # end dummies: each row's ends, and each array's bottom and top rows
    for run in runs:
        if all(u.dummy for u in run) or id(run[0]) in logic:
            continue
        y = run[0].box.center().y * dbu
        for side, u in (("left", run[0]), ("right", run[-1])):
            if not u.dummy:
                findings.append(f"MISSING END DUMMY {cell.name}: the row of {u.kind} units at y = {y:.3f} um "
                                f"({len(run)} units) ends on the {side} in an active unit at {u.where(dbu)}")
    for rows in arrays:
        if id(rows[0][0]) in logic:
            continue
        family = rows[0][0].family
        paired = family == "mim" and all(not (db.Region(u.polygon) & shapes["PolyRes"]).is_empty()
                                         for row in rows for u in row)
        if family == "res" or paired:
            continue   # a string is one row, and so are the capacitors paired over its units
        for side, row in (("bottom", rows[0]), ("top", rows[-1])):
            if not all(u.dummy for u in row):
                y = row[0].box.center().y * dbu
                findings.append(f"MISSING END DUMMY {cell.name}: the {row[0].kind} array's {side} row at "
                                f"y = {y:.3f} um holds active units (no dummy row)")
    return findings


def check_file(path):
    """(findings, errors) for one GDS file."""
    path = Path(path)
    if not path.is_file():
        return [], [f"{path}: no such GDS file"]
    if path.stat().st_size == 0:
        return [], [f"{path}: the GDS file is empty"]
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as err:  # KLayout raises RuntimeError on a garbled stream
        return [], [f"{path}: unreadable GDS ({str(err).splitlines()[0]})"]
    tops = list(layout.top_cells())
    if not tops:
        return [], [f"{path}: the GDS holds no cell"]
    findings = []
    for cell in tops:
        findings += check_cell(layout, cell)
    return findings, []


def gds_files(paths):
    files, errors = [], []
    for p in map(Path, paths):
        if p.is_dir():
            found = sorted(p.glob("*.gds"))
            if not found:
                errors.append(f"{p}: no GDS file in it")
            files += found
        elif p.exists():
            files.append(p)
        else:
            errors.append(f"{p}: no such file or folder")
    return files, errors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kulref.rules", description=__doc__.splitlines()[0])
    parser.add_argument("paths", nargs="*", default=["build/gds"], help="GDS files or folders (default build/gds)")
    args = parser.parse_args(argv)
    files, errors = gds_files(args.paths)
    findings = []
    for f in files:
        found, errs = check_file(f)
        findings += found
        errors += errs
    for line in findings:
        print(line)
    for line in errors:
        print(f"ERROR {line}")
    print(f"rules: {len(files)} GDS file(s), {len(findings)} finding(s), {len(errors)} error(s)")
    return 1 if findings or errors or not files else 0


if __name__ == "__main__":
    sys.exit(main())
