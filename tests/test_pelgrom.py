"""scripts/pelgrom.py's reading of the signoff values: sigma from mean -/+ 3 sigma, in either order;
a missing row or a garbled file fails."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("pelgrom", ROOT / "scripts" / "pelgrom.py")
pelgrom = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pelgrom)

HEAD = "row,where,value,unit,netlist\n"


def values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEAD + "".join(lines))
    return path


def full(swap_cell=None):
    lines = []
    for cell in pelgrom.CELLS:
        for corner in pelgrom.CORNERS:
            lo, hi = -3.0, 9.0     # mean 3, 3 sigma 6: sigma 2
            pair = (hi, lo) if cell == swap_cell else (lo, hi)
            lines += [f'{cell}_dvgs,"{corner}, 3sigma of 40 samples",{v},mV,layout\n' for v in pair]
    return lines


@pytest.mark.parametrize("swap_cell", [None, "pair_n8"])
def test_sigma_from_bounds_either_order(tmp_path, swap_cell):
    sigma = pelgrom.read(values(tmp_path, full(swap_cell)))
    assert sigma[("pair_n8", "tt")] == pytest.approx(2.0)
    assert sigma[("pair_p8", "fast_cold")] == pytest.approx(2.0)


def test_missing_row_fails(tmp_path):
    lines = [line for line in full() if not line.startswith("pair_n64_dvgs,\"slow_hot")]
    with pytest.raises(ValueError, match="no values"):
        pelgrom.read(values(tmp_path, lines))


def test_one_bound_only_fails(tmp_path):
    lines = full()
    lines.remove(lines[0])
    with pytest.raises(ValueError):
        pelgrom.read(values(tmp_path, lines))


def test_garbled_value_fails(tmp_path):
    lines = full()
    lines[0] = 'pair_n1_dvgs,"tt, 3sigma of 40 samples",abc,mV,layout\n'
    with pytest.raises(ValueError):
        pelgrom.read(values(tmp_path, lines))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pelgrom.read(tmp_path / "nowhere.csv")
