"""The read source's benches (benches/ratio.sp, i2window.sp, betaedge.sp, rcsstart.sp) run against stand-ins
of the cell whose currents are known, so that each figure the benches compute is held against a hand value.

A stand-in replaces the cell `rcs` with behavioural sources: I2 = (I0 + STEP x code) x f, the code read
from TRIM<4:0> at VDD / 2, into BL while RD2 is high; I1 = I2 / (beta_K x (1 + d_K / 100)) while RD1 is
high, K read from BSEL<1:0>, beta_K = 28 / (13 + m_K / 16) with m = 6, 8, 9, 10. The ratio bench must
return the code nearest 192 uA (the nearer neighbour above in one case, below in the other), a failing
trim error when no code reaches the target, the code of the corner's band; betaedge each band edge's beta error at its own temperature; rcsstart's settling, first-read, switching and capacitance figures must follow
the stand-in's time constants and capacitor. The trim's count of DC solutions is held against a hand count.
On the real cell (the schematic with the kit's tt models), each bench's figures, which come from DC sweeps
that continue from one solution to the next (i2window, betaedge) or from fresh operating points (ratio), are
held against fresh operating points at the same points, solved at a tighter tolerance.
One ngspice run per case, each in its own folder under build/test/rcs/."""

import math

import pytest

from kulref.sweep import ROOT, SpiceError, parse, run, sub_once

RUNS = ROOT / "build" / "test" / "rcs"
RATIO = (ROOT / "benches" / "ratio.sp").read_text()
EDGE = (ROOT / "benches" / "betaedge.sp").read_text()
START = (ROOT / "benches" / "rcsstart.sp").read_text()
RATIO_NAMES = ["corner_temp_c", "corner_vdd_v", "trim_code", "i2_27_ua", "trim_error_pct", "trim_solutions",
               "bsel_code", "i1_ua", "i2_ua", "beta", "beta_design", "beta_error_pct"]
WINDOW = (ROOT / "benches" / "i2window.sp").read_text()
WINDOW_NAMES = ["corner_temp_c", "corner_vdd_v", "trim_code", "i2_27_ua", "trim_error_pct", "trim_solutions",
                "i2_cold_3v0_ua", "i2_cold_3v6_ua", "i2_hot_3v0_ua", "i2_hot_3v6_ua"]
EDGE_NAMES = ["corner_vdd_v", "beta_c0_m40_pct", "beta_c0_40_pct", "beta_c1_40_pct", "beta_c1_85_pct", "beta_c2_85_pct",
              "beta_c2_110_pct", "beta_c3_110_pct", "beta_c3_125_pct"]
START_NAMES = ["pd_na", "settle_i2_ns", "settle_i1_ns", "i2_ua", "dc_vs_settled_pct", "beta_first", "beta_settled",
               "first_vs_settled_pct", "i1_first_pct", "i2_first_pct", "rd2_settle_ns", "c_out_ff",
               "ramp_settle_ns", "ramp_vs_pd_pct"]
M = (6, 8, 9, 10)
BETA = [28 / (13 + m / 16) for m in M]
ON = "(v({pin}) > v(VDD) / 2 ? 1 : 0)"


def code_expr(msb_units=16):
    return " + ".join(f"{w} * {ON.format(pin=f'TRIM{k}')}" for k, w in enumerate((1, 2, 4, 8, msb_units)))


def beta_expr(d):
    """beta_K x (1 + d_K / 100), K = BSEL0 + 2 BSEL1, as nested conditionals."""
    b = [f"{BETA[k]:.9g} * (1 + {d[k]} / 100)" for k in range(4)]
    k = f"({ON.format(pin='BSEL0')} + 2 * {ON.format(pin='BSEL1')})"
    return f"({k} < 0.5 ? {b[0]} : ({k} < 1.5 ? {b[1]} : ({k} < 2.5 ? {b[2]} : {b[3]})))"


def stand_in(i0, step, d=(0, 0, 0, 0), factor="1", beta_factor="1", extra="", i2_on="1", i1_on="1"):
    """The cell as a stand-in (see the module's docstring); `factor` multiplies I2, `beta_factor` beta, and
    i2_on / i1_on (node voltages or 1) gate each current in time."""
    i2 = f"1e-6 * ({i0} + {step} * ({code_expr()})) * {factor}"
    rd1, rd2 = ON.format(pin="RD1"), ON.format(pin="RD2")
    return (".subckt rcs BL PD RD1 RD2 BSEL0 BSEL1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS\n"
            f"Bout VDD BL I = {rd2} * {i2} * {i2_on} + (1 - {rd2}) * {rd1} * {i2} / ({beta_expr(d)} * {beta_factor}) * {i1_on}\n"
            f"{extra}.ends rcs\n")


