"""Command line: python3 -m kulref.analysis [--rh 2500 --rl 1220 --drh 600 --drl 10 --rt 917 --imax 200e-6]
[--alpha 0.5] [--budget-mv X] [--pessimistic-drl 100] [--report FILE] [--hand-only]

The hand analysis of a cell (default: the design's cell) and of its pessimistic case beside it
(pess_ names), then the sections that need ngspice (R_T of the access device, the BSEL table, the
bitline and read-time budget, the error budget; kulref/analysis/sections.py) unless --hand-only.
Prints `name = value` lines (mV, ohm, %, uA as the name says); --report writes docs/analysis.md.
"""

import argparse
import math
import shlex
import sys

from . import (Cell, alpha_range, beta_equal, beta_range, margins, robust_beta, rt_shift_range,
               scale_range, sensitivities, symmetric)
from . import symbolic

PAPER_BETA = 2.13  # Table I, the paper's chosen beta for the nondestructive scheme

# The design's cell (architecture section 3; review finding F1) and the pessimistic first reading.
DESIGN = {"rh": 2500.0, "rl": 1220.0, "drh": 600.0, "drl": 10.0, "rt": 917.0, "imax": 200e-6}
PESSIMISTIC_DRL = 100.0

# The paper's figures (Table I and III, Section V) and the architecture's *hand* figures (section 3),
# typed here only as the reference columns of the report.
PAPER = {"beta_equal": "2.13 (Table I)", "margin_mv": "12.1 max (Table I)",
         "alpha_dev": "-5.71 / +4.13 at beta 2.13 (Table III)",
         "rt_shift": "+/-130 at beta 2.13 (Table III; 14.2 % of R_T, Section V)",
         "beta_range": "Table III's beta rows are unreadable in the source text"}
HAND_DESIGN = {"beta_equal": "2.1310", "i1_ua": "93.85", "margin_mv": "12.57",
               "beta_range": "2.005 to 2.235 (-5.9 %, +4.9 %)",
               "i2_sm1": "10.78 / 9.10", "i2_sm0": "12.09 / 11.61",
               "scale_sm1": "9.84 / 15.31", "scale_sm0": "11.53 / 13.61",
               "sens_beta": "-2.68 (SM1)"}
HAND_PESSIMISTIC = {"beta_equal": "2.1546", "i1_ua": "92.83", "margin_mv": "9.64",
                    "paper_beta": "12.70 / 7.45", "beta_range": "2.050 to 2.235 (-4.8 %, +3.7 %)",
                    "alpha_dev": "-4.73 / +3.42", "rt_shift": "+/-96",
                    "i2_sm1": "7.53 / 5.60 / 2.25", "i2_sm0": "9.43 / 9.19 / 8.62",
                    "robust": "2.136, worst 7.70 mV", "scale_sm1": "6.39 / 8.02 / 11.26",
                    "scale_sm0": "9.03 / 9.33 / 9.94", "sens_beta": "about -2.6 (SM1)",
                    "sens_alpha": "about -2.8 (SM1)", "rt_step": "-0.1 (SM1, alpha I2)"}
# The I2 fractions and cell scales each hand table names (architecture section 3)
HAND_POINTS = {"design": ((0.96, 0.92), (0.85, 1.15)),
               "pessimistic": ((0.95, 0.90, 0.80), (0.8, 0.9, 1.1))}
I2_FRACTIONS = (0.96, 0.95, 0.92, 0.90, 0.80)
SCALES = (0.8, 0.85, 0.9, 1.1, 1.15)


