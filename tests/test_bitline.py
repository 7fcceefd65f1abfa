"""kulref.analysis.bitline: the bitline's capacitance, SLT1's on-resistance, the settling ODE and the
read-time budget (architecture sections 6.2, 6.5, 6.8; later review D3, D5), each held against a second
simulation at one point. slow_hot only (the corner of the checks), six ngspice runs, each in its own
folder under build/test/bitline/."""

import math
import shutil
import subprocess

import numpy as np
import pytest

from kulref.analysis import bitline as bl
from kulref.sweep import OSDI, ROOT, SpiceError, with_params

RUNS = ROOT / "build" / "test" / "bitline"


@pytest.fixture(scope="module")
def data():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    made = subprocess.run(["make", "-s", "osdi"], cwd=ROOT, capture_output=True, text=True)
    if made.returncode != 0 or not OSDI.is_file():
        pytest.fail(f"make osdi failed:\n{made.stdout}{made.stderr}")
    return bl.characterise(("slow_hot",), RUNS / "corners")


@pytest.fixture(scope="module")
def slow(data):
    return data["slow_hot"]


@pytest.fixture(scope="module")
def raw(slow):
    """The two per-corner decks' output at slow_hot, as ngspice printed it (for the garbling tests)."""
    return {"ac": (RUNS / "corners" / "slow_hot" / "cbl_ac" / "ngspice.log").read_text(),
            "dc": (RUNS / "corners" / "slow_hot" / "bl_dc" / "ngspice.log").read_text()}


# ---- second simulations ------------------------------------------------------------------------------

def test_m127_instance_loads_the_bitline_as_127_explicit_cells():
    got = bl.explicit_check(RUNS / "explicit")
    assert got["c_dev_pct"] < 0.1
    assert got["i_dev_pct"] < 1.0
    assert 140e-15 < got["c_explicit_04_f"] < 160e-15


def test_step_charge_matches_the_ac_figure(slow):
    got = bl.step_check(RUNS / "step")
    assert abs(got["c_step_f"] / got["c_ac_f"] - 1) < 0.02
    # and the table the ODE interpolates, over the same interval
    vv = np.linspace(0.35, 0.40, 11)
    cv = slow.c_bl(vv)
    mean = (cv.sum() - (cv[0] + cv[-1]) / 2) / 10
    assert abs(got["c_step_f"] / mean - 1) < 0.02


def test_ode_matches_ngspice_transient(slow):
    got = bl.settle_check(slow, RUNS / "settle", 200e-15, 170e-15, 4.0, bl.W_BOT)
    assert abs(got["t1_dev_pct"]) < 10
    assert abs(got["t2_dev_pct"]) < 10
    assert abs(got["v1_ode"] - got["v1_spice"]) < 1e-4
    assert abs(got["v2_ode"] - got["v2_spice"]) < 1e-4
    assert got["over_pct"] < 0.1 and got["nflipped"] == 0
    assert bl.check_failures({**{k: 0.0 for k in bl.LIMITS}, "settle_t1_dev_pct": got["t1_dev_pct"],
                              "settle_t2_dev_pct": got["t2_dev_pct"]}) == []
    # the check has teeth: C1 or the divider load doubled in the ODE is far outside 10 %
    assert bl.read1(slow, 400e-15, 4.0, bl.W_BOT) / got["t1_spice"] > 1.3
    assert bl.read2(slow, 340e-15, 4.0) / got["t2_spice"] > 1.3


# ---- figures against the review --------------------------------------------------------------------

def test_figures_against_the_review(slow):
    v1 = slow.v_read("h", 1.15, 200e-6 / 2.13)
    # review D3: 1.67 / 4.59 / 8.51 kohm at W 1.6 / 0.6 / 0.3 um (ss, 125 C, gate 3.0 V; V not stated)
    for w, hand in ((1.6, 1670), (0.6, 4590), (0.3, 8510)):
        assert slow.ron(w, v1) == pytest.approx(hand, rel=0.03)
    assert slow.c_bl(0.3) == pytest.approx(153e-15, rel=0.01)                 # review: 153 fF
    assert slow.c_src("i2", slow.v_read("h", 1.15, 200e-6)) == pytest.approx(47e-15, rel=0.03)
    assert slow.ron(4.0, v1) < slow.ron(4.0, 0.8) and slow.ron(4.0, 0.0) < slow.ron(4.0, v1)


