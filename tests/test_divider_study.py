"""kulref.analysis.divider: each candidate's hand figures against its ngspice deck at one point, the
kit readers, and the refusals."""

import math
import shutil
import subprocess
from dataclasses import replace

import pytest

from kulref.analysis import divider as dv
from kulref.sweep import OSDI, PDK_ROOT, ROOT, SpiceError

RUNS = ROOT / "build" / "test" / "divider"
DESIGN = dv.CapDivider(rep_um=3.365)


@pytest.fixture(scope="module")
def spice_ready():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    made = subprocess.run(["make", "-s", "osdi"], cwd=ROOT, capture_output=True, text=True)
    if made.returncode != 0 or not OSDI.is_file():
        pytest.fail(f"make osdi failed:\n{made.stdout}{made.stderr}")


@pytest.fixture(scope="module")
def cap(spice_ready):
    return dv.cap_checks(DESIGN, RUNS / "cap")


@pytest.fixture(scope="module")
def charge(spice_ready):
    return dv.charge_checks(dv.ChargeRatio(), RUNS)


def held(name, hand, spice):
    """The check passes, and a factor of 2 or a swapped sign in the hand figure would not."""
    assert dv.check_failures_of(name, hand, spice) == [], (name, hand, spice)
    assert dv.check_failures_of(name, 2 * hand, spice), f"{name}: a factor of 2 passes"
    assert dv.check_failures_of(name, -hand, spice), f"{name}: a swapped sign passes"


# ---- the kit ------------------------------------------------------------------------------------------

def test_mim_from_the_kit_matches_the_library_rows():
    # signoff/primitives.toml, cap2_ca and cap300_c: 74.62 fF a 7 um unit at tt, 81.97 x 1.000372 at slow_hot
    assert dv.mim("tt").cap(7, 7, 27) == pytest.approx(74.62e-15, rel=1e-6)
    assert dv.mim("slow_hot").cap(7, 7, 125) == pytest.approx(81.97e-15 * 1.000372, rel=1e-4)
    assert dv.mim("fast_cold").cap(7, 7, -40) == pytest.approx(67.27e-15 * 0.999768, rel=1e-4)
    assert dv.mim("tt").sigma(7, 7) == pytest.approx(0.143e-2, rel=2e-3)


def test_oxide_and_rppd_from_the_kit():
    p, n = dv.oxide("pmos", "tt"), dv.oxide("nmos", "ss")
    assert p.cox == pytest.approx(3.9 * 8.8541878128e-12 / 6.945e-9 * 1e-12, rel=1e-9)
    assert n.tox == pytest.approx(7.4256e-9 * 1.04, rel=1e-9)
    # docs/primitives.md: rstring_rppd16 is 41.9 kohm at tt
    assert 16 * dv.rppd("tt").r(2.0, 20.0, 27) == pytest.approx(41.9e3, rel=2e-3)


def test_kit_readers_refuse_a_missing_or_garbled_kit(tmp_path):
    with pytest.raises(FileNotFoundError):
        dv.mim("tt", pdk_root=tmp_path / "nokit")
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    shutil.copytree(f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models", models)
    assert dv.mim("tt", pdk_root=tmp_path).cap(7, 7, 27) == pytest.approx(74.62e-15, rel=1e-6)
    lib = models / "capacitors_mod.lib"
    lib.write_text(lib.read_text().replace("CJSW=40E-18", "CJSW=forty"))
    with pytest.raises(ValueError):
        dv.mim("tt", pdk_root=tmp_path)
    corner = models / "cornerMOShv.lib"
    corner.write_text(corner.read_text().replace(".LIB mos_ss", ".LIB mos_xx"))
    with pytest.raises(ValueError):
        dv.oxide("nmos", "ss", pdk_root=tmp_path)
    with pytest.raises(ValueError):
        dv.mim("nocorner")


# ---- candidate 1 against divider_cap.sp --------------------------------------------------------------

@pytest.mark.parametrize("name", ["cap_cp", "cap_alpha", "cap_alpha_dev", "cap_alpha_corner", "cap_charge",
                                  "cap_settle", "cap_injection"])
def test_capacitive_divider_hand_against_ngspice(cap, name):
    checks, _, _ = cap
    held(name, *checks[name])


def test_the_dummy_takes_the_reset_step_back(cap):
    _, extra, got = cap
    assert extra["dummy_ratio"] < dv.DUMMY_LIMIT
    assert got["nodummy"]["inj_mv"] < -0.5          # an NMOS switch leaves the tap low


def test_the_replica_is_sized_to_the_simulated_c_p(cap):
    _, _, got = cap
    table = got["design"]["cpv"]
    # the mid cell's tap swings to about 0.28 V at tt; the replica is one grid step from the sizing
    for v in (0.25, 0.3):
        assert abs(dv.replica_side(dv.cp_effective(table, v)) - DESIGN.rep_um) <= 0.0051
    # with the replica so sized, the design's alpha is within 0.01 % of 0.5 at tt
    assert abs(got["design"]["alpha_inc"] / 0.5 - 1) < 1e-4


def test_mim_corner_moves_alpha_up_at_wcs_and_down_at_bcs():
    cp = 17.5e-15
    up = dv.cap_divider(DESIGN, "slow_hot", cp * 0.98)["err_pct"]
    down = dv.cap_divider(DESIGN, "fast_cold", cp * 1.02)["err_pct"]
    assert up > 0.2 and down < -0.2
    assert abs(dv.cap_divider(DESIGN, "tt", dv.mim("tt").cap(3.365, 3.365, 27))["err_pct"]) < 1e-9


def test_more_units_shrink_the_corner_term_and_the_mismatch():
    small, big = (dv.cap_divider(replace(DESIGN, units=u), "fast_cold", 17.9e-15) for u in (4, 8))
    assert abs(big["err_pct"]) < abs(small["err_pct"]) and big["sigma3_pct"] < small["sigma3_pct"]
    assert big["load"] > 1.9 * small["load"]


def test_area_of_eight_units_is_the_drawn_cap_2x8():
    import klayout.db as db
    gds = ROOT / "build" / "gds" / "cap_2x8.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing: run `make gds`")
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    assert dv.array_area(5, 4, 7.0) == pytest.approx(box.width() * box.height(), rel=1e-3)


