"""The reference's bench (benches/iref.sp) against stand-ins of the cell whose current per code is known,
its six-solution sum against a full 32-code solve of the schematic, and its I2-equivalent against a hand
calculation.

Each stand-in replaces the cell `iref` with a current IOUT = I0 + code x STEP (a behavioural source that
decodes TRIM<4:0> at VDD / 2). One ngspice run per case, each in its own folder under build/test/iref/."""

import re

import pytest

from kulref.sweep import ROOT, SpiceError, parse, run, sub_once

RUNS = ROOT / "build" / "test" / "iref"
BENCH = (ROOT / "benches" / "iref.sp").read_text()
NAMES = ["trim_code", "i2eq27_ua", "trim_error_pct", "i2eq_ua", "drift_pct", "corner_temp_c", "corner_vdd_v",
         "i2eq_cold_3v0_ua", "i2eq_cold_3v6_ua", "i2eq_hot_3v0_ua", "i2eq_hot_3v6_ua",
         "step_max_pct", "step_min_pct", "span_lo_pct", "span_hi_pct",
         "untrim_27_3v3_pct", "untrim_cold_3v0_pct", "untrim_cold_3v6_pct", "untrim_hot_3v0_pct",
         "untrim_hot_3v6_pct", "untrim_lo_pct", "untrim_hi_pct", "range_up_pct", "range_down_pct", "trim_room_pct"]
EXTREMES = {"untrim_cold_3v0_pct": (-40, 3.0), "untrim_cold_3v6_pct": (-40, 3.6),
            "untrim_hot_3v0_pct": (125, 3.0), "untrim_hot_3v6_pct": (125, 3.6)}
TARGET_UA = 192 / 7

BIT = "(v(TRIM{k}) > v(VDD) / 2 ? 1 : 0)"


def stand_in(i0, step, msb_units=16, factor="1", extra="", curve=0):
    """The cell as a stand-in: IOUT = (I0 + STEP x code - CURVE x code^2) x factor uA, the code read from
    TRIM<4:0> at VDD / 2; bit 4 weighs msb_units codes. `extra` adds lines to the subcircuit."""
    code = " + ".join(f"{w} * {BIT.format(k=k)}" for k, w in enumerate((1, 2, 4, 8, msb_units)))
    return (".subckt iref IOUT PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS\n"
            f"Bout IOUT VSS I = 1e-6 * ({i0} + {step} * ({code}) - {curve} * ({code}) * ({code})) * {factor}\n"
            f"{extra}.ends iref\n")


def bench_with(cell_text, temp=27, vdd=3.3):
    """The bench's text with the cell replaced by `cell_text`, at tt models, as signoff writes a corner:
    a .temp line above and the corner's .param vdd after the deck's own."""
    text = sub_once(r"^\.include \.\./cells/iref/iref\.spice$", lambda m: cell_text, BENCH, "the cell's include", "iref.sp")
    text = sub_once(r"^\.end\s*\Z", lambda m: f".param vdd={vdd}\n.end\n", text, "the closing .end", "iref.sp")
    return f".lib cornerMOShv.lib mos_tt\n.temp {temp}\n" + text


def run_stand_in(name, i0, step, temp=27, vdd=3.3, **kw):
    deck = "* iref bench on a stand-in\n" + bench_with(stand_in(i0, step, **kw), temp, vdd)
    return run(deck, RUNS / name, NAMES, kit=True)


def current(i0, step, code):
    return i0 + step * code


