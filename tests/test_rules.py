"""kulref.rules, the layout rule check: each case just past its rule fails, the clean cells pass, and
what cannot be read fails."""

import subprocess
import sys

import klayout.db as db
import pytest

from kulref import array, mirror, pair, route, rules, tech

ROOT = rules.Path(__file__).resolve().parents[1]


def draw(path, build):
    """Build one top cell with `build(layout)` and write it to path; returns the path."""
    layout = tech.new_layout()
    cell = build(layout)
    route.write(layout, cell, path)
    return path


def small_pair(layout, name="p", kind="nmosHV", rows=1):
    return pair.pair(layout, name, kind, w=1.0, l=0.5, rows=rows)


def findings(path):
    found, errors = rules.check_file(path)
    assert not errors, errors
    return found


def layer_shapes(cell, name):
    return cell.shapes(cell.layout().layer(*tech.layer(name)))


def cut(cell, names, box):
    """Remove box from the top-level shapes of cell on the named layers."""
    for name in names:
        shapes = layer_shapes(cell, name)
        left = db.Region(shapes) - db.Region(box)
        shapes.clear()
        shapes.insert(left)


def unit_instances(cell):
    """The unit PCell instances of an array cell, as {(x, y): instance}."""
    return {(i.trans.disp.x, i.trans.disp.y): i for i in cell.each_inst()}


# ---- clean cells pass ----

def test_clean_cells_pass(tmp_path):
    for name, build in [("mirror", lambda ly: mirror.mirror(ly, "m", [("IN", 1), ("OUT", 2)], w=2.0, l=1.0)),
                        ("pair_n", lambda ly: small_pair(ly, rows=2)),
                        ("pair_p", lambda ly: small_pair(ly, kind="pmosHV"))]:
        assert findings(draw(tmp_path / f"{name}.gds", build)) == [], name


def test_built_cells_pass():
    gds = sorted((ROOT / "build" / "gds").glob("*.gds"))
    assert gds, "make gds first (pytest runs after it in make test)"
    for path in gds:
        assert findings(path) == [], path.name


# ---- guard rings ----

def test_ring_gap_of_one_grid_step(tmp_path):
    def build(layout):
        cell = small_pair(layout)
        box = db.Region(layer_shapes(cell, "Activ")).bbox()
        y = active_row_y(cell) - 200   # beside the active row: no tap strip closes the loop there
        cut(cell, ["Activ", "Metal1", "Cont", "pSD"], db.Box(box.right - 600, y, box.right + 10, y + 5))
        return cell
    found = findings(draw(tmp_path / "gap.gds", build))
    assert any(f.startswith("MISSING GUARD RING") for f in found), found


def test_gap_outside_a_closing_strip_is_no_finding(tmp_path):
    # The rule's definition (kulref/rules.py): a gap in the ring's bottom side, below the first tap
    # strip, leaves every unit inside a closed loop of tap (strip, sides, top): no finding.
    def build(layout):
        cell = small_pair(layout)
        box = db.Region(layer_shapes(cell, "Activ")).bbox()
        x = box.center().x
        cut(cell, ["Activ", "Metal1", "Cont", "pSD"], db.Box(x, box.bottom - 10, x + 5, box.bottom + 500))
        return cell
    assert findings(draw(tmp_path / "gap_low.gds", build)) == []


def test_ring_gap_on_metal1_only(tmp_path):
    def build(layout):
        cell = small_pair(layout)
        box = db.Region(layer_shapes(cell, "Activ")).bbox()
        y = active_row_y(cell) - 200   # beside the active row: no tap strip closes the loop there
        cut(cell, ["Metal1"], db.Box(box.left - 10, y, box.left + 600, y + 5))   # across the 0.5 um band
        return cell
    found = findings(draw(tmp_path / "gap_m1.gds", build))
    assert any("not closed on Metal1" in f for f in found), found


def test_ring_without_contacts_on_one_side(tmp_path):
    def build(layout):
        cell = small_pair(layout)
        box = db.Region(layer_shapes(cell, "Activ")).bbox()
        # every contact of the bottom side's middle 3 um: a stretch past CONTACT_GAP_MAX
        x = box.center().x
        cut(cell, ["Cont"], db.Box(x - 1500, box.bottom - 10, x + 1500, box.bottom + 500))
        return cell
    found = findings(draw(tmp_path / "nocont.gds", build))
    assert any("without a contact" in f for f in found), found