SHARED = (ROOT / "benches" / "rcs_dc.inc").read_text()


def with_cell(bench, cell_text, temp, vdd, deck):
    """The bench's text as signoff writes a corner: the cell replaced by `cell_text`, the shared network
    written in where the bench includes it, a .temp line above and the corner's .param vdd after the deck's own."""
    text = sub_once(r"^\.include \.\./cells/iref/iref\.spice$", lambda m: "", bench, "iref's include", deck)
    if deck != "rcsstart.sp":
        text = sub_once(r"^\.include \$ROOT/benches/rcs_dc\.inc$", lambda m: SHARED, text, "the shared network's include", deck)
    text = sub_once(r"^\.include \.\./cells/rcs/rcs\.spice$", lambda m: cell_text, text, "the cell's include", deck)
    text = sub_once(r"^\.end\s*\Z", lambda m: f".param vdd={vdd}\n.end\n", text, "the closing .end", deck)
    return f"* rcs bench on a stand-in\n.temp {temp}\n" + text


def run_ratio(name, cell_text, temp=27, vdd=3.3):
    return run(with_cell(RATIO, cell_text, temp, vdd, "ratio.sp"), RUNS / name, RATIO_NAMES)


def run_window(name, cell_text, temp=27, vdd=3.3):
    return run(with_cell(WINDOW, cell_text, temp, vdd, "i2window.sp"), RUNS / name, WINDOW_NAMES)


def run_edge(name, cell_text, temp=27, vdd=3.3):
    return run(with_cell(EDGE, cell_text, temp, vdd, "betaedge.sp"), RUNS / name, EDGE_NAMES)


def i2(i0, step, code):
    return i0 + step * code


# the trim's DC solutions by hand: code 16, the estimate 16 + (192 - I2(16)) / (I2(16) / 71) rounded, then
# one a step of the walk; a walk back onto code 16 reuses the first solution
@pytest.mark.parametrize("i0, step, expected, solutions", [
    (150.0, 2.7, 16, 2),    # codes 15 and 16 give 190.5 and 193.2 uA: 16 lies 1.2 uA off, 15 lies 1.5 uA off
    (150.6, 2.7, 15, 2),    # 191.1 and 193.8 uA: 15 lies 0.9 uA off, 16 lies 1.8 uA off; the walk from the
                            # estimate (15) up onto 16 reuses its first solution
    (129.5, 4.0, 16, 2),    # from the estimate 15 (189.5 uA) up onto 16 (193.5 uA, the nearer one): the
                            # held current is the first solution's
    (100.0, 4.0, 23, 7),    # steps 1.7 times the bench's estimate (I2(16) / 71): from code 28 the walk goes down to 23
    (171.0, 1.0, 21, 5),    # steps of 0.38 times the estimate: from code 18 the walk goes up to 21 (192.0 uA)
    (148.8, 2.7, 16, 1),    # code 16 gives 192.0 uA: held at once (within 0.4 %)
    (149.5, 2.7, 16, 1),    # code 16 gives 192.7 uA, 0.36 % off: held at once (15 gives 190.0 uA, farther)
    (175.3, 1.0, 16, 1),    # steps of 0.52 %, under the rule's assumption: 16 (191.3 uA, -0.36 %) is held at
                            # once though 17 (192.3 uA, +0.16 %) lies nearer; the trim error stays under 0.4 %
])
def test_trim_takes_the_nearer_code(i0, step, expected, solutions):
    out = run_ratio(f"near_{i0}_{step}", stand_in(i0, step))
    assert out["trim_code"] == expected
    assert out["i2_27_ua"] == pytest.approx(i2(i0, step, expected), rel=1e-4)
    assert out["trim_error_pct"] == pytest.approx((i2(i0, step, expected) / 192 - 1) * 100, abs=1e-3)
    assert out["trim_solutions"] == solutions
    # at 27 C, 3.3 V the corner's I2 is the held code's own trim solution, whichever step of the walk made it
    assert out["i2_ua"] == pytest.approx(i2(i0, step, expected), rel=1e-6)


