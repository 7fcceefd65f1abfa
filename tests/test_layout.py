"""kulref's layout core: bad parameters give a clear error; the mirror's placement is a common centroid."""

import subprocess
import sys
from pathlib import Path

import pytest

from kulref import devices, guardring, mirror, route, tech
from kulref.devices import ParameterError

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def layout():
    return tech.new_layout()


# ---- devices.mos: each bound just inside passes, just outside fails ----

def test_mos_least_sizes_draw(layout):
    d = devices.mos(layout, "pmosHV", w=0.3, l=0.4)
    assert d.ng == 1 and len(d.strips) == 2 and len(d.gates) == 1


@pytest.mark.parametrize("kind, w, l, ng", [
    ("nmosLV", 1.0, 1.0, 1),       # not a thick-oxide device
    ("pmosHV", 0.29, 1.0, 1),      # w under the least width
    ("pmosHV", 1.0, 0.39, 1),      # l under the hv pmos least length
    ("nmosHV", 1.0, 0.44, 1),      # l under the hv nmos least length
    ("pmosHV", 1.005, 1.0, 1),     # w off the 10 nm grid
    ("pmosHV", 0.5, 1.0, 2),       # fingers of 0.25 um, under the least width
    ("pmosHV", 1.0, 1.0, 0),       # no finger
    ("pmosHV", 1.0, 1.0, 1.5),     # half a finger
    ("pmosHV", "1u", 1.0, 1),      # a string, not a number
    ("pmosHV", 1.0, -1.0, 1),      # negative length
])
def test_mos_bad_parameters(layout, kind, w, l, ng):
    with pytest.raises(ParameterError):
        devices.mos(layout, kind, w=w, l=l, ng=ng)


# ---- mirror.centroid_grid ----

def centroid(grid, group):
    cells = [(r, c) for r, row in enumerate(grid) for c, g in enumerate(row) if g == group]
    return (sum(r for r, _ in cells) / len(cells), sum(c for _, c in cells) / len(cells)), len(cells)


@pytest.mark.parametrize("counts, rows", [([1, 2], 1), ([4, 28, 13], 3), ([2, 4, 6], 2), ([13, 28, 4], 3)])
def test_centroid_grid_is_common_centroid(counts, rows):
    grid = mirror.centroid_grid(counts, rows)
    cols = sum(counts) // rows
    assert len(grid) == rows and all(len(row) == cols for row in grid)
    for g, n in enumerate(counts):
        (rc, cc), found = centroid(grid, g)
        assert found == n
        assert rc == pytest.approx((rows - 1) / 2) and cc == pytest.approx((cols - 1) / 2)


@pytest.mark.parametrize("counts, rows", [
    ([4, 28, 13], 2),     # 45 units do not fill 2 rows
    ([3, 5], 1),          # two odd counts
    ([5, 3], 1),          # the same, the other order
    ([1, 3, 4], 2),       # even total with odd groups
    ([], 1),              # no group
    ([4, 0], 1),          # an empty group
    ([4, 2.5], 1),        # a fraction of a unit
    ([1, 2], 0),          # no row
])
def test_centroid_grid_bad_counts(counts, rows):
    with pytest.raises(ParameterError):
        mirror.centroid_grid(counts, rows)


# ---- mirror.mirror and guardring.ring ----

@pytest.mark.parametrize("groups, dummies", [
    ([("IN", 1)], 1),                    # no output
    ([("IN", 1), ("IN", 2)], 1),         # the same name twice
    ([("VDD", 1), ("OUT", 2)], 1),       # a group named as the supply
    ([("IN", 1), ("OUT", 2)], 0),        # no end dummy
])
def test_mirror_bad_parameters(layout, groups, dummies):
    with pytest.raises(ParameterError):
        mirror.mirror(layout, "bad", groups, w=2.0, l=1.0, dummies=dummies)


def test_ring_bad_parameters(layout):
    import klayout.db as db
    cell = layout.create_cell("ring_probe")
    box = db.Box(0, 0, 5000, 5000)
    with pytest.raises(ParameterError):
        guardring.ring(cell, box, kind="nwell")
    least = guardring.WIDTH_MIN
    with pytest.raises(ParameterError):
        guardring.ring(cell, box, width=round(least - 0.005, 3))
    with pytest.raises(ParameterError):
        guardring.ring(cell, db.Box(0, 0, 0, 5000))
    guardring.ring(cell, box, kind="ptap", width=round(least, 3))  # just inside: draws


# ---- a missing kit fails loudly ----

def test_missing_kit_fails(tmp_path):
    probe = "from kulref import tech; tech.new_layout()"
    env = {"PATH": "/usr/bin:/bin", "PDK_ROOT": str(tmp_path / "nokit"), "HOME": str(tmp_path)}
    proc = subprocess.run([sys.executable, "-c", probe], cwd=ROOT, env=env, capture_output=True, text=True)
    assert proc.returncode != 0
    assert "ihp-sg13g2 is not at" in proc.stderr