def figures(cell, budget_mv=0.0):
    """All printed figures of one cell, {name: value}, in print order."""
    f = {}
    beq = beta_equal(cell)
    sm1, sm0 = margins(cell, beq)
    _, eq10, law, same = symbolic.derive()
    f["beta_equal"] = beq
    f["eq10"] = f"{eq10.lhs} = {eq10.rhs}, R_H2 = {law[symbolic.RH2]}, R_L2 = {law[symbolic.RL2]}"
    f["eq10_matches_margins"] = same
    f["beta_equal_eq10"] = symbolic.beta_closed(eq10, law, symbolic.values_of(cell))
    f["i1_ua"] = cell.imax / beq * 1e6
    f["margin_mv"] = min(sm1, sm0) * 1e3
    f["sm1_mv"], f["sm0_mv"] = sm1 * 1e3, sm0 * 1e3
    bmin, bmax = beta_range(cell)
    f["beta_min"], f["beta_max"] = bmin, bmax
    f["beta_min_pct"], f["beta_max_pct"] = (bmin / beq - 1) * 100, (bmax / beq - 1) * 100
    amin, amax = alpha_range(cell)
    f["alpha_dev_min_pct"], f["alpha_dev_max_pct"] = amin * 100, amax * 100
    dmin, dmax = rt_shift_range(cell)
    f["rt_shift_max_ohm"] = symmetric(dmin, dmax)
    f["rt_shift_neg_ohm"], f["rt_shift_pos_ohm"] = dmin, dmax

    p1, p0 = margins(cell, PAPER_BETA)
    f["paper_beta"] = PAPER_BETA
    f["paper_beta_sm1_mv"], f["paper_beta_sm0_mv"] = p1 * 1e3, p0 * 1e3
    amin, amax = alpha_range(cell, PAPER_BETA)
    f["paper_beta_alpha_dev_min_pct"], f["paper_beta_alpha_dev_max_pct"] = amin * 100, amax * 100
    dmin, dmax = rt_shift_range(cell, PAPER_BETA)
    f["paper_beta_rt_shift_max_ohm"] = symmetric(dmin, dmax)
    f["paper_beta_rt_shift_neg_ohm"], f["paper_beta_rt_shift_pos_ohm"] = dmin, dmax
    i1 = cell.imax / PAPER_BETA
    f["paper_beta_dr_h_ohm"] = cell.drh * (cell.imax - i1) / cell.imax  # R_H1 - R_H2, Table I's dR_H
    f["paper_beta_dr_l_ohm"] = cell.drl * (cell.imax - i1) / cell.imax  # R_L1 - R_L2, Table I's dR_L

    for x in I2_FRACTIONS:
        m1, m0 = margins(cell, beq, i2=x * cell.imax)
        f[f"i2_{x * 100:03.0f}_sm1_mv"], f[f"i2_{x * 100:03.0f}_sm0_mv"] = m1 * 1e3, m0 * 1e3
    rb, rw = robust_beta(cell)
    f["robust_beta"], f["robust_worst_mv"] = rb, float(rw) * 1e3
    for x in SCALES:
        m1, m0 = margins(cell, beq, scale=x)
        f[f"scale_{x * 100:03.0f}_sm1_mv"], f[f"scale_{x * 100:03.0f}_sm0_mv"] = m1 * 1e3, m0 * 1e3

    for name, (d1, d0) in sensitivities(cell, beq).items():
        f[f"sens_{name}_sm1_mv_per_pct"], f[f"sens_{name}_sm0_mv_per_pct"] = d1, d0
    s1, s0 = margins(cell, beq, rt2=cell.rt + 1.0)
    f["sens_rt_shift_sm1_mv_per_ohm"] = (s1 - sm1) * 1e3
    f["sens_rt_shift_sm0_mv_per_ohm"] = (s0 - sm0) * 1e3

    lo, hi = scale_range(cell, budget_mv * 1e-3, beq)
    f["budget_mv"] = budget_mv
    f["scale_min"], f["scale_max"] = lo, hi
    f["scale_spread_pct"] = symmetric(lo, hi, 1.0) * 100
    return f


def fmt(v):
    if isinstance(v, (bool, str)):
        return str(v)
    return f"{v:.6g}" if math.isfinite(v) else str(v)