@pytest.mark.parametrize("i0, step, expected", [
    (20.0, 0.5, 15),    # codes 14 and 15 give 27.0 and 27.5 uA: 15 lies 0.07 uA off, 14 lies 0.43 uA off
    (20.3, 0.5, 14),    # 27.3 and 27.8 uA: 14 lies 0.13 uA off, 15 lies 0.37 uA off
])
def test_trim_takes_the_nearer_code(i0, step, expected):
    out = run_stand_in(f"near_{expected}", i0, step)
    assert out["trim_code"] == expected
    assert out["i2eq27_ua"] == pytest.approx(7 * current(i0, step, expected), rel=1e-3)
    assert abs(out["trim_error_pct"]) < 1.0
    # the steps of a linear stand-in: largest from code 0, least into code 31
    assert out["step_max_pct"] == pytest.approx(step / i0 * 100, rel=1e-3)
    assert out["step_min_pct"] == pytest.approx(step / current(i0, step, 30) * 100, rel=1e-3)
    assert out["span_lo_pct"] == pytest.approx((i0 / current(i0, step, 16) - 1) * 100, rel=1e-3)
    assert out["range_up_pct"] == pytest.approx(15 * step / current(i0, step, 16) * 100, rel=1e-3)
    assert out["range_down_pct"] == pytest.approx(16 * step / current(i0, step, 16) * 100, rel=1e-3)


def curved(i0, step, curve, code):
    return i0 + step * code - curve * code * code


def bit_sum(i0, step, curve, code):
    bits = [1 << k for k in range(5) if code >> k & 1]
    return curved(i0, step, curve, 0) + sum(curved(i0, step, curve, b) - curved(i0, step, curve, 0) for b in bits)


@pytest.mark.parametrize("i0, curve, expected", [
    (16.217721, 1e-4, 23),     # the sums run high: they put code 22 nearer, the solved codes 23
    (16.139471, -1e-4, 22),    # the sums run low: they put code 23 nearer, the solved codes 22
])
def test_the_solved_neighbour_decides_a_near_tie(i0, curve, expected):
    step = 0.5
    nearest = lambda currents: min(range(32), key=lambda c: abs(currents(c) / TARGET_UA - 1))
    assert nearest(lambda c: curved(i0, step, curve, c)) == expected
    assert nearest(lambda c: bit_sum(i0, step, curve, c)) != expected
    out = run_stand_in(f"tie_{expected}", i0, step, curve=curve)
    assert out["trim_code"] == expected
    assert out["i2eq27_ua"] == pytest.approx(7 * curved(i0, step, curve, expected), rel=1e-5)
    assert out["i2eq_ua"] == pytest.approx(out["i2eq27_ua"], rel=1e-5)   # and held at the corner
    assert out["span_hi_pct"] == pytest.approx((bit_sum(i0, step, curve, 31) / bit_sum(i0, step, curve, 16) - 1) * 100,
                                               abs=1e-3)


def test_a_step_the_wrong_way_shows():
    # bit 4 weaker than bits 0 to 3 together: code 16 lies below code 15
    out = run_stand_in("wrong_way", 20.0, 0.5, msb_units=14)
    assert out["step_min_pct"] == pytest.approx((current(20.0, 0.5, 14) / current(20.0, 0.5, 15) - 1) * 100, rel=1e-3)
    assert out["step_min_pct"] < 0


@pytest.mark.parametrize("i0, step, expected, sign", [
    (30.0, 0.1, 0, +1),     # every code above the target: code 0, +9.4 %
    (10.0, 0.1, 31, -1),    # every code below: code 31, -52 %
])
def test_no_code_in_reach_reports_a_failing_trim_error(i0, step, expected, sign):
    out = run_stand_in(f"out_of_reach_{expected}", i0, step)
    assert out["trim_code"] == expected
    error = (7 * current(i0, step, expected) / 192 - 1) * 100
    assert out["trim_error_pct"] == pytest.approx(error, abs=0.05)
    assert sign * out["trim_error_pct"] > 1.0   # past the row iref_trim_error (+/-1 %)


