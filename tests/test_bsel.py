"""The BSEL table (kulref.analysis.bsel) and the access device's R_T sweep it reads (access.py).

The search against Eq. 10 at one point, the worst-case and edge picks with unequal values in both
orders, the band list's gaps and overlaps, garbled ngspice output, and the committed table against a
fresh run (five ngspice runs, one a MOS corner, in build/test/bsel/rt/).
"""

import numpy as np
import pytest

from kulref.analysis import margins, symbolic
from kulref.analysis import access, bsel
from kulref.analysis.access import CURRENTS, TEMPS, VDDS, RtTable
from kulref.sweep import ROOT, SpiceError

DESIGN = bsel.DESIGN


def flat_table(corner, rt_ohm):
    """An RtTable whose R_T is rt_ohm at every temperature, supply and current."""
    vds = np.broadcast_to(np.array(CURRENTS) * rt_ohm, (len(TEMPS), len(VDDS), len(CURRENTS)))
    return RtTable(corner, vds.copy())


# ---- the search ----

def test_search_at_one_condition_is_eq10_root():
    # R_T fixed and equal at both currents (917 ohm), one condition: tt, 27 C, 3.3 V, s = 1,
    # I2 = I_max. The best beta of that band is where SM1 = SM0: the root of Eq. 10 (Section III-B),
    # which sympy solves in closed form (2.1310 for the design's cell, architecture section 3).
    grid = bsel.Grid({"tt": flat_table("tt", 917.0)}, corners=("tt",), temps=(27,), vdds=(3.3,),
                     scales=(1.0,), i2_fracs=(1.0,))
    beta, worst = bsel.best_beta(DESIGN, grid, [0])
    _, eq10, law, _ = symbolic.derive()
    root = symbolic.beta_closed(eq10, law, symbolic.values_of(DESIGN))
    assert beta == pytest.approx(root, rel=1e-6)
    assert round(beta, 4) == 2.1310
    sm1, sm0 = margins(DESIGN, root)
    assert worst.margin == pytest.approx(min(sm1, sm0), abs=1e-7)     # 0.1 uV
    assert worst.margin * 1e3 == pytest.approx(12.57, abs=0.005)


def test_search_refuses_a_band_with_no_crossing():
    grid = bsel.Grid({"tt": flat_table("tt", 917.0)}, corners=("tt",), temps=(27,), vdds=(3.3,),
                     scales=(1.0,), i2_fracs=(1.0,))
    with pytest.raises(ValueError, match="does not change sign"):
        bsel.best_beta(DESIGN, grid, [0], lo=2.2, hi=2.3)


@pytest.mark.parametrize("rts", [(900.0, 1500.0), (1500.0, 900.0)], ids=["ss_higher", "tt_higher"])
def test_worst_pick_both_orders(rts):
    # Two corners, R_T unequal, in both orders. At beta 2.2 (above the equal-margin beta) SM1 is
    # the smaller margin, and a higher R_T lowers SM1 (its factor I1 - alpha I2 < 0): the worst
    # is the high state at the corner with the higher R_T, and equals analysis.margins there.
    tables = {"tt": flat_table("tt", rts[0]), "ss": flat_table("ss", rts[1])}
    grid = bsel.Grid(tables, corners=("tt", "ss"), temps=(27,), vdds=(3.3,), scales=(1.0,),
                     i2_fracs=(0.96,))
    w = bsel.worst_at(DESIGN, grid, [0], 2.2)
    high = "tt" if rts[0] > rts[1] else "ss"
    assert (w.state, w.corner) == ("high", high)
    sm1, _ = margins(DESIGN, 2.2, i2=0.96 * DESIGN.imax, rt1=max(rts))
    assert w.margin == pytest.approx(sm1, abs=1e-9)


@pytest.mark.parametrize("scales", [(0.85, 1.15), (1.15, 0.85)])
def test_worst_pick_over_scale_both_orders(scales):
    # At beta 2.2 SM1 is the smaller and rises with s: the worst is at s = 0.85 whichever comes first
    grid = bsel.Grid({"tt": flat_table("tt", 917.0)}, corners=("tt",), temps=(27,), vdds=(3.3,),
                     scales=scales, i2_fracs=(1.0,))
    w = bsel.worst_at(DESIGN, grid, [0], 2.2)
    assert (w.state, w.scale) == ("high", 0.85)
    assert w.margin == pytest.approx(margins(DESIGN, 2.2, scale=0.85)[0], abs=1e-9)


# ---- the band edges ----

def w_matrix(values):
    """W[a, b] for a 4-point grid from {(a, b): volts}; other entries -inf."""
    w = np.full((4, 4), -np.inf)
    for (a, b), v in values.items():
        w[a, b] = v
    return w