# ---- candidate 2 against divider_charge.sp -----------------------------------------------------------

@pytest.mark.parametrize("name", ["charge_alpha", "charge_g1", "charge_signal", "charge_charge",
                                  "charge_settle", "charge_injection"])
def test_charge_ratio_hand_against_ngspice(charge, name):
    checks, _ = charge
    held(name, *checks[name])


def test_charge_ratio_does_not_move_with_c_p():
    ch = dv.ChargeRatio()
    a, b = (dv.charge_ratio(ch, "tt", cp) for cp in (10e-15, 30e-15))
    assert a["alpha"] == b["alpha"] and a["g1"] > b["g1"]


# ---- candidates 3 and 4 ------------------------------------------------------------------------------

def test_resistive_string_hand_against_ngspice(spice_ready):
    checks, _ = dv.res_checks(dv.ResString(), RUNS, 446.0)
    for name in ("res_r", "res_load_h", "res_load_l", "res_settle"):
        held(name, *checks[name])


def test_rhigh_ladder_against_the_compensated_string(spice_ready):
    checks, _ = dv.rhigh_checks(RUNS)
    held("rhigh_12ns", *checks["rhigh_12ns"])


def test_loading_grows_with_the_cell_and_falls_with_the_string():
    assert dv.loading_pct(3e3, 40e3, 400) < dv.loading_pct(2e3, 40e3, 400) < 0
    assert dv.loading_pct(3e3, 1e6, 400) > dv.loading_pct(3e3, 40e3, 400)


# ---- the linear network --------------------------------------------------------------------------------

def test_linear_settle_of_one_pole_is_its_log():
    r, c = 1e3, 1e-12
    t = dv.linear_settle([[1 / r]], [c], [1e-3], [0.0], 0)
    assert t == pytest.approx(r * c * math.log(1e3), rel=1e-6)


def test_linear_settle_refuses_bad_networks():
    with pytest.raises(ValueError):
        dv.linear_settle([[1.0, 0.5], [0.4, 1.0]], [1e-12, 1e-12], [1, 0], [0, 0], 0)   # not symmetric
    with pytest.raises(ValueError):
        dv.linear_settle([[1e-3]], [-1e-12], [1e-3], [0.0], 0)
    with pytest.raises(ValueError):
        dv.linear_settle([[-1e-3]], [1e-12], [1e-3], [0.0], 0)                          # unstable
    with pytest.raises(ValueError):
        dv.linear_settle([[1e-3]], [1e-12], [1e-3], [0.0], 1)                           # no node 1
    with pytest.raises(ValueError):
        dv.linear_settle([[1e-9]], [1e-9], [1e-9], [0.0], 0, t_max=1e-9)               # too slow


# ---- the checks' limits, worst-of, refusals ----------------------------------------------------------

def test_check_limits_just_inside_and_just_past():
    for name, (kind, tol) in dv.LIMITS.items():
        spice = 2.0
        inside = spice * (1 + 0.99 * tol) if kind == "rel" else spice + 0.99 * tol
        past = spice * (1 + 1.01 * tol) if kind == "rel" else spice + 1.01 * tol
        assert dv.check_failures_of(name, inside, spice) == [], name
        assert dv.check_failures_of(name, past, spice), name
        low = spice * (1 - 1.01 * tol) if kind == "rel" else spice - 1.01 * tol
        assert dv.check_failures_of(name, low, spice), name