def test_the_corner_is_read_back_and_the_code_held():
    out = run_stand_in("corner", 20.0, 0.5, temp=125, vdd=3.0)
    assert (out["corner_temp_c"], out["corner_vdd_v"]) == (125, 3.0)
    assert out["trim_code"] == 15
    assert out["drift_pct"] == pytest.approx(0.0, abs=0.05)   # the stand-in has no drift
    for name in ("i2eq_cold_3v0_ua", "i2eq_cold_3v6_ua", "i2eq_hot_3v0_ua", "i2eq_hot_3v6_ua"):
        assert out[name] == pytest.approx(7 * current(20.0, 0.5, 15), rel=1e-3)


# the stand-in's supply and temperature terms: +1 %/V, and a divider of a resistor with tc1 = 1 %/K and one
# without (v(tx) = 0.5 at 27 C)
TV_FACTOR = "(1 + 0.01 * (v(VDD) - 3.3)) * 2 * v(tx)"
TV_LINES = "Vt tref VSS 1\nRt1 tref tx 1k tc1=0.01\nRt2 tx VSS 1k\n"


def temp_factor(t):
    return 2 / (2 + 0.01 * (t - 27))


def test_extremes_are_read_at_their_supply_and_temperature():
    # a stand-in whose current moves +1 %/V with VDD and falls with temperature: each printed extreme
    # must carry its own supply and temperature, unequal in both directions
    out = run_stand_in("extremes", 20.0, 0.5, factor=TV_FACTOR, extra=TV_LINES)
    base = 7 * current(20.0, 0.5, out["trim_code"])
    for name, t, v in (("i2eq_cold_3v0_ua", -40, 3.0), ("i2eq_cold_3v6_ua", -40, 3.6),
                       ("i2eq_hot_3v0_ua", 125, 3.0), ("i2eq_hot_3v6_ua", 125, 3.6)):
        assert out[name] == pytest.approx(base * (1 + 0.01 * (v - 3.3)) * temp_factor(t), rel=2e-4), name


def test_dead_output_reports_failing_figures():
    # a stand-in whose output carries nothing: the bench must print figures far outside their rows
    # (iref_trim_error +/-1 %, iref_i2eq 184 to 200 uA), not pass
    out = run_stand_in("dead", 0.0, 0.0)
    assert out["trim_error_pct"] == pytest.approx(-100.0, abs=0.01)
    assert out["i2eq_ua"] < 1.0 and out["i2eq_cold_3v0_ua"] < 1.0
    assert out["trim_room_pct"] < 0   # past the row iref_trim_range


def test_missing_and_garbled_lines_fail():
    good = "trim_code = 15\ni2eq27_ua = 192.5\n"
    assert parse(good, ["trim_code", "i2eq27_ua"]) == {"trim_code": 15.0, "i2eq27_ua": 192.5}
    with pytest.raises(SpiceError, match="printed no"):
        parse(good, ["trim_code", "i2eq_ua"])
    with pytest.raises(SpiceError, match="not a number"):
        parse("trim_code = 1S\n", ["trim_code"])


def test_the_bench_keeps_its_cell_include():
    with pytest.raises(SpiceError):
        sub_once(r"^\.include \.\./cells/iref/iref\.spice$", lambda m: "", BENCH.replace(".include", "*.include"),
                 "the cell's include", "iref.sp")


# the untrimmed spread: code 16 against 192 uA at the trim point and the four extremes, and the room it
# leaves in the die's range about its own code 16


def room(i0, step, deviations_pct):
    up = 15 * step / current(i0, step, 16) * 100
    down = 16 * step / current(i0, step, 16) * 100
    return min(up - 2 * max(0.0, -min(deviations_pct)), down - 2 * max(0.0, max(deviations_pct)))


def tv_factor(per_volt):
    return f"(1 + {per_volt} * (v(VDD) - 3.3)) * 2 * v(tx)"


def tv_lines(tc1):
    return f"Vt tref VSS 1\nRt1 tref tx 1k tc1={tc1}\nRt2 tx VSS 1k\n"