# ---- pair.pair, array.array, guardring.ring_cell ----

@pytest.mark.parametrize("kind, rows", [("nmosLV", 1), ("pmosHV", 0), ("nmosHV", 1.5), ("nmosHV", -1)])
def test_pair_bad_parameters(layout, kind, rows):
    from kulref import pair
    with pytest.raises(ParameterError):
        pair.pair(layout, "bad", kind, w=1.0, l=0.5, rows=rows)


def test_abba_grid_rows_alternate():
    from kulref import pair
    grid = pair.abba_grid(2)
    assert [u[0] for u in grid[0]] == ["GA", "GB", "GB", "GA"]
    assert [u[0] for u in grid[1]] == ["GB", "GA", "GA", "GB"]


@pytest.mark.parametrize("grid, order", [
    ([], None),                                            # no row
    ([[("G", "D", "S")], []], None),                       # rows of unequal length
    ([[("G", "D")]], None),                                # a unit without its source
    ([[("VSS", "VSS", "VSS")]], None),                     # nothing but the ring's net
    ([[("G", "D", "S")]], ["G", "D"]),                     # an order that leaves a net out
    ([[("G", "D", "S")]], ["G", "D", "S", "X"]),           # an order with a net the grid lacks
])
def test_array_bad_parameters(layout, grid, order):
    from kulref import array
    with pytest.raises(ParameterError):
        array.array(layout, "bad", "nmosHV", grid, w=1.0, l=0.5, ring_net="VSS", order=order)


@pytest.mark.parametrize("kind, w, h", [("nwell", 20.0, 10.0), ("ntap", 7.99, 10.0), ("ptap", 20.0, 5.99)])
def test_ring_cell_bad_parameters(layout, kind, w, h):
    with pytest.raises(ParameterError):
        guardring.ring_cell(layout, "bad", kind, w, h)


def test_pcells_load_in_parallel(tmp_path):
    # The kit's PCell library writes through fixed file names in the temporary folder; kulref loads
    # it through a folder of its own, so that eight processes at once all draw.
    probe = "from kulref import devices, tech; devices.mos(tech.new_layout(), 'pmosHV', 1.0, 1.0)"
    procs = [subprocess.Popen([sys.executable, "-c", probe], cwd=ROOT, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True) for _ in range(8)]
    outs = [(p.wait(timeout=120), p.stdout.read()) for p in procs]
    assert all(code == 0 for code, _ in outs), [o for c, o in outs if c]


# ---- resstring.resstring and devices.resistor / devices.mim ----

@pytest.mark.parametrize("kwargs", [
    dict(kind="rsil"),                              # not a kit resistor of the specification
    dict(n=1),                                      # one unit is no string
    dict(n=4.0),                                    # not a whole number
    dict(taps={"TAP": 0}),                          # node 0 is TOP
    dict(taps={"TAP": 4}),                          # node n is BOT
    dict(taps={"A": 1, "B": 1}),                    # two names on one node
    dict(taps={"BOT": 2}),                          # a reserved name
    dict(dummies=0),                                # no end dummy
    dict(w=0.45),                                   # under the least width
    dict(kind="rhigh", l=0.95),                     # under rhigh's least length
    dict(l=1.0, paired=True),                       # too short to carry a capacitor
])
def test_resstring_bad_parameters(layout, kwargs):
    from kulref import resstring
    args = dict(kind="rppd", n=4, w=0.5, l=2.0, taps={"TAP": 2})
    args.update(kwargs)
    with pytest.raises(ParameterError):
        resstring.resstring(layout, "bad", **args)


def test_resstring_just_inside_draws(layout):
    from kulref import resstring
    resstring.resstring(layout, "ok", "rhigh", n=2, w=0.5, l=0.96, taps={"TAP": 1})
    resstring.resstring(layout, "okp", "rppd", n=2, w=0.5, l=0.5)


@pytest.mark.parametrize("w, l", [(1.13, 5.0), (5.0, 1.13), (5.002, 5.0)])
def test_mim_bad_sizes(layout, w, l):
    with pytest.raises(ParameterError):
        devices.mim(layout, w, l)


@pytest.mark.parametrize("top, bottom", [(5, 0), (3, 3), (6, 1), (2, 4)])
def test_via_stack_refuses_levels_out_of_range(top, bottom):
    cell = tech.new_layout().create_cell("S")
    with pytest.raises(ValueError, match="a stack from"):
        route.stack(cell, 0, 0, top, bottom=bottom)


def test_via_stack_from_metal3_draws_two_vias():
    layout = tech.new_layout()
    cell = layout.create_cell("S")
    route.stack(cell, 0, 0, 5, bottom=3)
    count = {name: cell.shapes(layout.layer(*tech.layer(name))).size() for name in ("Via1", "Via2", "Via3", "Via4")}
    assert count == {"Via1": 0, "Via2": 0, "Via3": 1, "Via4": 1}
