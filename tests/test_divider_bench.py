"""benches/divider.sp on the schematics at tt: its figures against the capacitances it prints and a hand
count, and the reading of its output refuses what is missing or garbled."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/divider.sp"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
NAMES = ("hold_error_mv", "c1_residue_pct", "droop_mv", "c_hold_ff", "bl_coupling_pct", "alpha_error_pct",
         "load_sh1_ff", "load_div1_ff", "load_div2_ff", "c_in_ff", "c_tap_ff", "cp_ff")


def figures(text):
    """{name: value} of the deck's `name = value` lines; every name of NAMES must be there, once, a number."""
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S*)\s*$", text, flags=re.M):
        if name in NAMES:
            if name in found:
                raise ValueError(f"{name}: printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise ValueError(f"{name} = {value!r}: not a number") from None
    missing = [n for n in NAMES if n not in found]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return found


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("divider")
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    text = DECK.read_text().split("\n", 1)[1].replace(".include ../", f".include {ROOT}/")
    head = (f"* divider at tt, schematics\n.lib {KIT}/models/cornerMOShv.lib mos_tt\n"
            f".lib {KIT}/models/cornerCAP.lib cap_typ\n.temp 27\n")
    (folder / "run.sp").write_text(head + text)
    out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                         env=dict(os.environ, PDK="ihp-sg13g2"))
    return figures(out.stdout)


def test_alpha_against_the_tap_capacitances(tt):
    # the transient's ratio at LAT against C_in / C_tap of the AC pass; the reset's step and the
    # settling are a few hundredths of a per cent, a factor of 2 or a swapped sign is far more
    by_ac = (tt["c_in_ff"] / tt["c_tap_ff"] / 0.5 - 1) * 100
    assert abs(tt["alpha_error_pct"] - by_ac) < 0.15


def test_read_two_load_against_the_series_capacitance(tt):
    # the charge taken from BL in read 2 over V_BL: C_in in series with the rest of the tap, less the
    # part of SLT2's channel charge that its gate supplies as it turns on (about a seventh, tt)
    series = tt["c_in_ff"] * (tt["c_tap_ff"] - tt["c_in_ff"]) / tt["c_tap_ff"]
    assert 0.75 < tt["load_div2_ff"] / series < 1.05


def test_read_one_load_against_c1(tt):
    # C1 (4 x 74.62 fF of MIM) and its plates' wiring, through both switches
    assert 300 < tt["load_sh1_ff"] < 1.3 * 298.5


def test_hold_figures_are_small_and_c_hold_is_c1(tt):
    assert abs(tt["c_hold_ff"] / 298.5 - 1) < 0.15
    assert abs(tt["droop_mv"]) < 0.1
    # the schematic has no wiring: the open switch alone couples next to nothing
    assert abs(tt["bl_coupling_pct"]) < 0.01
    assert abs(tt["hold_error_mv"]) < 10
    assert -0.1 < tt["c1_residue_pct"] < 0


def test_a_missing_figure_fails():
    text = "\n".join(f"{n} = 1.0" for n in NAMES[1:])
    with pytest.raises(ValueError, match="not printed: hold_error_mv"):
        figures(text)


def test_a_garbled_figure_fails():
    text = "\n".join(f"{n} = 1.0" for n in NAMES).replace("cp_ff = 1.0", "cp_ff = nan(x)")
    with pytest.raises(ValueError, match="cp_ff"):
        figures(text)
    text = "\n".join(f"{n} = 1.0" for n in NAMES).replace("droop_mv = 1.0", "droop_mv = ")
    with pytest.raises(ValueError, match="droop_mv"):
        figures(text)


def test_a_figure_printed_twice_fails():
    text = "\n".join(f"{n} = 1.0" for n in NAMES) + "\nalpha_error_pct = 2.0"
    with pytest.raises(ValueError, match="twice"):
        figures(text)