@pytest.mark.parametrize("i0, step, expected, sign, solutions", [
    (200.0, 1.0, 0, +1, 10),    # every code above the target: code 0, +4.2 %, from the estimate 8 down to 0
    (100.0, 1.0, 31, -1, 2),    # every code below: code 31, 131 uA, -31.8 %, the estimate held at the range's end
])
def test_no_code_in_reach_reports_a_failing_trim_error(i0, step, expected, sign, solutions):
    out = run_ratio(f"out_of_reach_{expected}", stand_in(i0, step))
    assert out["trim_code"] == expected
    assert out["trim_error_pct"] == pytest.approx((i2(i0, step, expected) / 192 - 1) * 100, abs=1e-3)
    assert sign * out["trim_error_pct"] > 1.0   # past the row rcs_trim_error (+/-1 %)
    assert out["trim_solutions"] == solutions


D = (0.3, -0.2, 0.5, -0.4)   # each code's beta off its design value by its own amount, in %


@pytest.mark.parametrize("temp, code", [(-40, 0), (27, 0), (60, 1), (97, 2), (125, 3)])
def test_the_corner_takes_the_code_of_its_band(temp, code):
    out = run_ratio(f"band_{temp}", stand_in(150.0, 2.7, D), temp=temp, vdd=3.0)
    assert (out["corner_temp_c"], out["corner_vdd_v"]) == (temp, 3.0)
    assert out["bsel_code"] == code
    assert out["beta_design"] == pytest.approx(BETA[code], rel=1e-5)
    assert out["beta_error_pct"] == pytest.approx(D[code], abs=1e-3)
    assert out["beta"] == pytest.approx(out["i2_ua"] / out["i1_ua"], rel=1e-5)
    assert out["i2_ua"] == pytest.approx(i2(150.0, 2.7, 16), rel=1e-4)   # the code held


# the stand-in's temperature term: a divider of a resistor with tc1 = 1 %/K and one without (v(tx) = 0.5 at 27 C)
TEMP_LINES = "Vt tref VSS 1\nRt1 tref tx 1k tc1=0.01\nRt2 tx VSS 1k\n"


def temp_factor(t):
    return 2 / (2 + 0.01 * (t - 27))


def test_each_band_edge_is_read_at_its_temperature_with_its_code():
    # beta moves with temperature, so each edge's figure must carry both its own temperature and its own
    # code: every printed value differs from every other
    out = run_edge("edges", stand_in(150.0, 2.7, D, beta_factor="2 * v(tx)", extra=TEMP_LINES), vdd=3.0)
    assert out["corner_vdd_v"] == 3.0
    for name, code, t in (("beta_c0_m40_pct", 0, -40), ("beta_c0_40_pct", 0, 40), ("beta_c1_40_pct", 1, 40),
                          ("beta_c1_85_pct", 1, 85), ("beta_c2_85_pct", 2, 85), ("beta_c2_110_pct", 2, 110),
                          ("beta_c3_110_pct", 3, 110), ("beta_c3_125_pct", 3, 125)):
        expected = ((1 + D[code] / 100) * temp_factor(t) - 1) * 100
        assert out[name] == pytest.approx(expected, abs=5e-3), name


def test_extremes_are_read_at_their_supply_and_temperature():
    # I2 moves +1 %/V with VDD and falls with temperature: each printed extreme carries its own supply
    # and temperature, unequal in both directions
    factor = "(1 + 0.01 * (v(VDD) - 3.3)) * 2 * v(tx)"
    out = run_window("extremes", stand_in(150.0, 2.7, factor=factor, extra=TEMP_LINES))
    base = i2(150.0, 2.7, out["trim_code"])
    for name, t, v in (("i2_cold_3v0_ua", -40, 3.0), ("i2_cold_3v6_ua", -40, 3.6),
                       ("i2_hot_3v0_ua", 125, 3.0), ("i2_hot_3v6_ua", 125, 3.6)):
        assert out[name] == pytest.approx(base * (1 + 0.01 * (v - 3.3)) * temp_factor(t), rel=2e-4), name


def test_dead_i2_reports_failing_figures():
    # I2 carries nothing while I1 flows: the trim error is -100 % and beta 0, far outside every row
    out = run_ratio("dead_i2", stand_in(150.0, 2.7, i2_on="0"))
    assert out["trim_error_pct"] == pytest.approx(-100.0, abs=1e-3)
    assert out["i2_ua"] < 1e-3
    assert out["beta_error_pct"] == pytest.approx(-100.0, abs=1e-3)
    assert run_window("dead_i2_window", stand_in(150.0, 2.7, i2_on="0"))["i2_cold_3v0_ua"] < 1e-3