def test_access_device_seam_is_checked(slow):
    # the two runs of the access device (bl_dc.sp below 60 uA, rt_access.sp from 60 uA) agree; a
    # shifted low-current table is refused
    k = list(bl.IV_I).index(60e-6)
    bad = bl.DcTable(slow.dc.corner, slow.dc.ron, slow.dc.iv_i, slow.dc.iv_v.copy())
    bad.iv_v[k] += 1e-4
    bl.CornerData("slow_hot", slow.rt, slow.ac, slow.dc, slow.wire_f)
    with pytest.raises(SpiceError, match="60 uA"):
        bl.CornerData("slow_hot", slow.rt, slow.ac, bad, slow.wire_f)


# ---- settling and residue ---------------------------------------------------------------------------

def test_residue_at_the_settling_time_is_the_tolerance(slow):
    t1, t2 = bl.read1(slow), bl.read2(slow)
    r = bl.residue(slow, t1, t2)
    assert r["c1_pct"] == pytest.approx(0.1, rel=1e-3)
    assert r["div_pct"] == pytest.approx(0.1, rel=1e-3)
    later = bl.residue(slow, t1 + 1e-9, t2 + 1e-9)
    assert 0 < later["c1_mv"] < r["c1_mv"] and 0 < later["div_mv"] < r["div_mv"]


def test_settling_grows_with_load_and_switch_resistance(slow):
    assert bl.read1(slow, 150e-15) < bl.read1(slow, 200e-15)
    assert bl.read1(slow, 200e-15, 8.0) < bl.read1(slow, 200e-15, 0.6)
    assert bl.read1(slow, 200e-15, 4.0, 4.0) < bl.read1(slow, 200e-15, 4.0, 1.0)
    assert bl.read1(slow, 200e-15, 4.0, None) < bl.read1(slow, 200e-15, 4.0, 0.3)
    assert bl.read2(slow, 170e-15) < bl.read2(slow, 350e-15)


def test_unsettled_read_fails_loudly(slow):
    with pytest.raises(ValueError, match="not settled"):
        bl.read1(slow, t_max=2e-9)
    t, _ = bl.solve([bl._case1(slow, 200e-15, 4.0, 1.0, 2.13, 200e-6, 1.15)], t_max=2e-9)
    assert math.isinf(t[0])


# ---- the budget: limits and picks ------------------------------------------------------------------

def test_largest_c1_fits_and_one_step_more_does_not(slow):
    timing = bl.Timing()
    b = bl.budget({"slow_hot": slow}, 4.0, timing=timing)
    t2 = b["corners"]["slow_hot"]["t2"]
    assert bl.total(bl.read1(slow, b["c1_max"]), t2, timing) <= timing.limit
    assert bl.total(bl.read1(slow, b["c1_max"] + 10e-15), t2, timing) > timing.limit
    t1 = b["corners"]["slow_hot"]["t1"]
    assert bl.total(t1, bl.read2(slow, b["cdiv_max"]), timing) <= timing.limit
    assert bl.total(t1, bl.read2(slow, b["cdiv_max"] + 10e-15), timing) > timing.limit


def test_largest_fit_takes_the_worst_corner_in_either_order():
    values = [1, 2, 3, 4, 5, 6]
    a = [True, True, True, False, False, False]        # fits up to 3
    b = [True, True, True, True, True, False]          # fits up to 5
    assert bl.largest_fit(values, {"a": a, "b": b}) == 3
    assert bl.largest_fit(values, {"b": b, "a": a}) == 3
    # a value past a misfit does not count, even if it fits again
    assert bl.largest_fit(values, {"a": [True, False, True, True, True, False]}) == 1
    with pytest.raises(ValueError, match="widen"):
        bl.largest_fit(values, {"a": [True] * 6})
    with pytest.raises(ValueError, match="even"):
        bl.largest_fit(values, {"a": [False] + [True] * 5, "b": b})


def test_sequencer_takes_each_phase_at_its_longest_in_either_order():
    a = [("read1", 13e-9), ("read2", 7e-9)]
    b = [("read1", 11e-9), ("read2", 9e-9)]
    for by in ({"a": a, "b": b}, {"b": b, "a": a}):
        assert bl.sequencer_phases(by) == [("read1", 13e-9), ("read2", 9e-9)]
    with pytest.raises(ValueError):
        bl.sequencer_phases({"a": a, "b": b[::-1]})


def test_phases_round_up_to_half_periods():
    h = bl.Timing().half                      # 1 ns at 500 MHz
    assert bl.round_half(2 * h, h) == pytest.approx(2 * h)
    assert bl.round_half(2 * h * (1 + 1e-4), h) == pytest.approx(3 * h)
    assert bl.round_half(0.0, h) == 0.0
    ph = dict(bl.phases(10.2e-9, 6.6e-9))
    assert ph == pytest.approx({"en_sample": 2e-9, "wl_lead": 2e-9, "read1": 11e-9, "slt1_off": 2e-9,
                                "read2": 7e-9, "latch": 2e-9})
    assert bl.total(10.2e-9, 6.6e-9) == pytest.approx(26e-9)
    assert bl.total(math.inf, 6.6e-9) == math.inf