def test_check_failures_name_missing_and_non_finite_checks():
    checks = {name: (1.0, 1.0) for name in dv.LIMITS}
    assert dv.check_failures(checks) == []
    missing = dict(checks)
    del missing["cap_cp"]
    assert any("cap_cp: missing" in m for m in dv.check_failures(missing))
    bad = dict(checks, res_r=(math.nan, 1.0))
    assert any("res_r" in m for m in dv.check_failures(bad))
    assert dv.check_failures(dict(checks, res_r=(1.0, 0.0)))       # against a zero figure


def test_worst_takes_the_larger_magnitude_in_either_order():
    assert dv.worst({"tt": 0.1, "slow_hot": -0.3}) == ("slow_hot", -0.3)
    assert dv.worst({"slow_hot": -0.3, "tt": 0.1}) == ("slow_hot", -0.3)
    assert dv.worst({"a": 0.2, "b": 0.25}) == ("b", 0.25)
    assert dv.worst({"b": 0.25, "a": 0.2}) == ("b", 0.25)
    with pytest.raises(ValueError):
        dv.worst({})
    with pytest.raises(ValueError):
        dv.worst({"tt": math.nan})


def test_cp_effective_is_the_mean_over_the_swing():
    table = [(0.0, 10e-15), (0.2, 12e-15), (0.4, 14e-15)]
    assert dv.cp_effective(table, 0.4) == pytest.approx(12e-15, rel=1e-9)
    assert dv.cp_effective(table, 0.2) == pytest.approx(11e-15, rel=1e-9)
    for v in (0.0, 0.5, -0.1):
        with pytest.raises(ValueError):
            dv.cp_effective(table, v)
    with pytest.raises(ValueError):
        dv.cp_effective([(0.1, 1e-15), (0.2, 1e-15)], 0.15)        # not from 0 V
    with pytest.raises(ValueError):
        dv.cp_effective([(0.0, 1e-15), (0.0, 1e-15)], 0.0)


@pytest.mark.parametrize("bad", [dict(units=0), dict(units=True), dict(units=2.0), dict(rep_um=-1.0),
                                 dict(w_reset=0.0), dict(w_dummy=-0.3), dict(sa_l=math.nan)])
def test_cap_divider_refuses_bad_sizes(bad):
    with pytest.raises(ValueError):
        replace(DESIGN, **bad)


def test_hand_functions_refuse_bad_input():
    with pytest.raises(ValueError):
        dv.cap_divider(DESIGN, "nocorner", 17e-15)
    with pytest.raises(ValueError):
        dv.cap_divider(DESIGN, "tt", 0.0)
    with pytest.raises(ValueError):
        dv.cap_divider(DESIGN, "tt", math.inf)
    with pytest.raises(ValueError):
        dv.replica_side(0.5e-15)                  # under the kit's least MIM
    with pytest.raises(ValueError):
        dv.injection_hand(DESIGN, "tt", 3.3, 3.4, 600e-15)
    with pytest.raises(ValueError):
        dv.az_injection_hand(dv.ChargeRatio(), "tt", 1.5, 0.8, 300e-15)
    with pytest.raises(ValueError):
        dv.array_area(0, 2, 7.0)
    with pytest.raises(ValueError):
        dv.array_area(5, 2, 7.0, extra_um=-1)
    with pytest.raises(ValueError):
        dv.cap_area(replace(DESIGN, units=3))
    with pytest.raises(ValueError):
        dv.loading_pct(0, 40e3, 400)
    with pytest.raises(ValueError):
        dv.leak_droop(math.nan, 600e-15)
    with pytest.raises(ValueError):
        dv.ChargeRatio(n1=0)
    with pytest.raises(ValueError):
        dv.ResString(units=15)
    with pytest.raises(SpiceError):
        dv.deck_text(dv.DECK_CAP, "tt", {"nosuchparam": 1.0})
    with pytest.raises(ValueError):
        dv.deck_text(dv.DECK_CAP, "nocorner")


def test_deck_text_sets_every_corner_line():
    text = dv.deck_text(dv.DECK_CAP, "slow_hot")
    assert "cornerMOShv.lib mos_ss" in text and "cornerCAP.lib cap_wcs" in text
    assert "\n.temp 125" in text and ".param vdd=3" in text
    assert "cornerRES.lib res_bcs" in dv.deck_text(dv.DECK_RES, "fast_cold")


def test_garbled_or_missing_output_is_refused(cap):
    text = (RUNS / "cap" / "design" / "ngspice.log").read_text()
    assert dv.parse_cap(text)["alpha_inc"] > 0
    lines = text.splitlines()
    gone = "\n".join(x for x in lines if not x.startswith("alpha_inc"))
    with pytest.raises(SpiceError):
        dv.parse_cap(gone)
    row = next(x for x in lines if x.startswith("cpv "))
    for bad in (text.replace(row, row + " 1"), text.replace(row, "cpv 0.1 nan"),
                text.replace(row, row + "\n" + row), text.replace("cpv_points = 10", "cpv_points = 11"),
                text.replace("alpha_inc = ", "alpha_inc = x")):
        with pytest.raises(SpiceError):
            dv.parse_cap(bad)