# rcsstart: I2 and I1 each follow PD falling through their own RC (time constants TAU2, TAU1), a switch of
# time constant TAUS follows RD2, a capacitor COUT sits on BL, and 1 Gohm draws 3.3 nA from VDD.
TAU2, TAU1, TAUS, COUT = 36e-9, 30e-9, 0.5e-9, 30e-15


def start_lines(tau2, tau1, taus, cout):
    return ("Bon on VSS V = 1 - min(max(v(PD) / max(v(VDD), 1e-3), 0), 1)\n"
            f"R2 on s2 1k\nC2 s2 VSS {tau2 / 1e3}\nR1 on s1 1k\nC1 s1 VSS {tau1 / 1e3}\n"
            f"Bsw sw VSS V = {ON.format(pin='RD2')}\nRs sw ss 1k\nCs ss VSS {taus / 1e3}\n"
            f"Co BL VSS {cout}\nRpd VDD VSS 1e9\n")


def run_start(name, tau2=TAU2, tau1=TAU1, taus=TAUS, cout=COUT, factor="1"):
    # ss follows RD2 through TAUS only where RD2 switches (the read); held high, it is 1 throughout
    cell = stand_in(150.0, 2.7, factor=factor, i2_on="v(s2) * v(ss)", i1_on="v(s1)",
                    extra=start_lines(tau2, tau1, taus, cout))
    return run(with_cell(START, cell, 27, 3.3, "rcsstart.sp"), RUNS / name, START_NAMES)


def test_start_figures_follow_the_stand_in():
    out = run_start("start")
    assert out["pd_na"] == pytest.approx(3.3, rel=1e-3)
    # PD falls from 10 to 11 ns: an RC driven by that ramp is within 0.05 % at 10.5 ns + tau ln(2000), about
    assert out["settle_i2_ns"] == pytest.approx(0.5 + TAU2 * 1e9 * math.log(2000), abs=0.3)
    assert out["settle_i1_ns"] == pytest.approx(0.5 + TAU1 * 1e9 * math.log(2000), abs=0.3)
    assert out["i2_ua"] == pytest.approx(i2(150.0, 2.7, 16), rel=1e-4)
    assert out["dc_vs_settled_pct"] == pytest.approx(0.0, abs=1e-3)
    # the first read's currents, the means over 171 to 173 ns (I1) and 183 to 185 ns (I2), against the settled
    # read's (371 to 373 ns, 383 to 385 ns), by hand
    i1_first, i1_settled = (1 - math.exp(-(t - 10.5e-9) / TAU1) for t in (172e-9, 372e-9))
    i2_first, i2_settled = (1 - math.exp(-(t - 10.5e-9) / TAU2) for t in (184e-9, 384e-9))
    assert out["i1_first_pct"] == pytest.approx(100 * (i1_first / i1_settled - 1), rel=0.02)
    assert out["i2_first_pct"] == pytest.approx(100 * (i2_first / i2_settled - 1), rel=0.02)
    assert out["first_vs_settled_pct"] == pytest.approx(
        100 * ((i2_first / i2_settled) / (i1_first / i1_settled) - 1), rel=0.02)
    assert out["beta_settled"] == pytest.approx(BETA[0], rel=1e-3)
    # RD2 rises from 375 to 375.2 ns: the switch's RC is within 0.1 % about 0.1 ns + TAUS ln(1000) after 375 ns
    assert out["rd2_settle_ns"] == pytest.approx(0.1 + TAUS * 1e9 * math.log(1000), abs=0.15)
    assert out["c_out_ff"] == pytest.approx(COUT * 1e15, rel=0.01)
    assert out["ramp_settle_ns"] == pytest.approx(0.0, abs=1e-6)
    assert out["ramp_vs_pd_pct"] == pytest.approx(0.0, abs=1e-3)


def test_start_figures_swap_with_the_time_constants():
    # the two time constants swapped: the two settling times and the two first-read errors swap their order
    out = run_start("start_swapped", tau2=TAU1, tau1=TAU2)
    assert out["settle_i2_ns"] < out["settle_i1_ns"]
    assert out["settle_i1_ns"] == pytest.approx(0.5 + TAU2 * 1e9 * math.log(2000), abs=0.3)


