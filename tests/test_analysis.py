"""The hand analysis (kulref.analysis) against one hand calculation, its bounds, its picks, its CLI.

Cell: the paper's Table I as the architecture restores it (section 3). Paper: "A Nondestructive
Self-Reference Scheme for Spin-Transfer Torque Random Access Memory (STT-RAM)".
"""

import subprocess
import sys

import numpy as np
import pytest

from kulref.analysis import (Cell, alpha_range, beta_equal, beta_range, margins, robust_beta,
                             rt_shift_range, scale_range, symmetric, worst_margin)
from kulref.analysis import symbolic
from kulref.analysis.__main__ import main

CELL = Cell(rh=2500, rl=1220, drh=600, drl=100, rt=917, imax=200e-6)     # the pessimistic case
DESIGN = Cell(rh=2500, rl=1220, drh=600, drl=10, rt=917, imax=200e-6)    # the design's cell (F1)
ARGS = ["--rh", "2500", "--rl", "1220", "--drh", "600", "--drl", "100", "--rt", "917", "--imax", "200e-6"]


def test_design_cell_against_hand_calculation():
    # The design's cell at the paper's beta 2.13, I2 = I_max, alpha 0.5, by hand:
    i2, i1 = 200e-6, 200e-6 / 2.13          # 93.897 uA
    rh1 = 2500 - 600 * i1 / 200e-6          # 2218.31 ohm
    rl1 = 1220 - 10 * i1 / 200e-6           # 1215.305 ohm
    rh2, rl2 = 1900, 1210
    sm1 = i1 * (rh1 + 917) - 0.5 * i2 * (rh2 + 917)   # 0.294395 - 0.281700 = 12.70 mV
    sm0 = 0.5 * i2 * (rl2 + 917) - i1 * (rl1 + 917)   # 0.212700 - 0.200216 = 12.48 mV
    got1, got0 = margins(DESIGN, 2.13)
    assert abs(got1 - sm1) < 0.01e-3 and abs(got0 - sm0) < 0.01e-3
    assert round(sm0 * 1e3, 2) == 12.48


def test_design_cell_reproduces_the_architecture_hand_table():
    # Architecture section 3, *hand* results with dR_Lmax = 10 ohm
    beq = beta_equal(DESIGN)
    assert round(beq, 4) == 2.1310
    assert round(200 / beq, 2) == 93.85
    assert round(margins(DESIGN, beq)[0] * 1e3, 2) == 12.57
    bmin, bmax = beta_range(DESIGN)
    assert (round(bmin, 3), round(bmax, 3)) == (2.005, 2.235)
    for x, h1, h0 in ((0.96, 10.78, 12.09), (0.92, 9.10, 11.61)):
        m1, m0 = margins(DESIGN, beq, i2=x * 200e-6)
        assert (round(m1 * 1e3, 2), round(m0 * 1e3, 2)) == (h1, h0), x
    for s, h1, h0 in ((0.85, 9.84, 11.53), (1.15, 15.31, 13.61)):
        m1, m0 = margins(DESIGN, beq, scale=s)
        assert (round(m1 * 1e3, 2), round(m0 * 1e3, 2)) == (h1, h0), s


def test_defaults_are_the_design_cell():
    from kulref.analysis.__main__ import DESIGN as CLI_DEFAULT, PESSIMISTIC_DRL
    assert Cell(**CLI_DEFAULT) == DESIGN and PESSIMISTIC_DRL == 100


def test_margins_at_paper_beta_against_hand_calculation():
    # Section III-A margins at the paper's beta 2.13 (Table I), I2 = I_max = 200 uA, alpha 0.5, by hand:
    i2 = 200e-6
    i1 = 200e-6 / 2.13                      # 93.897 uA
    rh1 = 2500 - 600 * i1 / 200e-6          # 2218.31 ohm
    rh2 = 2500 - 600                        # 1900 ohm
    rl1 = 1220 - 100 * i1 / 200e-6          # 1173.05 ohm
    rl2 = 1220 - 100                        # 1120 ohm
    sm1 = i1 * (rh1 + 917) - 0.5 * i2 * (rh2 + 917)   # 0.294395 - 0.281700 = 12.70 mV
    sm0 = 0.5 * i2 * (rl2 + 917) - i1 * (rl1 + 917)   # 0.203700 - 0.196249 = 7.45 mV
    got1, got0 = margins(CELL, 2.13)
    assert abs(got1 - sm1) < 0.01e-3 and abs(got0 - sm0) < 0.01e-3
    assert round(sm1 * 1e3, 2) == 12.70 and round(sm0 * 1e3, 2) == 7.45   # architecture's hand figures


def test_beta_equal_and_eq10():
    beq = beta_equal(CELL)
    assert abs(beq - 2.1546) < 0.0005
    sm1, sm0 = margins(CELL, beq)
    assert abs(sm1 - sm0) < 1e-9
    _, eq10, law, same = symbolic.derive()
    assert same
    assert abs(symbolic.beta_closed(eq10, law, symbolic.values_of(CELL)) / beq - 1) < 1e-6


def both_positive(m):
    return m[0] > 0 and m[1] > 0


def test_beta_bounds():
    bmin, bmax = beta_range(CELL)
    assert both_positive(margins(CELL, bmin * (1 + 1e-4))) and margins(CELL, bmin * (1 - 1e-4))[1] < 0
    assert both_positive(margins(CELL, bmax * (1 - 1e-4))) and margins(CELL, bmax * (1 + 1e-4))[0] < 0


