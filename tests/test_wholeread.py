"""benches/wholeread.sp against behavioural stand-ins of rcs, sh and div whose currents, hold offset and
ratio are known: the trim's walk, the margins' signs in both orders, the least margin, and the reading
of scripts/read_crossings.py, which refuses what is missing or garbled."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/wholeread.sp"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
OSDI = ROOT / "build/osdi/mtj.osdi"
sys.path.insert(0, str(ROOT / "scripts"))
import read_crossings as rc  # noqa: E402

# I2 = I0 + SLOPE x code into BL with RD2 high, I2 / beta with RD1 high (beta of the BSEL code, the
# mirror's units); C1 = BL at S1's fall + HOS; BO = 0.5 x BL while RD2 is high, else 0
STANDINS = """
.subckt iref IOUT PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
.ends iref
.subckt rcs BL PD RD1 RD2 BSEL0 BSEL1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
Bk k VSS V = (v(TRIM0) > 1.5 ? 1 : 0) + (v(TRIM1) > 1.5 ? 2 : 0) + (v(TRIM2) > 1.5 ? 4 : 0) + (v(TRIM3) > 1.5 ? 8 : 0) + (v(TRIM4) > 1.5 ? 16 : 0)
Bm m VSS V = (v(BSEL0) > 1.5 ? 1 : 0) + (v(BSEL1) > 1.5 ? 2 : 0)
Bb b VSS V = 28 / (13 + (v(m) < 0.5 ? 6 : (v(m) < 1.5 ? 8 : (v(m) < 2.5 ? 9 : 10))) / 16)
Bo VSS BL I = (v(PD) < 1.5 ? 1 : 0) * ({i0} + {slope} * v(k)) * ((v(RD2) > 1.5 ? 1 : 0) + (v(RD1) > 1.5 ? 1 / v(b) : 0))
.ends rcs
.subckt sh BL S1 RD2 C1 VDD VSS
Ss BL h S1 VSS sw1
Ch h VSS 300f
Bc C1 VSS V = v(h) + {hos}
.model sw1 sw vt=1.5 vh=0.1 ron=100 roff=1e12
.ends sh
.subckt div BL RD2 BLDIS BO VDD VSS
Bd BO VSS V = v(RD2) > 1.5 ? 0.5 * v(BL) : 0
.ends div
"""


def run_deck(folder, i0, hos, bsel=3, slope=4e-6, cut=None):
    if not OSDI.is_file():
        pytest.fail("build/osdi/mtj.osdi is missing: run `make osdi`")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as f:
        f.write(f"\nosdi '{OSDI}'\n")
    text = DECK.read_text().split("\n", 1)[1]
    text = re.sub(r"^\.include \.\./cells/.*$\n", "", text, flags=re.M)
    head = (f"* wholeread on stand-ins\n.lib {KIT}/models/cornerMOShv.lib mos_tt\n"
            f".lib {KIT}/models/cornerRES.lib res_typ\n.lib {KIT}/models/cornerCAP.lib cap_typ\n"
            f".lib {KIT}/models/cornerDIO.lib dio_tt\n.temp 27\n"
            + STANDINS.replace("{i0}", f"{i0:g}").replace("{slope}", f"{slope:g}").replace("{hos}", f"{hos:g}"))
    text = text.replace(".param vdd=3.3 bsel=3", f".param vdd=3.3 bsel={bsel}")
    text = head + text
    if cut is not None:   # the reads cut as scripts/read_crossings.py cuts them (tt, 27 C, 3.3 V)
        text = rc.deck_for(text, "tt", 27, 3.3, bsel, cut)
    (folder / "run.sp").write_text(text)
    out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=600, env=dict(os.environ, PDK="ihp-sg13g2"))
    if out.returncode != 0:
        pytest.fail(f"ngspice exit {out.returncode}: {out.stdout[-2000:]}{out.stderr[-2000:]}")
    return dict((k, float(v)) for k, v in re.findall(r"^(\w+) = (\S+)\s*$", out.stdout, flags=re.M))


@pytest.fixture(scope="module", params=[+10e-3, -10e-3], ids=["hold_up", "hold_down"])
def standin(request, tmp_path_factory):
    hos = request.param
    return hos, run_deck(tmp_path_factory.mktemp("wholeread"), 151e-6, hos)


def test_the_trim_walk_holds_the_nearest_code(standin):
    # I2(code) = 151 + 4 x code uA: code 16 gives 215 uA, its estimate 8 (183 uA) lies below, so the walk
    # goes up and stops at 11 (195 uA), past 192; code 10 (191 uA) is the nearest
    _, got = standin
    assert got["trim_code"] == 10
    assert got["trim_i2_ua"] == pytest.approx(191.0, abs=0.05)
    assert got["trim_solutions"] == 5


def test_margins_against_the_bitline_voltages(standin):
    # low: 0.5 V_BL2 - (V_BL1 + HOS); high: the other way; each within 0.1 mV of the printed voltages
    hos, got = standin
    for cell in rc.CELLS:
        low = 0.5 * got[f"vbl2_{cell}_v"] - got[f"vbl1_{cell}_v"] - hos
        want = (low if cell.startswith("l") else -low) * 1e3
        assert got[f"margin_{cell}_mv"] == pytest.approx(want, abs=0.1), cell
        assert got[f"hold_{cell}_mv"] == pytest.approx(hos * 1e3, abs=0.1), cell


def test_the_least_margin_is_the_least_of_the_six(standin):
    hos, got = standin
    margins = [got[f"margin_{c}_mv"] for c in rc.CELLS]
    assert got["margin_min_mv"] == pytest.approx(min(margins), abs=1e-3)
    # a hold offset of 10 mV up takes the least margin to a low cell, 10 mV down to a high cell
    worst = rc.CELLS[margins.index(min(margins))]
    assert worst.startswith("l" if hos > 0 else "h")


def test_an_estimate_above_walks_down(tmp_path):
    # I2(code) = 180.4 + 1 x code uA: code 16 gives 196.4 uA, its estimate 14 (194.4 uA) lies above 192,
    # so the walk goes down and stops at 11 (191.4 uA); code 12 (192.4 uA) is the nearest
    got = run_deck(tmp_path / "w", 180.4e-6, 0.0, bsel=0, slope=1e-6)
    assert got["trim_code"] == 12
    assert got["trim_solutions"] == 5


def test_a_cut_list_reads_the_cells_it_names(tmp_path):
    # high at s 1.15 before low at s 0.85: each margin keeps its own cell's sign and voltages
    got = run_deck(tmp_path / "cut", 151e-6, 10e-3, cut=["h115", "l085"])
    assert "margin_l100_mv" not in got and "margin_h085_mv" not in got
    for cell in ("h115", "l085"):
        low = 0.5 * got[f"vbl2_{cell}_v"] - got[f"vbl1_{cell}_v"] - 10e-3
        assert got[f"margin_{cell}_mv"] == pytest.approx((low if cell == "l085" else -low) * 1e3, abs=0.1)
    # the high cell's bitline lies above the low cell's: the cut did not read one cell twice
    assert got["vbl1_h115_v"] > got["vbl1_l085_v"] + 0.05


# ---- scripts/read_crossings.py ----

TEMPLATE = """* run
.lib /k/cornerMOSlv.lib mos_ff
.lib /k/cornerMOShv.lib mos_ff
.lib /k/cornerRES.lib res_bcs
.lib /k/cornerCAP.lib cap_bcs
.lib /k/cornerDIO.lib dio_ff
.temp 125
.control
foreach ks 1 2 3 4 5 6
end
.endc
.param vdd=3.6
.end
"""


def test_a_crossing_deck_takes_its_corner():
    text = rc.deck_for(TEMPLATE, "ss", -40, 3.0, 0, ["l085", "h085"])
    assert "cornerMOShv.lib mos_ss" in text and "cornerMOSlv.lib mos_ss" in text
    assert "res_wcs" in text and "cap_wcs" in text and "dio_ss" in text
    assert ".temp -40\n" in text and "foreach ks 1 4\n" in text
    assert text.rstrip().endswith(".param vdd=3\n.param bsel=0\n.end")
    text = rc.deck_for(TEMPLATE, "sf", 27, 3.3, 0, ["l085"])
    assert "res_typ" in text and "cap_typ" in text and "dio_tt" in text


def test_a_template_without_a_line_it_must_change_fails():
    with pytest.raises(ValueError, match="temp"):
        rc.deck_for(TEMPLATE.replace(".temp 125\n", ""), "tt", 27, 3.3, 0, ["l085"])
    with pytest.raises(ValueError, match="foreach"):
        rc.deck_for(TEMPLATE.replace("foreach ks", "* foreach"), "tt", 27, 3.3, 0, ["l085"])


def test_a_missing_or_garbled_read_fails():
    log = "margin_l085_mv = 1.5\nhold_l085_mv = 0.2\nmargin_h085_mv = 3.0\n"
    with pytest.raises(ValueError, match="h085"):
        rc.parse(log, ["l085", "h085"])
    with pytest.raises(ValueError, match="unparsed"):
        rc.parse("margin_l085_mv = nan(x)\nhold_l085_mv = 0.2\n", ["l085"])
    assert rc.parse(log + "hold_h085_mv = -1\n", ["l085", "h085"]) == {"l085": (1.5, 0.2), "h085": (3.0, -1.0)}


@pytest.mark.parametrize("order", ["first_least", "second_least"])
def test_the_least_margin_in_both_orders(order):
    a, b = ("tt", 27, 3.3, 0), ("ff", 125, 3.6, 3)
    ma, mb = (1.0, 2.0) if order == "first_least" else (2.0, 1.0)
    results = {a: {"l085": (ma, 0.0), "h085": (9.0, 0.0)}, b: {"l085": (mb, 0.0), "h085": (8.0, 0.0)}}
    m, key, cell = rc.least(results, "l")
    assert m == 1.0 and key == (a if order == "first_least" else b) and cell == "l085"
    m, key, _ = rc.least(results, "h")
    assert m == 8.0 and key == b
    with pytest.raises(ValueError):
        rc.least({a: {"l085": (1.0, 0.0)}}, "h")