def tv_deviation_pct(i0, step, per_volt, tc1, t, v):
    factor = (1 + per_volt * (v - 3.3)) * 2 / (2 + tc1 * (t - 27))
    return (current(i0, step, 16) * factor / TARGET_UA - 1) * 100


@pytest.mark.parametrize("per_volt, tc1, lowest, highest", [
    (0.01, 0.001, "untrim_hot_3v0_pct", "untrim_cold_3v6_pct"),      # falls with temperature, rises with VDD
    (-0.01, -0.001, "untrim_cold_3v6_pct", "untrim_hot_3v0_pct"),    # the other way round on both
])
def test_untrimmed_spread_against_hand(per_volt, tc1, lowest, highest):
    i0, step = 19.5, 0.5
    out = run_stand_in(f"untrim_{lowest}", i0, step, factor=tv_factor(per_volt), extra=tv_lines(tc1))
    hand = {name: tv_deviation_pct(i0, step, per_volt, tc1, t, v) for name, (t, v) in EXTREMES.items()}
    hand["untrim_27_3v3_pct"] = (current(i0, step, 16) / TARGET_UA - 1) * 100
    for name, value in hand.items():
        assert out[name] == pytest.approx(value, abs=2e-3), name
    assert min(hand, key=hand.get) == lowest and max(hand, key=hand.get) == highest
    assert out["untrim_lo_pct"] == pytest.approx(hand[lowest], abs=2e-3)
    assert out["untrim_hi_pct"] == pytest.approx(hand[highest], abs=2e-3)
    assert out["trim_room_pct"] == pytest.approx(room(i0, step, list(hand.values())), abs=5e-3)


def flat_for_room(deviation, margin):
    """I0 and STEP of a stand-in without drift whose code 16 lies `deviation` off the target and whose
    room on that side is `margin` (fractions): the range up (deviation below 0) or down is 2 |deviation| + margin."""
    i16 = TARGET_UA * (1 + deviation)
    units = 15 if deviation < 0 else 16
    step = (2 * abs(deviation) + margin) * i16 / units
    return i16 - 16 * step, step


@pytest.mark.parametrize("deviation, margin", [(-0.04, 0.001), (-0.04, -0.001), (0.04, 0.001), (0.04, -0.001)])
def test_trim_room_just_inside_and_past_each_side(deviation, margin):
    # code 16 4 % low needs 8 % of range up, 4 % high needs 8 % down; the other side keeps its whole range
    i0, step = flat_for_room(deviation, margin)
    out = run_stand_in(f"room_{deviation:+}_{margin:+}", i0, step)
    assert out["untrim_lo_pct"] == pytest.approx(deviation * 100, abs=2e-3)
    assert out["untrim_hi_pct"] == pytest.approx(deviation * 100, abs=2e-3)
    up = out["range_up_pct"] - 2 * max(0.0, -out["untrim_lo_pct"])
    down = out["range_down_pct"] - 2 * max(0.0, out["untrim_hi_pct"])
    short, other = (up, down) if deviation < 0 else (down, up)
    assert short == pytest.approx(margin * 100, abs=2e-3)
    assert other > 7.0
    assert out["trim_room_pct"] == pytest.approx(margin * 100, abs=2e-3)
    assert (out["trim_room_pct"] >= 0) == (margin > 0)   # the row iref_trim_range: at least 0


# The six-solution sum against every code solved, on the schematic with the kit's mismatch, one sample (seed 1)
# at each MOS corner, 27 C, 3.3 V: within a tenth of the least step of the full solve.
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
CORNERS = {"tt": ("mos_tt", "res_typ"), "ss": ("mos_ss", "res_wcs"), "ff": ("mos_ff", "res_bcs"),
           "sf": ("mos_sf", "res_typ"), "fs": ("mos_fs", "res_typ")}