def test_alpha_bounds():
    beq = beta_equal(CELL)
    dmin, dmax = alpha_range(CELL)
    at = lambda dev: margins(CELL, beq, alpha=0.5 * (1 + dev))
    assert both_positive(at(dmin * (1 - 1e-4))) and at(dmin * (1 + 1e-4))[1] < 0
    assert both_positive(at(dmax * (1 - 1e-4))) and at(dmax * (1 + 1e-4))[0] < 0


def test_rt_shift_bounds_and_symmetric_pick_both_orders():
    beq = beta_equal(CELL)
    dmin, dmax = rt_shift_range(CELL)
    at = lambda d: margins(CELL, beq, rt1=917, rt2=917 + d)
    assert both_positive(at(dmin * (1 - 1e-4))) and at(dmin * (1 + 1e-4))[1] < 0
    assert both_positive(at(dmax * (1 - 1e-4))) and at(dmax * (1 + 1e-4))[0] < 0
    lo, hi = rt_shift_range(CELL, beta=2.10)     # SM0 the smaller: the low edge is the nearer
    assert -lo < hi and symmetric(lo, hi) == -lo
    lo, hi = rt_shift_range(CELL, beta=2.20)     # SM1 the smaller: the high edge is the nearer
    assert hi < -lo and symmetric(lo, hi) == hi


def test_worst_margin_both_orders():
    window = np.linspace(0.90, 1.00, 101) * CELL.imax
    for beta, smaller in ((2.08, 1), (2.22, 0)):  # SM0 the smaller, then SM1 the smaller
        w1 = min(margins(CELL, beta, i2)[0] for i2 in window)
        w0 = min(margins(CELL, beta, i2)[1] for i2 in window)
        worst, g1, g0 = worst_margin(CELL, beta)
        assert (g1, g0) == (w1, w0) and worst == (w1, w0)[smaller] < (w1, w0)[1 - smaller]
    rb, rw = robust_beta(CELL)
    assert abs(rb - 2.136) < 0.0005 and abs(rw * 1e3 - 7.70) < 0.005        # architecture's hand
    assert worst_margin(CELL, rb * 1.001)[0] < rw and worst_margin(CELL, rb / 1.001)[0] < rw


def test_scale_range_edges_both_orders():
    at = lambda beta, s: min(margins(CELL, beta, scale=s))
    beq = beta_equal(CELL)
    lo, hi = scale_range(CELL, 2.7e-3)           # SM1 sets the low edge, no high edge
    assert hi == float("inf") and symmetric(lo, hi, 1.0) == 1 - lo
    assert at(beq, lo * (1 + 1e-4)) > 2.7e-3 > at(beq, lo * (1 - 1e-4))
    lo, hi = scale_range(CELL, 0.5e-3, beta=2.06)  # SM0 falls with s here: the high edge is nearer
    assert hi - 1 < 1 - lo and symmetric(lo, hi, 1.0) == hi - 1
    assert at(2.06, hi * (1 - 1e-4)) > 0.5e-3 > at(2.06, hi * (1 + 1e-4))
    assert at(2.06, lo * (1 + 1e-4)) > 0.5e-3 > at(2.06, lo * (1 - 1e-4))


@pytest.mark.parametrize("change, name", [
    (["--rh", "abc"], "rh"), (["--rh", "-5"], "rh"), (["--drh", "3000"], "drh"),
    (["--alpha", "1.2"], "alpha"), (["--pessimistic-drl", "5000"], "pessimistic-drl")])
def test_cli_rejects_garbled_input(change, name, capsys):
    args = list(ARGS)
    i = args.index(change[0]) if change[0] in args else len(args)
    if change[1] is None:
        del args[i:i + 2]
    elif i < len(args):
        args[i + 1] = change[1]
    else:
        args += change
    with pytest.raises(SystemExit) as e:
        main(args)
    err = capsys.readouterr().err.strip()
    assert e.value.code != 0 and "\n" not in err and name in err


def test_cli_prints_required_names():
    out = subprocess.run([sys.executable, "-m", "kulref.analysis", *ARGS, "--budget-mv", "2.7", "--hand-only"],
                         capture_output=True, text=True, check=True).stdout
    names = {line.split(" = ")[0] for line in out.splitlines()}
    for name in ("beta_equal", "margin_mv", "sm1_mv", "sm0_mv", "beta_min", "beta_max",
                 "alpha_dev_min_pct", "alpha_dev_max_pct", "rt_shift_max_ohm", "rt_shift_neg_ohm",
                 "rt_shift_pos_ohm", "paper_beta_sm1_mv", "paper_beta_sm0_mv", "robust_beta",
                 "robust_worst_mv", "sens_beta_sm1_mv_per_pct", "sens_alpha_sm0_mv_per_pct",
                 "sens_rt_sm1_mv_per_pct", "sens_i2_sm1_mv_per_pct", "sens_scale_sm1_mv_per_pct",
                 "i2_090_sm1_mv", "scale_080_sm0_mv", "scale_min", "scale_max", "eq10"):
        assert name in names, name
    assert all("pess_" + n in names for n in ("beta_equal", "margin_mv", "robust_beta"))