@pytest.mark.parametrize("tau2, tau1", [(19.15e-9, 20.2e-9), (20.2e-9, 19.15e-9)])
def test_start_figures_settle_on_either_side_of_the_limit(tau2, tau1):
    # settling times of about 146 and 154 ns, both ways round: each within 0.3 ns of its hand value and on its
    # own side of the rows rcs_startup_i2 and rcs_startup_i1 (150 ns)
    out = run_start(f"start_limit_{tau2 * 1e12:.0f}", tau2=tau2, tau1=tau1)
    for name, tau in (("settle_i2_ns", tau2), ("settle_i1_ns", tau1)):
        expected = 0.5 + tau * 1e9 * math.log(2000)
        assert out[name] == pytest.approx(expected, abs=0.3), name
        assert (out[name] > 150.0) == (expected > 150.0), name


def test_start_figures_hold_the_bitline_of_each_part():
    # I2 and I1 rise 1 %/V with BL. The ramp's I2 and the DC solution are read at 0.55 V, as part 2's is, so
    # both state figures stay 0; a part left at part 3's BL (0.65 V after 630 ns) would read +0.1 %.
    out = run_start("start_bitline", factor="(1 + 0.01 * (v(BL) - 0.55))")
    assert out["ramp_vs_pd_pct"] == pytest.approx(0.0, abs=1e-3)
    assert out["dc_vs_settled_pct"] == pytest.approx(0.0, abs=1e-3)


def test_a_slow_switch_fails_its_row():
    # a switch of 0.9 ns settles to 0.1 % in about 6.3 ns, past the row rcs_rd2_settle (3 ns)
    out = run_start("slow_switch", taus=0.9e-9)
    assert out["rd2_settle_ns"] > 3.0


# The benches on the real cell: the schematic (cells/rcs/rcs.spice with cells/iref/iref.spice) and the kit's tt
# models. Every figure a sweep continues to from another solution is held against a fresh operating point at the
# same supply, temperature and state, solved after the same trim.

def on_schematic(bench, temp, vdd, deck, control=None):
    """The bench on the schematic as signoff writes a corner; `control` takes the place of the bench's own
    control block (the shared network's trim runs before it either way)."""
    text = bench
    if control is not None:
        text = sub_once(r"(?s)^\.control\n.*?^\.endc\n", lambda m: control, text, "the bench's control block", deck)
    for cell in ("iref", "rcs"):
        path = ROOT / "cells" / cell / f"{cell}.spice"
        text = sub_once(rf"^\.include \.\./cells/{cell}/{cell}\.spice$", lambda m: f".include {path}", text,
                        f"{cell}'s include", deck)
    text = sub_once(r"^\.include \$ROOT/benches/rcs_dc\.inc$", lambda m: SHARED, text, "the shared network's include", deck)
    text = sub_once(r"^\.end\s*\Z", lambda m: f".param vdd={vdd}\n.end\n", text, "the closing .end", deck)
    return f"* rcs bench on the schematic\n.temp {temp}\n.lib cornerMOShv.lib mos_tt\n.lib cornerRES.lib res_typ\n" + text


def fresh_points(points):
    """A control block that solves each point (name, Q, temperature, supply) by an op of its own, at a tolerance
    of 1e-6, and prints the current into BL as name = value, and the trim's code."""
    lines = [".control", "set numdgt=10", "option reltol=1e-6"]
    for name, q, temp, vdd in points:
        lines += [f"alter vdd dc = {vdd}", f"option temp={temp}", f"alter vq dc = {q}", "op", f"let {name} = i(vm)",
                  f"print {name}"]
    return "\n".join(lines + ['echo "trim_code = $best"', ".endc"]) + "\n"


def run_real(name, bench, deck, temp, vdd, names, points):
    """The bench and its fresh points on the schematic: the bench's figures, and the points' currents in uA
    with the trim's code."""
    out = run(on_schematic(bench, temp, vdd, deck), RUNS / name, names, kit=True)
    ref = run(on_schematic(bench, temp, vdd, deck, fresh_points(points)), RUNS / f"{name}_fresh",
              ["trim_code"] + [p[0] for p in points], kit=True)
    return out, {key: value if key == "trim_code" else value * 1e6 for key, value in ref.items()}


# ratio and i2window solve at a tolerance of 1e-4, where a solution on the schematic stops within about 4e-6 of
# a current: their currents are held to 5e-6 (half the rows' 0.001 %), which also covers the six digits they print.

def test_ratio_matches_fresh_solutions():
    # 125 C, 3.0 V: the band of code 3 (Q = 4)
    out, ref = run_real("real_ratio", RATIO, "ratio.sp", 125, 3.0, RATIO_NAMES, [("i2", 0, 125, 3.0), ("i1", 4, 125, 3.0)])
    assert (out["trim_code"], out["bsel_code"]) == (ref["trim_code"], 3)
    assert out["i2_ua"] == pytest.approx(ref["i2"], rel=5e-6)
    assert out["i1_ua"] == pytest.approx(ref["i1"], rel=5e-6)