@pytest.mark.parametrize("low, high", [(0.003, 0.004), (0.004, 0.003)])
def test_edge_choice_both_orders(low, high):
    # Grid 0, 10, 20, 30 C; two codes. Cutting at 10 C gives bands worth (w01, w13), at 20 C
    # (w02, w23). The least of each pair decides; swapping the values swaps the choice.
    w = w_matrix({(0, 1): 0.009, (1, 3): low, (0, 2): 0.009, (2, 3): high})
    edges = bsel.choose_edges(w, (0, 10, 20, 30), n_codes=2)
    assert edges == ([(0, 10), (10, 30)] if low > high else [(0, 20), (20, 30)])


def test_edge_choice_second_least_breaks_a_tie():
    # The least is equal (3 mV) both ways; the next decides (leximin)
    w = w_matrix({(0, 1): 0.005, (1, 3): 0.003, (0, 2): 0.003, (2, 3): 0.006})
    assert bsel.choose_edges(w, (0, 10, 20, 30), n_codes=2) == [(0, 20), (20, 30)]
    w = w_matrix({(0, 1): 0.006, (1, 3): 0.003, (0, 2): 0.003, (2, 3): 0.005})
    assert bsel.choose_edges(w, (0, 10, 20, 30), n_codes=2) == [(0, 10), (10, 30)]


@pytest.mark.parametrize("edges, words", [
    ([(-40, 40), (45, 85), (85, 110), (110, 125)], "gap"),
    ([(-40, 40), (35, 85), (85, 110), (110, 125)], "overlap"),
    ([(-40, 40), (40, 85), (85, 110), (110, 120)], "not -40 to 125"),
    ([(-35, 40), (40, 85), (85, 110), (110, 125)], "not -40 to 125"),
    ([(-40, 40), (40, 40), (40, 110), (110, 125)], "empty"),
    ([(-40, 41), (41, 85), (85, 110), (110, 125)], "not on the temperature grid"),
    ([], "empty"),
])
def test_band_list_refused(edges, words):
    with pytest.raises(ValueError, match=words):
        bsel.check_bands(edges)


def test_band_list_accepted():
    assert bsel.check_bands([(-40, 27), (27, 125)]) == [(-40, 27), (27, 125)]


# ---- the units ----

@pytest.mark.parametrize("beta, want", [(2.0939, (13, 6)), (2.0745, (13, 8)), (2.1540, (13, 0))])
def test_fractional_units(beta, want):
    # 28 / (n1 + m/16) nearest the beta: 28 / 2.0939 = 13.372 = 13 + 5.95/16 -> 13 + 6/16
    assert bsel.fractional_units(beta) == want
    n1, m = want
    assert abs(28 / (n1 + m / 16) / beta - 1) <= 1 / (2 * 16 * n1)


# ---- the ngspice output ----

def good_output():
    lines = [f"rt {t} {v} {i:.6g} {i * 900:.6g}" for t in TEMPS for v in VDDS for i in CURRENTS]
    return "\n".join(lines + [f"rt_points = {len(lines)}"]) + "\n"


def test_parse_reads_a_whole_run():
    table = access.parse(good_output(), "tt")
    assert table.rt(27, 3.3, 100e-6) == pytest.approx(900, rel=1e-9)
    assert table.rt(125, 3.0, 97e-6) == pytest.approx(900, rel=1e-6)


@pytest.mark.parametrize("change, words", [
    (lambda t: t.replace("rt 27 3.3 0.0001 0.09\n", ""), "missing"),              # a line lost
    (lambda t: t.replace("rt 27 3.3 0.0001 0.09\n", "rt 27 3.3 0.0001 0.09x\n"), "garbled"),
    (lambda t: t.replace("rt 27 3.3 0.0001 0.09\n", "rt 27 3.3 0.0001\n"), "garbled"),
    (lambda t: t.replace("rt 27 3.3 0.0001 0.09\n", "rt 28 3.3 0.0001 0.09\n"), "not on the swept grid"),
    (lambda t: t.replace("rt 27 3.3 0.0001 0.09\n", "rt 27 3.3 0.0001 0.09\nrt 27 3.3 0.0001 0.09\n"),
     "twice"),
    (lambda t: t.replace("rt 27 3.3 0.0001 0.09\n", "rt 27 3.3 0.0001 nan\n"), "not finite"),
    (lambda t: t.replace("rt 27 3.3 0.0001 0.09\n", "rt 27 3.3 0.0001 -0.09\n"), "positive number"),
    (lambda t: t.split("rt_points")[0], "rt_points"),                            # run cut short
    (lambda t: t.replace("rt_points = ", "rt_points = 1"), "counted"),
    (lambda t: "", "rt_points"),
])
def test_parse_fails_on_garbled_output(change, words):
    text = change(good_output())
    assert text != good_output()
    with pytest.raises(SpiceError, match=words):
        access.parse(text, "tt")


def test_lookup_off_grid_is_refused():
    table = access.parse(good_output(), "tt")
    with pytest.raises(ValueError, match="not on the swept grid"):
        table.rt(26, 3.3, 100e-6)
    with pytest.raises(ValueError, match="outside the swept"):
        table.rt(27, 3.3, 230e-6)