def hand_rows(f, hand, kind):
    """The rows of one cell's table: (figure, unit, this run, architecture *hand*, paper, note)."""
    i2s, scales = HAND_POINTS[kind]
    h = lambda key: hand.get(key, "")
    r = lambda name, d=2: f"{f[name]:.{d}f}"
    pm = lambda lo, hi, d=2: f"{f[lo]:+.{d}f} / {f[hi]:+.{d}f}"
    i2_label = " / ".join(f"{x:.2f}" for x in i2s)
    s_label = " / ".join(f"{x:g}" for x in scales)
    rows = [
        ("equal-margin beta (Eq. 10)", "", r("beta_equal", 4), h("beta_equal"), PAPER["beta_equal"], "A"),
        ("I1 at that beta", "uA", r("i1_ua"), h("i1_ua"), "", ""),
        ("SM1 = SM0 at that beta", "mV", r("margin_mv"), h("margin_mv"), PAPER["margin_mv"], "A"),
        (f"SM1 / SM0 at beta {PAPER_BETA}", "mV", f"{r('paper_beta_sm1_mv')} / {r('paper_beta_sm0_mv')}",
         h("paper_beta"), "", "A"),
        ("beta range, both margins > 0 (Eq. 15 to 17)", "",
         f"{r('beta_min', 3)} to {r('beta_max', 3)} ({f['beta_min_pct']:+.2f} %, {f['beta_max_pct']:+.2f} %)",
         h("beta_range"), PAPER["beta_range"], "E"),
        ("alpha deviation, at beta_equal (Eq. 20)", "%", pm("alpha_dev_min_pct", "alpha_dev_max_pct"),
         h("alpha_dev"), PAPER["alpha_dev"], "B"),
        (f"alpha deviation, at beta {PAPER_BETA}", "%",
         pm("paper_beta_alpha_dev_min_pct", "paper_beta_alpha_dev_max_pct"), "", PAPER["alpha_dev"], "B"),
        ("R_T2 - R_T1 tolerated, at beta_equal (Eq. 19)", "ohm",
         f"+/-{r('rt_shift_max_ohm', 1)} ({pm('rt_shift_neg_ohm', 'rt_shift_pos_ohm', 1)})",
         h("rt_shift"), PAPER["rt_shift"], "C"),
        (f"R_T2 - R_T1 tolerated, at beta {PAPER_BETA}", "ohm",
         f"+/-{r('paper_beta_rt_shift_max_ohm', 1)} "
         f"({pm('paper_beta_rt_shift_neg_ohm', 'paper_beta_rt_shift_pos_ohm', 1)})",
         "", PAPER["rt_shift"], "C"),
        (f"R_L1 - R_L2 at beta {PAPER_BETA}", "ohm", r("paper_beta_dr_l_ohm", 1), "", "5.3 (Table I)", "A"),
        (f"SM1 at I2 = {i2_label} I_max, beta_equal", "mV",
         " / ".join(r(f"i2_{x * 100:03.0f}_sm1_mv") for x in i2s), h("i2_sm1"), "", ""),
        (f"SM0 at I2 = {i2_label} I_max, beta_equal", "mV",
         " / ".join(r(f"i2_{x * 100:03.0f}_sm0_mv") for x in i2s), h("i2_sm0"), "", ""),
        ("robust beta, I2 in [0.90, 1.00] I_max (101 points)", "",
         f"{r('robust_beta', 3)}, worst {r('robust_worst_mv')} mV", h("robust"), "", ""),
        (f"SM1 at s = {s_label}, beta_equal", "mV",
         " / ".join(r(f"scale_{x * 100:03.0f}_sm1_mv") for x in scales), h("scale_sm1"), "", ""),
        (f"SM0 at s = {s_label}, beta_equal", "mV",
         " / ".join(r(f"scale_{x * 100:03.0f}_sm0_mv") for x in scales), h("scale_sm0"), "", ""),
    ]
    for name, key in (("beta", "sens_beta"), ("alpha", "sens_alpha"), ("rt", ""), ("i2", ""), ("scale", "")):
        label = {"rt": "R_T (both reads)", "i2": "I2 (beta fixed)", "scale": "cell scale s"}.get(name, name)
        rows.append((f"sensitivity to {label}, SM1 / SM0, beta_equal, +/-0.1 % step", "mV per %",
                     pm(f"sens_{name}_sm1_mv_per_pct", f"sens_{name}_sm0_mv_per_pct"), h(key), "", ""))
    rows.append(("sensitivity to R_T2 - R_T1, SM1 / SM0, beta_equal, +1 ohm step", "mV per ohm",
                 pm("sens_rt_shift_sm1_mv_per_ohm", "sens_rt_shift_sm0_mv_per_ohm", 3), h("rt_step"), "", ""))
    rows.append((f"s range with min(SM1, SM0) >= {f['budget_mv']:g} mV, beta_equal", "",
                 f"{r('scale_min', 3)} to {fmt(f['scale_max'])} (+/-{r('scale_spread_pct', 1)} %)", "", "", "D"))
    return rows


def table(rows):
    out = ["| figure | unit | this run | architecture *hand* | paper | note |", "|---|---|---|---|---|---|"]
    return out + [f"| {' | '.join(row)} |" for row in rows]


def cell_line(cell):
    return (f"R_H {cell.rh:g} ohm, R_L {cell.rl:g} ohm, dR_Hmax {cell.drh:g} ohm, dR_Lmax {cell.drl:g} ohm, "
            f"R_T {cell.rt:g} ohm (fixed, no transistor), I_max {cell.imax * 1e6:g} uA, alpha {cell.alpha:g}")


