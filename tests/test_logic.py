"""kulref.logic: a logic row shares diffusion where the nets allow, keeps one tap strip, and refuses bad requests."""

import klayout.db as db
import pytest

from kulref import block, logic, tech
from kulref.devices import ParameterError


@pytest.fixture()
def layout():
    return tech.new_layout()


def islands(cell):
    """Widths (nm) of the Activ islands that gates cross, left to right."""
    ly = cell.layout()
    activ = db.Region(cell.begin_shapes_rec(ly.layer(*tech.layer("Activ")))).merged()
    gates = db.Region(cell.begin_shapes_rec(ly.layer(*tech.layer("GatPoly"))))
    found = [p.bbox() for p in activ.each() if not (db.Region(p) & gates).is_empty()]
    return [b.width() for b in sorted(found, key=lambda b: b.left)]


def test_a_series_stack_shares_every_inner_strip(layout):
    cell = logic.row(layout, "stack", "nmosHV", [("A", "Y", "n1", 1.0, 0.5), ("B", "n1", "n2", 1.0, 0.5),
                                                 ("C", "n2", "VSS", 1.0, 0.5)], tap_net="VSS")
    assert len(islands(cell)) == 1


def test_drain_and_source_swap_to_share(layout):
    # the second device's source is the first one's source: it is turned so that they share it
    cell = logic.row(layout, "swap", "nmosHV", [("A", "Y", "VSS", 1.0, 0.5), ("B", "VSS", "Z", 1.0, 0.5)],
                     tap_net="VSS")
    assert len(islands(cell)) == 1


def test_no_sharing_across_finger_widths_or_nets(layout):
    cell = logic.row(layout, "apart", "pmosHV", [("A", "Y", "VDD", 1.0, 0.5), ("B", "Y", "VDD", 2.0, 0.5),
                                                 ("C", "P", "Q", 2.0, 0.5)], tap_net="VDD")
    assert len(islands(cell)) == 3


def test_even_fingers_share_their_outer_net(layout):
    # two fingers each: both ends of a device are one net (its source), so a row of them is one island
    cell = logic.row(layout, "even", "pmosHV", [("A", "Y", "VDD", 4.0, 0.5, 2), ("B", "Y", "VDD", 4.0, 0.5, 2),
                                                ("C", "Y", "VDD", 4.0, 0.5, 2)], tap_net="VDD")
    assert len(islands(cell)) == 1


def test_pins_are_trunks_and_the_tap_net_is_last(layout):
    cell = logic.row(layout, "pins", "nmosHV", [("A", "Y", "VSS", 1.0, 0.5)], tap_net="VSS")
    found = block.pins(cell)
    assert sorted(found) == ["A", "VSS", "Y"]
    assert all(level == 3 for ps in found.values() for level, _ in ps)
    assert max(found, key=lambda n: found[n][0][1].left) == "VSS"


@pytest.mark.parametrize("kind, items, tap, order", [
    ("nmosLV", [("A", "Y", "VSS", 1.0, 0.5)], "VSS", None),              # not a thick-oxide device
    ("nmosHV", [], "VSS", None),                                         # no device
    ("nmosHV", [("A", "Y", "VSS", 1.0)], "VSS", None),                   # no length
    ("nmosHV", [("A", "", "VSS", 1.0, 0.5)], "VSS", None),               # an empty net name
    ("nmosHV", [("A", "Y Z", "VSS", 1.0, 0.5)], "VSS", None),            # a net name with a space
    ("nmosHV", [("A", "Y", "VSS", 0.5, 0.5, 2)], "VSS", None),           # fingers of 0.25 um
    ("nmosHV", [("A", "Y", "VSS", 1.0, 0.4)], "VSS", None),              # under the hv nmos least length
    ("nmosHV", [("A", "Y", "VSS", 1.005, 0.5)], "VSS", None),            # off the 10 nm grid
    ("nmosHV", [("A", "Y", "VSS", 1.0, 0.5)], "", None),                 # no tap net
    ("nmosHV", [("A", "Y", "VSS", 1.0, 0.5)], "VSS", ["A"]),             # the order lacks Y
    ("nmosHV", [("A", "Y", "VSS", 1.0, 0.5)], "VSS", ["A", "Y", "Q"]),   # the order names a net not in the row
    ("nmosHV", "A Y VSS 1 0.5", "VSS", None),                            # garbled: a string, not devices
])
def test_bad_requests_are_refused(layout, kind, items, tap, order):
    with pytest.raises(ParameterError):
        logic.row(layout, "bad", kind, items, tap_net=tap, order=order)