FULL_SOLVE = """
* every code solved, against the six-solution sums
alter vbit dc = 0
alter vdd dc = 3.3
option temp=27
set flist = ( )
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alter vcode dc = $k
  op
  let ik = i(vm)
  set flist = ( $flist $&ik )
end
setplot $sixplot
compose full values $flist
let six_error = abs(isum / full - 1) * 100
let six_error_pct = vecmax(six_error)
let full_step = (full[1,31] / full[0,30] - 1) * 100
let full_step_min_pct = vecmin(full_step)
let full_step_max_pct = vecmax(full_step)
let full_span_hi_pct = (full[31] / full[16] - 1) * 100
let full_span_lo_pct = (full[0] / full[16] - 1) * 100
let full_miss = abs(full / target - 1)
let full_code = 0
let code = 1
while code < 32
  if full_miss[code] < full_miss[full_code]
    let full_code = code
  end
  let code = code + 1
end
echo "six_error_pct = $&six_error_pct"
echo "full_step_min_pct = $&full_step_min_pct"
echo "full_step_max_pct = $&full_step_max_pct"
echo "full_span_hi_pct = $&full_span_hi_pct"
echo "full_span_lo_pct = $&full_span_lo_pct"
echo "full_code = $&full_code"
.endc"""
FULL_NAMES = ["six_error_pct", "full_step_min_pct", "full_step_max_pct", "full_span_hi_pct", "full_span_lo_pct",
              "full_code"]


@pytest.mark.parametrize("corner", CORNERS)
def test_six_solution_sum_against_full_solve(corner):
    mos, res = CORNERS[corner]
    text = sub_once(r"^\.include \.\./cells/iref/iref\.spice$",
                    lambda m: f".include {ROOT / 'cells' / 'iref' / 'iref.spice'}", BENCH, "the cell's include", "iref.sp")
    text = sub_once(r"^compose ione values \$ilist$", lambda m: m.group(0) + "\nset sixplot = $curplot", text,
                    "the six solutions' compose", "iref.sp")
    text = sub_once(r"^\.endc$", lambda m: FULL_SOLVE.strip("\n"), text, "the .endc", "iref.sp")
    deck = (f"* iref six solutions against 32, {corner}\n.lib {MODELS}/cornerMOShv.lib {mos}_mismatch\n"
            f".lib {MODELS}/cornerRES.lib {res}_mismatch\n.option seed=1\n.temp 27\n" + text.split("\n", 1)[1])
    out = run(deck, RUNS / f"six_{corner}", NAMES + FULL_NAMES, kit=True)
    bound = out["full_step_min_pct"] / 10
    assert 0 < out["six_error_pct"] <= bound, f"{out['six_error_pct']} % against {bound} %"
    assert out["trim_code"] == out["full_code"]
    for name in ("step_min_pct", "step_max_pct", "span_hi_pct", "span_lo_pct"):
        assert out[name] == pytest.approx(out["full_" + name], abs=2.1 * out["six_error_pct"] + 1e-3), name


# The kit's resistor models (resistors_mod.lib): R = rsh x L / W_eff + 2 x rzspec / W per unit, at 27 C
RHIGH_RSH, RHIGH_DW, RHIGH_RZ = 1360.0, -0.04, 80e-6    # ohm/sq, W_eff = W + DW (um), ohm m
RPPD_RSH, RPPD_DW, RPPD_RZ = 260.0, 0.006, 35e-6


def unit_ohm(rsh, dw, rz, w_um, l_um):
    return rsh * l_um / (w_um + dw) + 2 * rz / (w_um * 1e-6)