def report(cell, f, pess, p, command, commit, extra=""):
    """docs/analysis.md as a string: the hand analysis of both cells, then `extra` (the sections
    that need ngspice: R_T, the BSEL table, the bitline and the error budget)."""
    r = lambda name, d=2: f"{f[name]:.{d}f}"
    out = [
        "# Analysis of the read path: margins, bounds, the BSEL table, the bitline and the error budget",
        "",
        f"Generated by `{command}` at commit {commit}; do not edit, rerun the command.",
        "",
        "Paper: *A Nondestructive Self-Reference Scheme for Spin-Transfer Torque Random Access Memory "
        "(STT-RAM)*, Chen et al., DATE 2010. Hand figures: the architecture, section 3.",
        "",
        "## 1. The hand analysis of the design's cell",
        "",
        f"Cell: {cell_line(cell)}. "
        "Law: R(I) = s (R0 - dRmax |I| / I_max), kulref/analysis/law.py. Corner: nominal, I2 = I_max and "
        "s = 1 unless a row says otherwise; each figure is one deterministic evaluation (no samples, "
        "no SPICE). The design's cell takes dR_Lmax = 10 ohm: the paper's own Table I rows give "
        f"R_L1 - R_L2 = 1.8 ohm at the conventional scheme's beta 1.22 and 5.3 ohm at beta 2.13, which is "
        f"dR_Lmax (1 - 1/beta) with 10 ohm ({10 * (1 - 1 / 1.22):.2f} and {10 * (1 - 1 / PAPER_BETA):.2f} ohm; "
        f"100 ohm would give {100 * (1 - 1 / 1.22):.2f} and {100 * (1 - 1 / PAPER_BETA):.2f} ohm). The source "
        "text loses every digit 0 (review finding F1).",
        "",
    ]
    out += table(hand_rows(f, HAND_DESIGN, "design"))
    out += [
        "",
        "Notes",
        "",
        "- A. The paper's beta and margin come from its measured curve (Fig. 2, Section II-A; Table I is "
        f"calculated from it). The linear law gives R_H1 - R_H2 = {r('paper_beta_dr_h_ohm', 1)} ohm and "
        f"R_L1 - R_L2 = {r('paper_beta_dr_l_ohm', 1)} ohm at beta 2.13, where Table I lists 317.8 and 5.3 ohm; "
        f"the equal margin {r('margin_mv')} mV against the paper's 12.1 mV is what is left of the law's "
        "straight line against the measured curve.",
        "- B. The paper's alpha range is at its beta 2.13. At 2.13 our upper edge "
        f"({f['paper_beta_alpha_dev_max_pct']:+.2f} %, set by SM1) and lower edge "
        f"({f['paper_beta_alpha_dev_min_pct']:+.2f} %, set by SM0) lie "
        f"{f['paper_beta_alpha_dev_max_pct'] - 4.13:+.2f} and {f['paper_beta_alpha_dev_min_pct'] + 5.71:+.2f} "
        "points from the paper's +4.13 % / -5.71 %.",
        f"- C. The paper's +/-130 ohm is at beta 2.13; at that beta our limits are "
        f"{f['paper_beta_rt_shift_neg_ohm']:+.1f} / {f['paper_beta_rt_shift_pos_ohm']:+.1f} ohm. At beta_equal "
        "both limits are the equal margin over alpha I2.",
        "- D. The margins are linear in s (R_T fixed); " + (
            "both rise with s at beta_equal, so only the lower edge exists (printed upper edge inf)."
            if math.isinf(f["scale_max"]) else "the printed edges are where the smaller margin meets the budget."),
        "- E. Edges in % of beta_equal, unrounded.",
        "",
        f"### The pessimistic cell (the first reading, dR_Lmax = {p:g} ohm)",
        "",
        "Kept beside the design's cell as a named pessimistic case: a low state that rolls off ten times "
        "more. The architecture's first hand figures were computed with it.",
        "",
    ]
    out += table(hand_rows(pess, HAND_PESSIMISTIC, "pessimistic"))
    out += [
        "",
        f"Notes A to E as above. With this cell the law gives R_L1 - R_L2 = {pess['paper_beta_dr_l_ohm']:.1f} "
        "ohm at beta 2.13 against Table I's 5.3 ohm: the reason the design takes 10 ohm.",
        "",
        "Eq. 10 (Section III-B), derived with sympy from SM1 = SM0 and the linear law (|I| = I):",
        "",
        f"    {f['eq10']}",
        "",
        f"Identical to SM1 - SM0 = 0 divided by I1 (R_H2 + R_L2 + 2 R_T): {f['eq10_matches_margins']}. "
        f"Its root beta > 1 for the design's cell is {f['beta_equal_eq10']:.7f}; the bisection on the exact "
        f"margins (smoothed |I|) gives {f['beta_equal']:.7f}.",
        "",
        "The independent ngspice sweep of the MTJ model against these figures (architecture section 8.4) "
        "is `python3 -m kulref.sweep`, held against this analysis by tests/test_sweep.py (both cells).",
        "",
    ]
    return "\n".join(out) + extra


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