def test_top_switch_is_the_narrowest_under_the_limit(slow):
    v1 = slow.v_read("h", 1.15, 200e-6 / 2.13)
    assert bl.choose_top_width(slow) == 4.0
    r2 = slow.ron(2.0, v1)
    assert bl.choose_top_width(slow, limit=r2 + 1) == 2.0          # just above: 2 um is enough
    assert bl.choose_top_width(slow, limit=r2 - 1) == 4.0          # just below: it is not
    with pytest.raises(ValueError, match="no width"):
        bl.choose_top_width(slow, limit=slow.ron(8.0, v1) - 1)


def test_check_limits_just_inside_and_just_past():
    ok = {k: 0.0 for k in bl.LIMITS}
    assert bl.check_failures(ok) == []
    for key, limit in bl.LIMITS.items():
        for sign in (1, -1):
            if limit > 0:
                assert bl.check_failures({**ok, key: sign * limit * 0.999}) == [], key
            assert bl.check_failures({**ok, key: sign * (limit * 1.001 + 1e-9)}) != [], key
        missing = dict(ok)
        del missing[key]
        assert bl.check_failures(missing) == [f"{key}: missing"]
        assert bl.check_failures({**ok, key: float("nan")}) == [f"{key}: missing"]


# ---- what ngspice printed: missing or garbled lines fail --------------------------------------------

def _drop(text, prefix):
    lines = text.splitlines()
    k = next(i for i, line in enumerate(lines) if line.startswith(prefix))
    return "\n".join(lines[:k] + lines[k + 1:])


def _swap(text, prefix, new):
    lines = text.splitlines()
    k = next(i for i, line in enumerate(lines) if line.startswith(prefix))
    return "\n".join(lines[:k] + [new] + lines[k + 1:])


def test_ac_table_reads_and_refuses_garbling(raw):
    t = bl.parse_ac(raw["ac"], "slow_hot")
    assert len(t.v) == 33 and t.vg == pytest.approx(1.554, abs=0.01)
    cases = [_drop(raw["ac"], "cac 0.4 "),                          # a point missing
             _swap(raw["ac"], "cac 0.4 ", "cac 0.4 1.4e-13 4.3e-14 2.0e-14"),      # a field missing
             _swap(raw["ac"], "cac 0.4 ", "cac 0.4 1.4e-13 4.3e-14 2.0e-14 x"),    # not a number
             _swap(raw["ac"], "cac 0.4 ", "cac 0.41 1.4e-13 4.3e-14 2.0e-14 1.9e-4"),  # off the grid
             _swap(raw["ac"], "cac 0.4 ", "cac 0.4 nan 4.3e-14 2.0e-14 1.9e-4"),
             _swap(raw["ac"], "cac 0.4 ", "cac 0.4 -1e-13 4.3e-14 2.0e-14 1.9e-4"),
             _drop(raw["ac"], "cac_points"),                         # the run did not finish
             _drop(raw["ac"], "vg_v"),
             raw["ac"] + "\ncac 0.4 1.4e-13 4.3e-14 2.0e-14 1.9e-4\ncac_points = 34",   # doubled
             ""]
    for text in cases:
        with pytest.raises(SpiceError):
            bl.parse_ac(text, "slow_hot")


def test_dc_table_reads_and_refuses_garbling(raw):
    t = bl.parse_dc(raw["dc"], "slow_hot")
    assert t.ron.shape == (17, 7) and len(t.iv_i) == 65
    cases = [_drop(raw["dc"], "ron 0.4 4 "),
             _swap(raw["dc"], "ron 0.4 4 ", "ron 0.4 5 640"),           # a width not simulated
             _swap(raw["dc"], "ron 0.4 4 ", "ron 0.4 4 6.4e2.1"),
             _swap(raw["dc"], "ron 0.4 4 ", "ron 0.4 4 0"),
             _drop(raw["dc"], "iv 3E-05 "),
             _drop(raw["dc"], "iv_points"),
             _drop(raw["dc"], "ron_points"),
             raw["dc"].replace("iv_points = 65", "iv_points = 64")]
    for text in cases:
        with pytest.raises(SpiceError):
            bl.parse_dc(text, "slow_hot")