def test_i2eq_against_hand_calculation():
    text = (ROOT / "benches" / "own" / "iref_hand.sp").read_text()
    text = text.replace(".include ../../cells/iref/iref.spice", f".include {ROOT / 'cells' / 'iref' / 'iref.spice'}")
    out = run(text, RUNS / "hand", ["vng_v", "vnx_v", "iout_ua"], kit=True)
    spice = (ROOT / "cells" / "iref" / "iref.spice").read_text()
    units = re.findall(r"^XR[HP]\d+ \S+ \S+ VSS (rhigh|rppd) w=([\d.]+)u l=([\d.]+)u", spice, re.M)
    assert sorted(k for k, _, _ in units) == ["rhigh"] * 2 + ["rppd"] * 8
    r = sum(unit_ohm(*((RHIGH_RSH, RHIGH_DW, RHIGH_RZ) if k == "rhigh" else (RPPD_RSH, RPPD_DW, RPPD_RZ)),
                     float(w), float(l)) for k, w, l in units)
    i_r = out["vng_v"] / r
    hand_ua = i_r * (10 / 16 + 16 / 88) * 1e6   # the base's 10/16 I_R and 16 of the 88ths at code 16
    assert out["iout_ua"] == pytest.approx(hand_ua, rel=0.05)
    # and the rppd part alone carries the same current: V(NX) over the eight rppd units
    r_pd = sum(unit_ohm(RPPD_RSH, RPPD_DW, RPPD_RZ, float(w), float(l)) for k, w, l in units if k == "rppd")
    assert out["vnx_v"] / r_pd == pytest.approx(i_r, rel=0.03)


# scripts/iref_extremes.py: the least and greatest I2-equivalent at each extreme, from signoff's values.csv
import importlib.util

_spec = importlib.util.spec_from_file_location("iref_extremes", ROOT / "scripts" / "iref_extremes.py")
iref_extremes = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(iref_extremes)

HEAD = "row,where,value,unit,netlist\n"


def write_csv(tmp_path, lines, name="values.csv"):
    path = tmp_path / name
    path.write_text(HEAD + "".join(line + "\n" for line in lines))
    return path


@pytest.mark.parametrize("first, second", [(185.0, 186.5), (186.5, 185.0)])
def test_extremes_least_and_greatest_in_both_orders(tmp_path, first, second):
    path = write_csv(tmp_path, [f"iref_i2eq_cold_3v0,tt sample 1,{first},uA,schematic",
                                f"iref_i2eq_cold_3v0,tt sample 2,{second},uA,schematic",
                                "iref_trim_error,tt sample 1,9.9,%,schematic"])
    assert iref_extremes.extremes([path]) == {("tt", -40.0, 3.0): (185.0, 186.5, 2)}


def test_extremes_keeps_corners_apart(tmp_path):
    path = write_csv(tmp_path, ["iref_i2eq_hot_3v6,tt sample 1,190,uA,schematic",
                                "iref_i2eq_hot_3v6,fs sample 1,189,uA,schematic",
                                "iref_i2eq_hot_3v0,fs sample 1,188,uA,schematic"])
    assert iref_extremes.extremes([path]) == {("tt", 125, 3.6): (190.0, 190.0, 1), ("fs", 125, 3.6): (189.0, 189.0, 1),
                                              ("fs", 125, 3.0): (188.0, 188.0, 1)}


@pytest.mark.parametrize("lines, says", [
    (["iref_trim_error,tt sample 1,0.1,%,schematic", "iref_i2eq,tt sample 1,190,uA,schematic"], "no iref_i2eq_cold"),
    (["iref_i2eq_cold_3v0,tt at -40 C sample 1,190,uA,schematic"], "cannot read"),
    (["iref_i2eq_cold_3v0,tt sample 1,nan,uA,schematic"], "value"),
])
def test_extremes_refuses_what_it_cannot_read(tmp_path, lines, says):
    with pytest.raises(ValueError, match=says):
        iref_extremes.extremes([write_csv(tmp_path, lines)])


def test_extremes_command_fails_on_garbled_or_missing_input(tmp_path):
    assert iref_extremes.main([str(tmp_path / "absent.csv")]) == 1
    path = write_csv(tmp_path, ["iref_i2eq_hot_3v0,tt sample 1,1S0,uA,schematic"])
    assert iref_extremes.main([str(path)]) == 1