def test_ring_of_the_wrong_kind(tmp_path, monkeypatch):
    monkeypatch.setitem(array.RING_KIND, "pmosHV", "ptap")   # pmos units in a ptap ring
    found = findings(draw(tmp_path / "wrong.gds", lambda ly: small_pair(ly, kind="pmosHV")))
    assert any(f.startswith("MISSING GUARD RING") and "wrong kind" in f for f in found), found


def test_ring_removed(tmp_path):
    def build(layout):
        cell = small_pair(layout)
        box = db.Region(layer_shapes(cell, "Activ")).bbox()
        inner = box.enlarged(-600, -600)     # keep the units and the strips' middles; drop the ring band
        for name in ("Activ", "Metal1", "Cont", "pSD"):
            shapes = layer_shapes(cell, name)
            kept = db.Region(shapes) & db.Region(inner)
            shapes.clear()
            shapes.insert(kept)
        return cell
    found = findings(draw(tmp_path / "noring.gds", build))
    assert any(f.startswith("MISSING GUARD RING") for f in found), found


# ---- end dummies ----

def row_units(cell, y):
    """The unit instances of the row at y (instance displacement), sorted by x."""
    return sorted((i for (x, yy), i in unit_instances(cell).items() if yy == y), key=lambda i: i.trans.disp.x)


def active_row_y(cell):
    ys = sorted({y for (_, y) in unit_instances(cell)})
    return ys[1]   # the first row above the dummy row


def test_dummy_one_pitch_too_far(tmp_path):
    def build(layout):
        cell = small_pair(layout)
        units = row_units(cell, active_row_y(cell))
        pitch = units[1].trans.disp.x - units[0].trans.disp.x
        last = units[-1]
        last.transform(db.Trans(pitch, 0))
        return cell
    found = findings(draw(tmp_path / "far.gds", build))
    assert any(f.startswith("MISSING END DUMMY") and "on the right" in f for f in found), found


def test_dummy_row_removed(tmp_path):
    def build(layout):
        cell = small_pair(layout, rows=2)
        top_y = max(y for (_, y) in unit_instances(cell))
        for i in row_units(cell, top_y):
            i.delete()
        return cell
    found = findings(draw(tmp_path / "norow.gds", build))
    assert any(f.startswith("MISSING END DUMMY") and "top row" in f for f in found), found


def two_arrays(layout, lacking_second):
    """Two small pairs side by side in one top cell; one has the left end dummy of its active row
    removed: the second (right, made second) when lacking_second, else the first (left, made first)."""
    top = layout.create_cell("two")
    cells = [small_pair(layout, "a0"), small_pair(layout, "a1")]
    victim = cells[1] if lacking_second else cells[0]
    row_units(victim, active_row_y(victim))[0].delete()
    width = cells[0].bbox().width() + 5000
    for k, c in enumerate(cells):
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(k * width, 0)))
    return top, width


@pytest.mark.parametrize("lacking_second", [True, False])
def test_two_arrays_one_lacks_a_dummy(tmp_path, lacking_second):
    def build(layout):
        top, width = two_arrays(layout, lacking_second)
        build.width = width
        return top
    found = findings(draw(tmp_path / f"two_{lacking_second}.gds", build))
    dummies = [f for f in found if f.startswith("MISSING END DUMMY")]
    assert len(dummies) == 1, found
    x = float(dummies[0].split("at (")[1].split(",")[0]) * 1000
    assert (x > build.width) == lacking_second, dummies


# ---- what cannot be read fails ----

def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.gds").write_bytes(b"")
    found, errors = rules.check_file(tmp_path / "empty.gds")
    assert errors and not found


def test_garbled_file_fails(tmp_path):
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    found, errors = rules.check_file(tmp_path / "garbled.gds")
    assert errors and not found


def test_missing_file_fails(tmp_path):
    assert rules.main([str(tmp_path / "nowhere.gds")]) == 1