def test_garbled_run_output_fails_each_check(monkeypatch, slow):
    good = bl.run_raw
    # the settle deck's output with one figure garbled, one missing
    monkeypatch.setattr(bl, "run_raw", lambda *a, **k: "t1_ns = 13.2\nt2_ns = x\nv1_v = 0.37\n")
    with pytest.raises(SpiceError):
        bl.settle_check(slow, RUNS / "garbled")
    monkeypatch.setattr(bl, "run_raw", lambda *a, **k: "c_step_f = 1.5e-13\n")
    with pytest.raises(SpiceError):
        bl.step_check(RUNS / "garbled")
    monkeypatch.setattr(bl, "run_raw", lambda *a, **k: "")
    with pytest.raises(SpiceError):
        bl.explicit_check(RUNS / "garbled")
    with pytest.raises(SpiceError):
        bl.run_corner("slow_hot", RUNS / "garbled")
    monkeypatch.setattr(bl, "run_raw", good)


def test_a_failed_check_fails_the_run(monkeypatch, slow):
    # run_checks with the three second simulations replaced: inside every limit it returns the
    # figures; the ODE 10.5 % off the transient raises CheckError
    good = {"t1_spice": 13e-9, "t1_ode": 13e-9, "t2_spice": 9e-9, "t2_ode": 9e-9, "v1_spice": 0.37,
            "v1_ode": 0.37, "v2_spice": 0.74, "v2_ode": 0.74, "over_pct": 0.0, "nflipped": 0.0,
            "t1_dev_pct": 0.0, "t2_dev_pct": 0.0}
    monkeypatch.setattr(bl, "explicit_check", lambda folder: {
        "c_dev_pct": 0.0, "i_dev_pct": 0.0, "c_explicit_04_f": 150e-15, "c_lumped_04_f": 150e-15,
        "i_explicit_08_a": 1e-9})
    monkeypatch.setattr(bl, "step_check", lambda folder: {
        "c_step_f": float(slow.c_bl(0.375)), "c_ac_f": float(slow.c_bl(0.375)), "t_a_s": 1e-9,
        "t_b_s": 2e-9, "dc_pct": 0.0})
    monkeypatch.setattr(bl, "settle_check", lambda *a, **k: good)
    assert bl.run_checks({"slow_hot": slow}, 4.0)["settle_t1_dev_pct"] == 0.0
    monkeypatch.setattr(bl, "settle_check", lambda *a, **k: {**good, "t1_dev_pct": 10.5})
    with pytest.raises(bl.CheckError, match="settle_t1_dev_pct"):
        bl.run_checks({"slow_hot": slow}, 4.0)


def test_missing_ngspice_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(SpiceError, match="ngspice"):
        bl.step_check(RUNS / "no_ngspice")


def test_ngspice_error_fails():
    deck = bl.corner_text(bl.DECK_AC, "tt").replace("sg13_hv_pmos w=4u l=4u ng=1 m=28",
                                                    "sg13_hv_pmos_nokit w=4u l=4u ng=1 m=28")
    with pytest.raises(SpiceError):
        bl.parse_ac(bl.run_raw(deck, RUNS / "bad_deck", kit=True), "tt")


# ---- deck text, corners, the kit's files -----------------------------------------------------------

def test_corner_text_sets_the_three_lines():
    text = bl.corner_text(bl.DECK_DC, "fast_cold")
    assert "cornerMOShv.lib mos_ff\n" in text and "\n.temp -40\n" in text and "\n.param vdd=3.6\n" in text
    with pytest.raises(ValueError, match="nokit"):
        bl.corner_text(bl.DECK_DC, "nokit")


def test_set_params_refuses_unknown_and_doubled_names():
    text = bl.corner_text(bl.DECK_SETTLE, "slow_hot")
    assert "c1=2.5e-13 " in with_params(text, {"c1": 250e-15})
    with pytest.raises(SpiceError):
        with_params(text, {"nokit": 1.0})
    with pytest.raises(SpiceError):
        with_params(text + ".param c1=1\n", {"c1": 250e-15})
    with pytest.raises(ValueError):
        with_params(text, {"c1": float("nan")})


def test_wire_from_the_kit_lef(tmp_path):
    w = bl.wire()
    assert w.layer == "Metal2" and w.width_um > 0 and w.cpersq > 0 and w.edge > 0
    assert w.per_um == pytest.approx(w.width_um * w.cpersq + 2 * w.edge)
    assert w.cap == pytest.approx(w.per_um * 128 * 2.0)
    assert 10e-15 < w.cap < 60e-15
    with pytest.raises(FileNotFoundError, match="nokit"):
        bl.wire(pdk_root=tmp_path / "nokit")
    with pytest.raises(ValueError, match="minimum"):
        bl.wire(width_um=w.width_um / 2)
    with pytest.raises(ValueError, match="no LAYER"):
        bl.wire(layer="nokit")


def test_width_off_the_simulated_grid_fails(slow):
    with pytest.raises(ValueError, match="width"):
        slow.ron(3.0, 0.3)
    with pytest.raises(ValueError, match="outside"):
        slow.c_bl(0.9)
