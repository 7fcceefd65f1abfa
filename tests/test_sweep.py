"""The independent beta sweep (benches/own/beta_sweep*.sp, architecture section 8.4) against
kulref.analysis. Each deck runs in its own folder under build/test/sweep/."""

import shutil
import subprocess

import pytest

from kulref.analysis import Cell, beta_equal, margins
from kulref.sweep import OSDI, ROOT, sweep

CELL = Cell(rh=2500, rl=1220, drh=600, drl=10, rt=917, imax=200e-6)    # the design's cell
PESSIMISTIC = Cell(rh=2500, rl=1220, drh=600, drl=100, rt=917, imax=200e-6)   # the first reading
RUNS = ROOT / "build" / "test" / "sweep"


@pytest.fixture(scope="module", autouse=True)
def osdi():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    made = subprocess.run(["make", "-s", "osdi"], cwd=ROOT, capture_output=True, text=True)
    if made.returncode != 0 or not OSDI.is_file():
        pytest.fail(f"make osdi failed:\n{made.stdout}{made.stderr}")


@pytest.mark.parametrize("cell, params", [(CELL, None), (PESSIMISTIC, {"drl": "100"})],
                         ids=["design", "pessimistic"])
def test_resistor_sweep_matches_analysis(cell, params):
    got = sweep("resistor", RUNS / f"beta_sweep_drl{cell.drl:g}", params)
    beta = beta_equal(cell)
    sm1, sm0 = margins(cell, beta)
    assert got["beta_equal"] == pytest.approx(beta, rel=2e-3)
    assert got["sm1_mv"] == pytest.approx(sm1 * 1e3, abs=0.05)
    assert got["sm0_mv"] == pytest.approx(sm0 * 1e3, abs=0.05)
    assert got["i1_ua"] == pytest.approx(200 / beta, rel=2e-3)
    assert got["nflipped"] == 0


def test_nmos_sweep_prints_its_figures():
    got = sweep("nmos", RUNS / "beta_sweep_nmos")
    assert got["rt_i2"] == pytest.approx(917, rel=5e-3)          # W sized for 917 ohm at I2
    assert got["rt_i1"] < got["rt_i2"]                           # V_DS / I rises with I
    assert got["beta_equal_917"] == pytest.approx(beta_equal(CELL), rel=2e-3)
    assert got["sm1_mv"] == pytest.approx(got["sm0_mv"], abs=0.05)
    assert got["nflipped"] == 0
    # the analysis, given the simulated R_T at both currents, at the simulated beta
    sm1, sm0 = margins(CELL, got["beta_equal"], rt1=got["rt_i1"], rt2=got["rt_i2"])
    assert got["sm1_mv"] == pytest.approx(sm1 * 1e3, abs=0.05)
    assert got["sm0_mv"] == pytest.approx(sm0 * 1e3, abs=0.05)


def test_floating_bitline_overdrives_the_next_cell():
    # Review case C3: a bitline left at 1.92 V discharges through the next selected cell far above
    # I_max; discharged to VSS first, the same cell sees almost nothing. The simulated peak is held
    # against the case's resistive hand figure within a factor of 2 (the transistor saturates, so
    # the simulation lies below it).
    got = sweep("bl", RUNS / "bl_discharge")
    assert got["vbl0_v"] == pytest.approx(1.92, abs=0.02)
    assert got["hand_ua"] == pytest.approx(1.92 / (1220 + 917) * 1e6, rel=0.02)
    assert got["peak_float_ua"] > 3 * got["imax_ua"]
    assert 0.5 < got["peak_float_ua"] / got["hand_ua"] < 1.0
    assert got["peak_dis_ua"] < 0.1 * got["imax_ua"]
    assert got["nflipped"] == 0


def test_compensated_string_against_the_ladder():
    # The paired string's miss at 12 ns (docs/primitives.md): three designs simulated with the kit's
    # models against the ladder model with the shunt from the kit's rhigh model card. The simulation
    # lies within 25 % (relative) of the ladder and on its side of zero; at DC every design is at 0.5.
    from kulref.analysis.ladder import rhigh_node_shunt, tap_ratio
    got = sweep("cstring", RUNS / "compensated_string")
    mim = 1.5e-15   # F/um^2, cap_cmim
    designs = {"a": (2.3e-6, 180e-6, 1.7 * 178.1), "b": (2.3e-6, 180e-6, 17 * 178.1),
               "c": (0.5e-6, 39e-6, 1.7 * 178.1)}
    for k, (w, l, area) in designs.items():
        hand = (tap_ratio(16, rhigh_node_shunt(w, l) / (mim * area), 8) / 0.5 - 1) * 100
        assert got[f"{k}_12ns_pct"] == pytest.approx(hand, rel=0.25), k
        assert got[f"{k}_12ns_pct"] < -10, k
        assert abs(got[f"{k}_dc_pct"]) < 0.01, k


def test_with_params_replaces_once_and_refuses_the_rest():
    from kulref.sweep import SpiceError, with_params
    deck = ".param imax=200u rt=917 drl=10\n.model m mtj drl={drl}\n"
    assert with_params(deck, {"drl": "100"}).splitlines()[0] == ".param imax=200u rt=917 drl=100"
    assert with_params(deck, {"rt": 1000.5}).splitlines()[0] == ".param imax=200u rt=1000.5 drl=10"
    for bad in ({"nokit": "1"}, {"rl": "1"}):                    # on no .param line
        with pytest.raises(SpiceError):
            with_params(deck, bad)
    with pytest.raises(SpiceError):                                # on two .param lines
        with_params(deck + ".param drl=20\n", {"drl": "100"})
    with pytest.raises(ValueError):
        with_params(deck, {"drl": float("inf")})
