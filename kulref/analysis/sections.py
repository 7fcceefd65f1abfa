"""The sections of docs/analysis.md that need ngspice: R_T of the access device over corners, the
BSEL table of both cells in beta and in the mirror's units, the bitline and the read-time budget,
the error budget of each band and the divider study. Called by `python3 -m kulref.analysis --report FILE`.
"""

from . import access, bsel, budget

SPEC_CORNERS = (("tt", "tt", 27, 3.3), ("slow_hot", "ss", 125, 3.0), ("fast_cold", "ff", -40, 3.6))
PLAN_RT = {"tt": "917 at I2, rise 25", "slow_hot": "1452 / 1546 at I1 / I2, rise 94",
           "fast_cold": "658 at I2"}


def rt_section(tables):
    out = [
        "",
        "## 2. The access device over corners",
        "",
        f"Access device: {access.DEVICE}. R_T = V_DS / I from benches/own/rt_access.sp, one ngspice run "
        "for each MOS corner of cornerMOShv.lib (kulref/analysis/access.py): temperature -40 to 125 C "
        "in 5 C steps and 27 C, VDD 3.0 / 3.3 / 3.6 V, I 60 to 220 uA in 2 uA steps. One run a corner, "
        "no mismatch.",
        "",
        "The specification's corners, at I1 = 93 uA and I2 = 192 uA (the window's target):",
        "",
        "| corner | MOS, T, VDD | R_T at I1 (ohm) | R_T at I2 (ohm) | rise I1 to I2 (ohm) | R_T at 200 uA (ohm) | the plan (architecture section 3, point 2) |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, mos, t, v in SPEC_CORNERS:
        tab = tables[mos]
        r1, r2, r200 = (float(tab.rt(t, v, i)) for i in (93e-6, 192e-6, 200e-6))
        out.append(f"| {name} | mos_{mos}, {t} C, {v:.1f} V | {r1:.1f} | {r2:.1f} | {r2 - r1:+.1f} | "
                   f"{r200:.1f} | {PLAN_RT[name]} |")
    ss = tables["ss"]
    lo, hi = float(ss.rt(125, 3.0, 96e-6)), float(ss.rt(125, 3.0, 200e-6))
    out += [
        "",
        f"The plan's slow_hot figures (1452 / 1546 ohm) are {(1452 / lo - 1) * 100:.1f} and "
        f"{(1546 / hi - 1) * 100:.1f} % above this deck's ({lo:.1f} ohm at 96 uA, {hi:.1f} ohm at "
        "200 uA); the plan names no deck for them, so this deck's figures are used.",
        "",
        "R_T at I2 = 192 uA (ohm), every MOS corner and supply:",
        "",
        "| MOS | VDD (V) | -40 C | 0 C | 27 C | 85 C | 125 C | rise I1 to I2 at 125 C |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for mos in access.CORNERS:
        for v in access.VDDS:
            tab = tables[mos]
            cells = " | ".join(f"{float(tab.rt(t, v, 192e-6)):.1f}" for t in (-40, 0, 27, 85, 125))
            rise = float(tab.rt(125, v, 192e-6) - tab.rt(125, v, 93e-6))
            out.append(f"| mos_{mos} | {v:.1f} | {cells} | {rise:+.1f} |")
    return out


def where(w):
    return (f"{w.state}, mos_{w.corner}, {w.temp:g} C, {w.vdd:.1f} V, s {w.scale:.2f}, "
            f"I2 {w.i2 * 1e6:.1f} uA")


def bsel_rows(cell, grid, bands, plan):
    out = ["| code | band (C) | beta | worst (mV) | where (state, MOS, T, VDD, s, I2) | "
           "used 5 C past its edges (mV) | units 28 : n1 + m/16 | beta of the units | quantisation | "
           "cost (mV) | whole units 28 : n1 (cost, mV) |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    for band, p in zip(bands[:bsel.N_CODES], plan):
        nf, m, bf, ef, cf = p["fractional"]
        n1, bw, ew, cw = p["whole"]
        w5 = bsel.outside_band(cell, grid, band)
        out.append(f"| {band.code} | {band.t_lo:g} to {band.t_hi:g} | {band.beta:.4f} | "
                   f"{band.worst.margin * 1e3:.2f} | {where(band.worst)} | {w5.margin * 1e3:.2f} | "
                   f"28 : {nf} + {m}/16 | {bf:.4f} | {ef:+.3f} % | {cf:.2f} | 28 : {n1} ({cw:.2f}) |")
    s = bands[bsel.N_CODES]
    out.append(f"| one beta for all | -40 to 125 | {s.beta:.4f} | {s.worst.margin * 1e3:.2f} | "
               f"{where(s.worst)} | | | | | | |")
    return out


def bsel_section(tables):
    out = [
        "",
        "## 3. The BSEL table",
        "",
        "Command: `python3 -m kulref.analysis.bsel` (prints `name = value`; `--write` writes the "
        "committed table kulref/analysis/bsel_table.txt, which tests/test_bsel.py regenerates and "
        "compares). For each band, edges included, the beta that maximises the worst of SM1 and SM0 "
        "over the band's temperatures (5 C grid and 27 C), the MOS corners tt ss ff sf fs, VDD 3.0 / "
        "3.3 / 3.6 V, s 0.85 and 1.15 (the margins are linear in s) and I2 0.92 to 1.00 I_max (17 "
        "points), with R_T(I1) and R_T(I2) of section 2 (architecture section 3, points 3 and 4). The "
        "four bands' edges are chosen on the grid so that the bands' worst margins, sorted, are as "
        "large as possible, the least first. 'Used 5 C past its edges': the code's worst margin over "
        "its band widened by one grid step each side, what a temperature sensor 5 C off costs. The hold "
        "error's fixed part (docs/sh.md) is not in these margins; docs/wholeread.md gives the whole "
        "read's margins with it.",
        "",
    ]
    results, figures = {}, {}
    for name, cell in bsel.CELLS.items():
        bands, grid, plan = bsel.compute(cell, tables)
        results[name] = (bands, grid, plan)
        figures.update(bsel.figures(cell, grid, bands, plan, "" if name == "design" else "pess_"))
        title = ("The design's cell (dR_Lmax = 10 ohm)" if name == "design"
                 else "The pessimistic cell (dR_Lmax = 100 ohm)")
        out += [f"### {title}", ""] + bsel_rows(cell, grid, bands, plan)
        more = bsel.more_units(bands[:bsel.N_CODES], n2_to=1000)
        whole = [abs(p["whole"][2]) for p in plan]
        quant = max(abs(p["fractional"][3]) for p in plan)
        out += ["", "Whole units cannot reach the steps: with the I2 group of 28 units the I1 group is "
                f"13 or 14 units (beta 2.154 or 2.000), {min(whole):.1f} to {max(whole):.1f} % off the "
                "codes (cost in the last column). "
                "Whole units alone bring every code within 0.12 % of its beta only at " +
                (f"{more[0]} units for I2 ({', '.join(map(str, more[1]))} for I1)" if more
                 else "no I2 group up to 1000 units") +
                ". The unit plan is therefore 28 whole units for I2 and, for I1, 13 whole units and m "
                "sub-units of 1/16 of a unit (same L, a sixteenth of the current; a sub-unit's own "
                "systematic error of a few % is about 0.02 % of I1, and its mismatch weighs 1/16), "
                f"m set by BSEL: quantisation at most 1/32 of a unit, here {quant:.3f} % of beta at most.", ""]
    dw = [b.worst.margin * 1e3 for b in results["design"][0][:bsel.N_CODES]]
    pw = [b.worst.margin * 1e3 for b in results["pessimistic"][0][:bsel.N_CODES]]
    gain = [d - q for d, q in zip(dw, pw)]
    out += [
        "The architecture's *hand* BSEL table was computed for the pessimistic cell at four single "
        "temperatures (-40 C: 2.124, 5.8 mV; 27 C: 2.102, 5.5 mV; 85 C: 2.081, 5.1 mV; 125 C: 2.067, "
        "4.6 mV; one beta for all 2.079, 2.4 mV) with R_T from its own sweep. This table's bands "
        "include their edges, its edges are chosen, and its R_T is about 3 % lower at slow_hot "
        f"(section 2), so its figures differ: the pessimistic cell's four bands hold {min(pw):.2f} to "
        f"{max(pw):.2f} mV and one beta {results['pessimistic'][0][bsel.N_CODES].worst.margin * 1e3:.2f} mV. "
        f"The design's cell gains {min(gain):.1f} to {max(gain):.1f} mV a band over the pessimistic "
        "cell, not the plan's 3 mV.",
    ]
    return out, results["design"], figures


def budget_rows(cell, grid, bands, plan, residue=None):
    """[(band, beta, residue %, Budget)] for the four codes at the betas of the mirror's units."""
    rows = []
    for band, p in zip(bands[:bsel.N_CODES], plan):
        beta = p["fractional"][2]
        pct = budget.SETTLE_PCT if residue is None else max(residue[band.code])
        # each state's worst condition has its own sensitivities: the smaller remainder counts
        b = min((budget.band_budget(cell, grid, bsel.margin_at_beta(cell, grid, band, beta, (state,)),
                                    beta, band.t_hi, settle_pct=pct) for state in ("high", "low")),
                key=lambda x: x.left_mv)
        rows.append((band, beta, pct, b))
    return rows


def budget_section(rows, residue_measured=True):
    out = [
        "",
        "## 5. The error budget of each band",
        "",
        "Architecture section 7, for the design's cell at each code's beta in the mirror's units (the "
        "table of section 3). Worst nominal margin: the band's worst over all its conditions at that "
        "beta (systematic shifts inside). Random terms at their design targets, 3 sigma, turned into "
        "mV with the sensitivities at the worst condition of each state (kulref/analysis/budget.py); "
        "the state with the smaller remainder is shown: beta 0.7 %, alpha 0.3 %, SA offset 1.5 mV, "
        "hold-switch injection's varying part 0.3 mV, kT/C on C1 = 200 fF at the band's upper edge "
        "(3 sigma), I2 trim step and drift 1 % (counted although the worst nominal margin already "
        "spans I2 over its whole window, as the plan's table does). Settling residue: one-signed, "
        "subtracted whole: " + (
            "what the slowest cell leaves at the sequencer's phase ends with the code's beta (section "
            "4.5), the larger of read 1 and read 2 over the three corners, in %" if residue_measured
            else "the design target, 0.1 %") +
        " of V_BL1 on C1 for the high state, of alpha V_BL2 on the tap for the low state. Printed by "
        "`python3 -m kulref.analysis` as budget<k>_* lines. The hold error's fixed part (docs/sh.md) "
        "is not in these margins; docs/wholeread.md gives the whole read's margins with it.",
        "",
        "| code | band (C) | beta | worst nominal of the state shown (mV), state | beta (mV) | alpha (mV) | "
        "SA offset (mV) | hold (mV) | kT/C (mV) | I2 (mV) | RSS (mV) | settling residue (%, mV) | left (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    short = []
    for band, beta, pct, b in rows:
        out.append(f"| {band.code} | {band.t_lo:g} to {band.t_hi:g} | {beta:.4f} | {b.worst_mv:.2f}, "
                   f"{b.state} | {b.beta_mv:.2f} | {b.alpha_mv:.2f} | {b.offset_mv:.2f} | {b.hold_mv:.2f} | "
                   f"{b.ktc_mv:.2f} | {b.i2_mv:.2f} | {b.rss_mv:.2f} | {pct:.3f}, {b.settle_mv:.2f} | "
                   f"{b.left_mv:+.2f} |")
        if b.left_mv <= 0:
            short.append((band.code, b.left_mv))
    out.append("")
    if short:
        out.append("Short: " + "; ".join(f"code {c} by {-x:.2f} mV" for c, x in short) +
                   ". The levers of architecture section 7: a per-die beta trim at 27 C (about 1 mV), "
                   "a larger I_max window from a better reference.")
    else:
        out.append("Every band keeps a positive remainder after the random terms (RSS) and the "
                   "one-signed settling residue. The remainder is what the column test (architecture "
                   "section 8.3, 40 mismatch samples at three corners) has to spend on everything "
                   "this budget does not hold: the blocks' real errors once they are built.")
    return out


def budget_figures(rows):
    f = {}
    for band, beta, pct, b in rows:
        k = band.code
        f[f"budget{k}_beta_units"] = beta
        f[f"budget{k}_worst_mv"] = b.worst_mv
        f[f"budget{k}_state"] = b.state
        f[f"budget{k}_rss_mv"] = b.rss_mv
        f[f"budget{k}_settle_pct"] = pct
        f[f"budget{k}_settle_mv"] = b.settle_mv
        f[f"budget{k}_left_mv"] = b.left_mv
    return f


def spice_sections():
    """(sections 2 to 6 of docs/analysis.md as one string, {name: value} of the bitline, the budget
    and the divider study as `python3 -m kulref.analysis` prints them). Runs the R_T sweep, the
    bitline's decks and the divider's."""
    from . import bitline, divider
    tables = access.sweep_corners()
    out = rt_section(tables)
    text, (bands, grid, plan), figures = bsel_section(tables)
    out += text
    bl_text, residue, blf = bitline.report_section(bands=bands[:bsel.N_CODES], plan=plan, rt_tables=tables)
    out += bl_text
    rows = budget_rows(bsel.DESIGN, grid, bands, plan, residue)
    out += budget_section(rows)
    div_text, divf = divider.report_section(rt_tables=tables, budget_rows=rows)
    out += div_text
    figures.update({f"bl_{k}" if not k.startswith("bl_") else k: v for k, v in blf.items()})
    figures.update(budget_figures(rows))
    figures.update({f"div_{k}": v for k, v in divf.items()})
    return "\n".join(out) + "\n", figures