def test_window_sweep_matches_fresh_solutions():
    points = [("cold_3v0", 0, -40, 3.0), ("cold_3v6", 0, -40, 3.6), ("hot_3v0", 0, 125, 3.0), ("hot_3v6", 0, 125, 3.6)]
    out, ref = run_real("real_window", WINDOW, "i2window.sp", 27, 3.3, WINDOW_NAMES, points)
    assert out["trim_code"] == ref["trim_code"]
    for name, *_ in points:
        assert out[f"i2_{name}_ua"] == pytest.approx(ref[name], rel=5e-6), name


def test_edge_sweeps_match_fresh_solutions():
    # beta errors near 0.01 % against rows of +/-0.1 %, solved at 1e-6: held to 0.00002 % (2e-7 of beta)
    edges = [("c0_m40", 0, -40), ("c0_40", 0, 40), ("c1_40", 1, 40), ("c1_85", 1, 85), ("c2_85", 2, 85),
             ("c2_110", 2, 110), ("c3_110", 3, 110), ("c3_125", 3, 125)]
    points = [p for name, k, t in edges for p in ((f"i2_{name}", 0, t, 3.0), (f"i1_{name}", k + 1, t, 3.0))]
    out, ref = run_real("real_edge", EDGE, "betaedge.sp", 27, 3.0, EDGE_NAMES, points)
    for name, k, t in edges:
        expected = (ref[f"i2_{name}"] / ref[f"i1_{name}"] / BETA[k] - 1) * 100
        assert out[f"beta_{name}_pct"] == pytest.approx(expected, abs=2e-5), name


# Missing and garbled lines: the benches' lines are read by kulref.sweep.parse, whose refusals
# tests/test_iref.py (test_missing_and_garbled_lines_fail) holds; scripts/rcs_op.py's own reader is
# held below (test_rcs_op_refuses_a_garbled_row).


@pytest.mark.parametrize("bench, deck", [(RATIO, "ratio.sp"), (WINDOW, "i2window.sp"), (EDGE, "betaedge.sp"),
                                         (START, "rcsstart.sp")])
def test_the_benches_keep_their_cell_includes(bench, deck):
    with pytest.raises(SpiceError):
        with_cell(bench.replace(".include ../cells/rcs", "*.include ../cells/rcs"), "", 27, 3.3, deck)


# The real cell against hand values (scripts/rcs_op.py, benches/own/rcs_op.sp: the schematic with an ideal
# 27.4286 uA reference): I2 / I(iref) = 28 / 4 by the unit counts; D above the 1.1 V that iref's output
# cascode needs (its current falls 0.05 % below about 1.2 V at 125 C) and no higher than PC + 1.0 V, where
# MI's cascode leaves saturation; the supply current, without iref's own, the sum of the branches:
# I2 + I1 + MI + MF1 (192 + 91.9 + 27.4 + 6.9 uA) plus MU's, the divider's and MA's (about 140 uA at tt).

def test_real_cell_against_hand_values():
    from scripts.rcs_op import operating_points
    rows = operating_points("tt", 27)
    for vdd, r in rows.items():
        assert r["ratio"] == pytest.approx(7.0, rel=5e-4), vdd
        assert 1.2 < r["d"] < r["pc"] + 1.0, vdd
        assert 318.0 < r["idd_ua"] < 318.0 + 200.0, vdd


def test_rcs_op_refuses_a_garbled_row(monkeypatch):
    import scripts.rcs_op as op
    monkeypatch.setattr(op, "run_raw", lambda *a, **k: "vdd 3.0: d = 1.6 pg = 1.6 pc = 1.0 a = 0.7 m2s = 2.3 "
                                                       "x2 = 1.5 ratio = 7.0 idd_ua = 450\n")
    with pytest.raises(SpiceError, match="not 3.0, 3.3, 3.6"):
        op.operating_points("tt", 27)
    monkeypatch.setattr(op, "run_raw", lambda *a, **k: "".join(
        f"vdd {v}: d = 1.6 pg = 1.6 pc = 1.0 a = 0.7 m2s = 2.3 x2 = 1.5 ratio = 7.0 idd_ua = 4S0\n" for v in ("3.0", "3.3", "3.6")))
    with pytest.raises(SpiceError):
        op.operating_points("tt", 27)