def test_empty_folder_fails(tmp_path):
    assert rules.main([str(tmp_path)]) == 1


def test_command_line_exit_status(tmp_path):
    good = draw(tmp_path / "good" / "p.gds", lambda ly: small_pair(ly)) if (tmp_path / "good").mkdir() is None else None
    ok = subprocess.run([sys.executable, "-m", "kulref.rules", str(good.parent)], cwd=ROOT, capture_output=True, text=True)
    assert ok.returncode == 0, ok.stdout + ok.stderr
    (tmp_path / "good" / "bad.gds").write_bytes(b"not a gds")
    bad = subprocess.run([sys.executable, "-m", "kulref.rules", str(good.parent)], cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1 and "ERROR" in bad.stdout


# ---- resistor strings and their paired capacitors ----

def small_string(layout, paired=False):
    from kulref import resstring
    return resstring.resstring(layout, "s", "rhigh", n=4, w=0.5, l=10.0 if paired else 2.0, taps={"TAP": 2},
                               paired=paired)


def instances_of(cell, name):
    return sorted((i for i in cell.each_inst() if i.cell.name.startswith(name)), key=lambda i: i.trans.disp.x)


def test_clean_strings_pass(tmp_path):
    assert findings(draw(tmp_path / "s.gds", small_string)) == []
    assert findings(draw(tmp_path / "sc.gds", lambda ly: small_string(ly, paired=True))) == []


def test_string_without_its_left_dummy(tmp_path):
    def build(layout):
        cell = small_string(layout)
        instances_of(cell, "rhigh")[0].delete()
        return cell
    found = findings(draw(tmp_path / "s_nodummy.gds", build))
    assert any(f.startswith("MISSING END DUMMY") and "rhigh" in f and "on the left" in f for f in found), found


def test_string_dummy_not_tied(tmp_path):
    # the right dummy's upper end loses its Metal1 to the ring: it is a resistor, no longer a dummy
    def build(layout):
        cell = small_string(layout)
        last = instances_of(cell, "rhigh")[-1]
        box = last.bbox()
        cut(cell, ["Metal1"], db.Box(box.right + 100, box.center().y, box.right + 300, box.top + 1000))
        return cell
    found = findings(draw(tmp_path / "s_untied.gds", build))
    assert any(f.startswith("MISSING END DUMMY") and "on the right" in f for f in found), found


def test_paired_string_without_a_dummy_capacitor(tmp_path):
    def build(layout):
        cell = small_string(layout, paired=True)
        instances_of(cell, "cmim")[-1].delete()
        return cell
    found = findings(draw(tmp_path / "sc_nodummy.gds", build))
    assert any(f.startswith("MISSING END DUMMY") and "cmim" in f and "on the right" in f for f in found), found


# ---- capacitor arrays ----

def small_caps(layout):
    from kulref import caparray
    return caparray.caparray(layout, "c", [("A", 2), ("B", 2)], 2.0, 2.0, rows=1, cols=4)


def mim_rows(cell):
    """The cmim instances of a capacitor array by row (instance y), bottom first."""
    rows = {}
    for i in instances_of(cell, "cmim"):
        rows.setdefault(i.trans.disp.y, []).append(i)
    return [sorted(rows[y], key=lambda i: i.trans.disp.x) for y in sorted(rows)]


def test_clean_cap_array_passes(tmp_path):
    assert findings(draw(tmp_path / "c.gds", small_caps)) == []


def small_divider(layout):
    from kulref import caparray
    return caparray.caparray(layout, "cd", [("T", 4), ("B", 4)], 7.0, 7.0, rows=2, cols=4, common_top="BO")


def test_common_top_cap_array_passes(tmp_path):
    assert findings(draw(tmp_path / "cd.gds", small_divider)) == []


@pytest.mark.parametrize("array", [small_caps, small_divider], ids=["bottom_plane", "common_top"])
def test_cap_array_without_its_top_dummy_row(tmp_path, array):
    def build(layout):
        cell = array(layout)
        for i in mim_rows(cell)[-1]:
            i.delete()
        return cell
    found = findings(draw(tmp_path / "c_norow.gds", build))
    assert any(f.startswith("MISSING END DUMMY") and "cmim" in f and "top row" in f for f in found), found


def test_cap_array_without_an_end_dummy(tmp_path):
    def build(layout):
        cell = small_caps(layout)
        mim_rows(cell)[1][0].delete()     # the left dummy of the first active row
        return cell
    found = findings(draw(tmp_path / "c_noend.gds", build))
    assert any(f.startswith("MISSING END DUMMY") and "cmim" in f and "on the left" in f for f in found), found


def test_one_row_cap_array_without_both_dummy_rows(tmp_path):
    def build(layout):
        cell = small_caps(layout)
        rows = mim_rows(cell)
        for i in rows[0] + rows[-1]:
            i.delete()
        return cell
    found = findings(draw(tmp_path / "c_onerow.gds", build))
    assert any(f.startswith("MISSING END DUMMY") and "cmim" in f and "row" in f for f in found), found


# ---- logic rows ----

def equal_logic(layout, name="lg", kind="nmosHV", tap="VSS", n=4):
    """n equal devices that share no strip: a run of n equal units at one pitch, no dummy, no ring."""
    from kulref import logic
    return logic.row(layout, name, kind, [(f"A{k}", f"Y{k}", f"S{k}", 1.0, 0.5) for k in range(n)], tap_net=tap)


def test_logic_row_without_dummies_passes(tmp_path):
    path = draw(tmp_path / "lg.gds", equal_logic)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    shapes = {name: rules._region(layout, cell, name) for name in rules.LAYERS}
    runs = rules._rows(rules._units(layout, cell, shapes))
    assert max(len(r) for r in runs) == 4      # it looks like an array's row: the logic rule is what passes it
    assert findings(path) == []
    assert findings(draw(tmp_path / "lgp.gds", lambda ly: equal_logic(ly, kind="pmosHV", tap="VDD"))) == []


def test_mirror_without_its_dummy_row_fails(tmp_path):
    def build(layout):
        cell = mirror.mirror(layout, "m", [("IN", 1), ("OUT", 2)], w=2.0, l=1.0)
        top_y = max(y for (_, y) in unit_instances(cell))
        for i in row_units(cell, top_y):
            i.delete()
        return cell
    found = findings(draw(tmp_path / "m_norow.gds", build))
    assert any(f.startswith("MISSING END DUMMY") and "top row" in f for f in found), found


def test_logic_row_with_a_tied_off_device_is_a_matched_array(tmp_path):
    # a device with gate, drain and source on one net is a dummy: the row is judged as a matched array
    from kulref import logic
    found = findings(draw(tmp_path / "lg_tied.gds", lambda ly: logic.row(
        ly, "lg", "nmosHV", [("A0", "Y0", "S0", 1.0, 0.5), ("VSS", "VSS", "VSS", 1.0, 0.5),
                             ("A2", "Y2", "S2", 1.0, 0.5)], tap_net="VSS")))
    assert any(f.startswith("MISSING GUARD RING") for f in found), found


def test_logic_row_inside_a_ring_is_a_matched_array(tmp_path):
    from kulref import guardring

    def build(layout):
        cell = equal_logic(layout)
        activ = cell.layout().layer(*tech.layer("Activ"))
        box = db.Region(cell.begin_shapes_rec(activ)).bbox().enlarged(1000, 1000)
        guardring.ring(cell, box, "ptap", 0.5)
        return cell
    found = findings(draw(tmp_path / "lg_ring.gds", build))
    assert any(f.startswith("MISSING END DUMMY") for f in found), found


@pytest.mark.xfail(strict=True, reason="listed miss: the rule check tells a matched array from a logic row by its "
                                       "dummies and its ring alone, so a one-row mirror drawn with neither reads as logic")
def test_one_row_mirror_without_dummies_or_ring_fails(tmp_path):
    from kulref import logic
    found = findings(draw(tmp_path / "m_bare.gds", lambda ly: logic.row(
        ly, "m", "pmosHV", [("IN", "IN", f"S{k}", 2.0, 1.0) for k in range(2)]
        + [("IN", "OUT", f"T{k}", 2.0, 1.0) for k in range(2)], tap_net="VDD")))
    assert any(f.startswith("MISSING END DUMMY") for f in found), found