def test_deck_corner_names():
    assert "mos_ss\n" in access.deck_text("ss")
    with pytest.raises(ValueError, match="corner"):
        access.deck_text("nokit")


# ---- the committed table ----

@pytest.fixture(scope="module")
def fresh():
    tables = access.sweep_corners(folder=ROOT / "build" / "test" / "bsel" / "rt")
    return tables, bsel.compute(DESIGN, tables)


def test_access_device_at_the_sizing_point(fresh):
    # W 1.655 um was sized for 917 ohm at 200 uA, mos_tt, 27 C, 3.3 V (beta_sweep_nmos.sp: 917.46)
    tables, _ = fresh
    assert tables["tt"].rt(27, 3.3, 200e-6) == pytest.approx(917.46, rel=2e-3)
    # slower and hotter is higher; R_T rises with I
    assert tables["ss"].rt(125, 3.0, 200e-6) > tables["tt"].rt(27, 3.3, 200e-6) > tables["ff"].rt(-40, 3.6, 200e-6)
    assert tables["ss"].rt(125, 3.0, 200e-6) > tables["ss"].rt(125, 3.0, 94e-6)


def test_committed_table_equals_a_fresh_run(fresh):
    tables, (bands, grid, plan) = fresh
    assert bsel.TABLE.read_text() == bsel.table_text(DESIGN, grid, bands, plan)
    codes = bsel.load_table()
    assert [c.beta for c in codes] == [round(b.beta, 4) for b in bands[:4]]


def test_each_band_beta_is_its_best(fresh):
    # Moving a code's beta 0.2 % either way lowers its band's worst margin
    _, (bands, grid, _) = fresh
    for band in bands:
        for k in (0.998, 1.002):
            assert bsel.margin_at_beta(DESIGN, grid, band, band.beta * k).margin < band.worst.margin


def test_load_table_refuses_garbled(tmp_path):
    good = bsel.TABLE.read_text()
    bad = tmp_path / "bsel.txt"
    bad.write_text(good.replace("\n0 ", "\n0 x ", 1))
    with pytest.raises(ValueError, match="garbled"):
        bsel.load_table(bad)
    with pytest.raises(FileNotFoundError):
        bsel.load_table(tmp_path / "none.txt")
    lines = [l for l in good.splitlines(keepends=True) if not l.startswith("2 ")]
    bad.write_text("".join(lines))
    with pytest.raises(ValueError, match="codes"):
        bsel.load_table(bad)


# ---- the error budget (kulref.analysis.budget): held against a hand calculation at one point ----

def test_budget_terms_against_hand_calculation():
    from kulref.analysis import budget
    # R_T fixed at 917 ohm, design's cell, beta 2.13, I2 = 200 uA, s = 1, high state.
    # SM1 = V(I1) - alpha V(I2), I1 = I2 / beta; dSM1/dbeta = -V'(I1) I2 / beta^2, per % of beta
    # times beta / 100: -V'(I1) I1 / 100 with V'(I) = R_H - 2 dR_H I / I_max + R_T:
    i1 = 200e-6 / 2.13
    dv = 2500 - 2 * 600 * i1 / 200e-6 + 917                 # 2853.6 ohm
    per_pct_mv = dv * i1 / 100 * 1e3                         # 2.679 mV per % of beta
    grid = bsel.Grid({"tt": flat_table("tt", 917.0)}, corners=("tt",), temps=(27,), vdds=(3.3,),
                     scales=(1.0,), i2_fracs=(1.0,))
    w = bsel.worst_at(DESIGN, grid, [0], 2.13, ("high",))
    b = budget.band_budget(DESIGN, grid, w, 2.13, temp_hi=125)
    assert b.beta_mv == pytest.approx(0.7 * per_pct_mv, rel=1e-3)             # 1.875 mV
    # alpha: dSM1/dalpha% = -alpha V(I2) / 100 = -0.5 * 200 uA * (1900 + 917) / 100
    assert b.alpha_mv == pytest.approx(0.3 * 0.5 * 200e-6 * 2817 / 100 * 1e3, rel=1e-3)
    # kT/C on 200 fF at 125 C, 3 sigma: 3 * sqrt(1.380649e-23 * 398.15 / 200e-15) = 0.497 mV
    assert b.ktc_mv == pytest.approx(0.497, abs=0.001)
    assert b.rss_mv == pytest.approx(np.sqrt(b.beta_mv ** 2 + b.alpha_mv ** 2 + 1.5 ** 2 + 0.3 ** 2
                                             + b.ktc_mv ** 2 + b.i2_mv ** 2), rel=1e-9)
    # settling: 0.1 % of V_BL1 = I1 (R_H1 + R_T) for the high state
    vbl1 = i1 * (2500 - 600 * i1 / 200e-6 + 917)
    assert b.settle_mv == pytest.approx(1e-3 * vbl1 * 1e3, rel=1e-3)
    assert b.left_mv == pytest.approx(b.worst_mv - b.rss_mv - b.settle_mv, abs=1e-12)