def git_commit(ignore=None):
    """The short hash of HEAD, with '+changes' when a tracked file other than `ignore` (the report
    being written) differs from it; 'unknown' without git."""
    import subprocess
    from pathlib import Path
    root = Path(__file__).resolve().parents[2]
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                capture_output=True, text=True, check=True).stdout.splitlines()
        skip = Path(ignore).resolve() if ignore else None
        dirty = [line for line in status if (root / line[3:]).resolve() != skip]
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + ("+changes" if dirty else "")


def main(argv=None):
    p = Parser(prog="python3 -m kulref.analysis", description=__doc__.splitlines()[0])
    for name, unit in (("rh", "ohm"), ("rl", "ohm"), ("drh", "ohm"), ("drl", "ohm"), ("rt", "ohm"),
                       ("imax", "A")):
        p.add_argument(f"--{name}", type=float, default=DESIGN[name],
                       help=f"{unit} (default: the design's cell, {DESIGN[name]:g})")
    p.add_argument("--alpha", type=float, default=0.5, help="divider ratio, 0 < alpha < 1")
    p.add_argument("--budget-mv", type=float, default=0.0, help="error budget for the s range, mV")
    p.add_argument("--pessimistic-drl", type=float, default=PESSIMISTIC_DRL,
                   help="dR_Lmax of the pessimistic case printed beside (pess_ names), ohm")
    p.add_argument("--report", help="write the markdown report here")
    p.add_argument("--hand-only", action="store_true",
                   help="print the hand analysis alone, without the ngspice sections (R_T, BSEL, bitline, budget)")
    args = p.parse_args(argv)
    try:
        cell = Cell(args.rh, args.rl, args.drh, args.drl, args.rt, args.imax, args.alpha)
    except ValueError as e:
        p.error(str(e))
    try:
        pcell = Cell(args.rh, args.rl, args.drh, args.pessimistic_drl, args.rt, args.imax, args.alpha)
    except ValueError as e:
        p.error(f"--pessimistic-drl: {e}")
    if not (math.isfinite(args.budget_mv) and args.budget_mv >= 0):
        p.error(f"budget-mv = {args.budget_mv!r}: must be >= 0")

    f = figures(cell, args.budget_mv)
    pf = figures(pcell, args.budget_mv)
    print("# kulref.analysis: linear roll-off law, R_T fixed, nominal; I2 = imax, s = 1 and beta = "
          "beta_equal unless the name says otherwise; one deterministic evaluation per figure; "
          f"pess_ names: the pessimistic cell, dR_Lmax = {args.pessimistic_drl:g} ohm")
    for name, value in f.items():
        print(f"{name} = {fmt(value)}")
    for name, value in pf.items():
        if name not in ("eq10", "eq10_matches_margins"):
            print(f"pess_{name} = {fmt(value)}")
    if args.hand_only:
        if args.report:
            p.error("--report needs the ngspice sections: leave out --hand-only")
        return 0
    from .sections import spice_sections
    try:
        extra, sf = spice_sections()
    except Exception as err:                      # a section that cannot be made fails the run
        print(f"kulref.analysis: the ngspice sections failed: {err}", file=sys.stderr)
        return 1
    print("# ngspice sections: R_T of the access device, the BSEL table (bsel* names, pess_ for the "
          "pessimistic cell), the bitline (bl_ names), the error budget (budget<k>_ names)")
    for name, value in sf.items():
        print(f"{name} = {fmt(value)}")
    if args.report:
        command = "python3 -m kulref.analysis " + shlex.join(sys.argv[1:] if argv is None else argv)
        commit = git_commit(ignore=args.report)
        with open(args.report, "w") as fh:
            fh.write(report(cell, f, pf, args.pessimistic_drl, command.strip(), commit, extra))
        print(f"report = {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
