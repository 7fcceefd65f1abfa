#!/usr/bin/env python3
"""Write the column bench's CI-time stand-in (issue 9, review D4): benches/own/column_standin.sp.

    python3 scripts/column_standin.py                    # the committed deck: tt, 100 ps maximum step
    python3 scripts/column_standin.py --corner slow_hot --step 50p --out build/standin/x/deck.sp
    python3 scripts/column_standin.py --source rcs --step 1n --out benches/own/column_standin_rcs.sp

A timing stand-in, not a product cell: the blocks that are not built yet (read-current source,
sample/hold, divider, sense amplifier, sequencer) are ideal conductances and B-sources here. The
bitline is the customer's (architecture section 6.8): 16 explicit cells, each an MTJ over its own
sg13_hv_nmos, and the other 112 cells as one unselected access device with m = 112 behind one MTJ
scaled to 112 cells in parallel (or, with --unselected explicit, 112 instances of each). Every read
starts from power-down (second review C1); the sequence is architecture section 6.5. With --source rcs
the extracted read source (build/extracted/rcs.spice, from `signoff extract signoff/readpath.toml rcs`)
takes the place of the ideal I1 and I2 and their reference. Standard library only.
"""
import argparse
import os
import re
import shlex
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/own/column_standin.sp"
RCS_NETLIST = ROOT / "build/extracted/rcs.spice"
RCS_PINS = ["BL", "PD", "RD1", "RD2", "BSEL0", "BSEL1", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "VDD", "VSS"]
# RD1 of every read comes this long after PD starts to fall (the read source's start-up as built)
RCS_RD1_AFTER_PD = 150.0

# The three corners of signoff/readpath.limits.toml. beta is the BSEL code of the corner's temperature,
# in the mirror's units (beta_units of kulref/analysis/bsel_table.txt, the committed table), read below.
CORNERS = {
    "tt":        dict(lib="mos_tt", res="res_typ", temp=27,  vdd=3.3),
    "slow_hot":  dict(lib="mos_ss", res="res_wcs", temp=125, vdd=3.0),
    "fast_cold": dict(lib="mos_ff", res="res_bcs", temp=-40, vdd=3.6),
}


def bsel_beta(temp):
    """(code, beta_units) of the first band of the committed BSEL table that holds temp (C)."""
    sys.path.insert(0, str(ROOT))
    from kulref.analysis.bsel import load_table
    for code in load_table():
        if code.t_lo <= temp <= code.t_hi:
            return code.code, code.beta_units
    raise ValueError(f"{temp} C is in no band of the BSEL table")


def rcs_devices(path):
    """MOS devices of an extracted rcs netlist; refuses a missing file, a netlist without the rcs
    subcircuit, and one whose pins differ from RCS_PINS."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no extracted rcs (signoff extract signoff/readpath.toml rcs)")
    text = path.read_text()
    head = re.search(r"^\.subckt\s+rcs\s+(.*)$", text, re.M | re.I)
    if not head:
        raise ValueError(f"{path}: no .subckt rcs")
    pins = head.group(1).split()
    if [p.upper() for p in pins] != RCS_PINS:
        raise ValueError(f"{path}: rcs pins {' '.join(pins)}, expected {' '.join(RCS_PINS)}")
    if not re.search(r"^\.ends\b", text[head.end():], re.M | re.I):
        raise ValueError(f"{path}: .subckt rcs has no .ends")
    mos = len(re.findall(r"^x\S*\s.*\bsg13_hv_[np]mos\b", text, re.M | re.I))
    if mos == 0:
        raise ValueError(f"{path}: no sg13_hv MOS devices in rcs")
    return mos


def rcs_powerup():
    """Power-up (ns, PD low to EN) that puts RD1 RCS_RD1_AFTER_PD after PD starts to fall."""
    p = phases(0.0, 0.0)
    return RCS_RD1_AFTER_PD - (p["rd1"] - p["pd_fall"])


# The 16 explicit cells: (state, s). Both states at both ends of the spread (0.85 and 1.15), the rest
# fixed values inside it. State 1 is high (R_H 2500 ohm), 0 low (R_L 1220 ohm).
CELLS = [(1, 0.85), (0, 1.15), (1, 1.15), (0, 0.85), (1, 1.00), (0, 1.00), (0, 0.93), (1, 1.07),
         (1, 0.96), (0, 1.04), (0, 1.10), (1, 0.90), (1, 1.03), (0, 0.97), (1, 1.12), (0, 0.88)]

EDGE = 0.2     # ns, control edges
WLEDGE = 0.3   # ns, word-line edges


def phases(tpu, tpd):
    """Edge times in ns from a read's start (architecture section 6.5): PD falls 0.3 ns into the read,
    tpu ns of power-up from PD low to EN, and tpd ns from PD high to the end of the read."""
    en = 0.3 + EDGE + tpu
    p = dict(pd_fall=0.3, en=en, wl_rise=en + 0.5, rd1=en + 1.0, s1_open=en + 13.0, rd2=en + 14.0,
             lat=en + 26.0, rd2_off=en + 27.0, wl_fall=en + 27.5, end=en + 28.0, pd_rise=en + 28.5)
    p["period"] = p["pd_rise"] + EDGE + tpd
    return p


def pwl(name, node, pulses, level, period, reads, edge, start_high):
    """A PWL source: level during each read's pulses [(t_on, t_off)] (ns from the read's start);
    start_high: the signal is high between reads (then pulses are the low intervals)."""
    lo, hi = (level, 0.0) if start_high else (0.0, level)
    lines = []
    for k in range(reads):
        t0 = k * period
        seg = []
        for on, off in pulses(k):
            seg += [(t0 + on, lo), (t0 + on + edge, hi), (t0 + off, hi), (t0 + off + edge, lo)]
        lines.append(seg)
    out = [f"{name} {node} 0 PWL(0 {fmt(lo)}"]
    for seg in lines:
        if seg:
            out.append("+ " + " ".join(f"{t:.2f}n {fmt(v)}" for t, v in seg))
    out[-1] += ")"
    return "\n".join(out)


def fmt(v):
    return f"{v:g}"


def deck(corner="tt", step="0.1n", tpu=100.0, tpd=14.8, unselected="lumped", reads=16, tref="10n", clock="none", generated_by=None,
         source="ideal", rcs_include=None, rcs_mos=None, trim=16, method=None):
    c = CORNERS[corner]
    rcs = source == "rcs"
    method = method or ("gear" if rcs else "trap")
    if method not in ("trap", "gear"):
        raise ValueError(f"integration method {method}: trap or gear")
    if rcs and (rcs_include is None or rcs_mos is None):
        raise ValueError("--source rcs needs the extracted netlist's include path and device count")
    if not 0 <= trim <= 31:
        raise ValueError(f"trim code {trim} outside 0 to 31")
    code, beta = bsel_beta(c["temp"])
    beta = round(beta, 4)
    p = phases(tpu, tpd)
    T = p["period"]
    tstop = reads * T
    vdd = c["vdd"]
    cmd = generated_by or "python3 scripts/column_standin.py"
    L = []
    w = L.append
    w(f"* column_standin: CI-time stand-in of the column bench, {corner}, {step} maximum step (issue 9, review D4)")
    w(f"*")
    w(f"* GENERATED by `{cmd}` (scripts/column_standin.py); edit the script, not this file.")
    w(f"* A timing stand-in, not a product cell: ideal conductances and B-sources stand in for the blocks")
    if rcs:
        w(f"* that are not built yet (sample/hold, divider, sense amplifier, sequencer). The read-current source")
        w(f"* is the extracted rcs ({rcs_include}, {rcs_mos} MOS), RD1 {RCS_RD1_AFTER_PD:g} ns after PD falls.")
    else:
        w(f"* that are not built yet (read-current source, sample/hold, divider, sense amplifier, sequencer).")
    w(f"* The bitline and its cells are the customer's (architecture section 6.8): 16 explicit cells, each")
    w(f"* an MTJ (build/osdi/mtj.osdi) over its own sg13_hv_nmos (W 1.655 um, L 0.45 um, ng 1), gate = its")
    if unselected == "lumped":
        w(f"* word line, source VSS; the other 112 cells as ONE access device with m = 112 (word line low)")
        w(f"* behind one MTJ scaled to 112 low cells in parallel (scale 1/112, imax and ic x 112).")
    else:
        w(f"* word line, source VSS; the other 112 cells as 112 explicit MTJ + access device pairs (word lines")
        w(f"* low, low state, s = 1): the check of the lumped form and its cost.")
    w(f"* The read of \"A Nondestructive Self-Reference Scheme for Spin-Transfer Torque Random Access Memory")
    w(f"* (STT-RAM)\" (Section III-A, Fig. 5): I1 into BL, V_BL1 held on C1; I2 = beta I1, divided by alpha =")
    w(f"* 0.5 on a capacitive divider; compare. Every read starts from power-down (second review C1), with")
    w(f"* the phases of architecture section 6.5 (ns from each read's start):")
    if rcs:
        w(f"*   {p['pd_fall']:6.1f}  PD falls: power-up {tpu:g} ns, the read source starts; BLDIS, reset, SLT1 closed")
    else:
        w(f"*   {p['pd_fall']:6.1f}  PD falls: power-up {tpu:g} ns, reference settles (tau {tref}); BLDIS, reset, SLT1 closed")
    w(f"*   {p['en']:6.1f}  EN: BLDIS and reset released       {p['wl_rise']:6.1f}  WL of the selected cell rises")
    w(f"*   {p['rd1']:6.1f}  RD1: I1 into BL (read 1, 12 ns)      {p['s1_open']:6.1f}  SLT1 opens (hold on C1)")
    w(f"*   {p['rd2']:6.1f}  I1 off, I2 on, SLT2 closes (read 2)   {p['lat']:6.1f}  LAT (1 ns): DOUT = V_C1 > V_BO")
    w(f"*   {p['rd2_off']:6.1f}  I2 off, SLT2 opens                  {p['wl_fall']:6.1f}  WL falls")
    w(f"*   {p['end']:6.1f}  BLDIS, reset, SLT1 closed again     {p['pd_rise']:6.1f}  PD rises; power-down {tpd:g} ns")
    w(f"* {reads} reads of {T:g} ns: {tstop:g} ns in all. Control edges {EDGE:g} ns, word lines {WLEDGE:g} ns; the PWL")
    w(f"* corners are the transient's breakpoints.")
    if rcs:
        w(f"* Corner {corner}: {c['lib']}, {c['res']}, {c['temp']} C, VDD {vdd} V; BSEL code {code} (beta {beta} by design,")
        w(f"* kulref/analysis/bsel_table.txt), TRIM code {trim}.")
    else:
        w(f"* Corner {corner}: {c['lib']}, {c['temp']} C, VDD {vdd} V; beta {beta} (BSEL code {code} in the mirror's")
        w(f"* units, kulref/analysis/bsel_table.txt).")
    w(f"*")
    w(f"* Prints (name = value): read_errors (reads whose latched DOUT is wrong), state_flips, peak_cell_ua")
    w(f"* (largest |I| through any cell, whole run), worst_margin_mv (V_C1 - V_BO at LAT, signed towards the")
    w(f"* right answer, worst read), hold_error_mv (V_C1 at LAT - V_BL at the end of read 1, worst |.|),")
    w(f"* alpha_error_pct (V_BO / V_BL at LAT / 0.5 - 1, worst |.|), per read rNN_v_bl1, rNN_v_bl2 (V),")
    if rcs:
        w(f"* rNN_margin_mv, rNN_i1_ua, rNN_i2_ua (the source's current where V_BL1 and V_BL2 are read);")
        w(f"* beta_min, beta_max (I2 / I1 of a read); pd_pg_mv (VDD - V_PG) and pd_d_mv (V_D) inside the source as")
        w(f"* each PD falls, worst read; tranpoints, and ngspice's")
    else:
        w(f"* rNN_margin_mv; i2_settle_pct (reference's residue at RD1 of each read); tranpoints, and ngspice's")
    w(f"* own \"Transient analysis time = s\" (the sim time). Run with the kit's .spiceinit and the line")
    w(f"* osdi '<project>/build/osdi/mtj.osdi' beside the deck (scripts/time_standin.sh does).")
    w("")
    w(f".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib {c['lib']}")
    if rcs:
        w(f".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib {c['res']}")
        w(f".include {rcs_include}")
    if method == "gear":
        if rcs:
            w("* gear, because at a 1 ns step the trapezoidal rule rings point to point on BL behind the source's")
            w("* high-impedance output (+/-0.15 mV on V_BL, +/-25 uA in its current)")
        w(".options method=gear")
    w(f".temp {c['temp']}")
    if rcs:
        w(f".param vdd={vdd}")
        w(f".param c1=200f ct=350f cb=340f cp=10f cblx=23f")
    else:
        w(f".param vdd={vdd} beta={beta} i2=192u i1={{i2/beta}} tref={tref}")
        w(f".param c1=200f ct=350f cb=340f cp=10f cblx=70f")
    w(f".param gs1={{1/500}} gs2={{1/500}} gdis={{1/1k}} grst={{1/1k}} glat={{1/1k}} goff=1p")
    w("")
    w("* ---- the bitline: 16 explicit cells (state, s fixed) ----")
    for i, (x, s) in enumerate(CELLS, 1):
        tag = "h" if x else "l"
        w(f".model mtj{tag}{i:02d} mtj state0={x} rh=2500 rl=1220 drh=600 drl=10 imax=200u scale={s:.2f}")
    for i, (x, s) in enumerate(CELLS, 1):
        tag = "h" if x else "l"
        w(f"N{i} bl d{i} mtj{tag}{i:02d}")
        w(f"XA{i} d{i} wl{i} 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1")
    w("* ---- the other 112 cells, unselected (word line at VSS) ----")
    if unselected == "lumped":
        w(".model mtju mtj state0=0 rh=2500 rl=1220 drh=600 drl=10 imax={112*200u} ic={112*500u} scale={1/112}")
        w("NU bl du mtju")
        w("XAU du 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=112")
    else:
        w(".model mtju mtj state0=0 rh=2500 rl=1220 drh=600 drl=10 imax=200u")
        for j in range(1, 113):
            w(f"NU{j} bl du{j} mtju")
            w(f"XAU{j} du{j} 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1")
    if rcs:
        w("* wire (the 70 fF of the ideal deck less its 47 fF for the source, review D3); the source's own is extracted")
    else:
        w("* wire and the read source's output capacitance (about 25 fF and 47 fF, review D3)")
    w("Cblx bl 0 {cblx}")
    if clock == "analog":
        w("* the sequencer's clock as an analog source (500 MHz, 0.1 ns edges, through the whole run): every")
        w("* edge is a breakpoint of the transient (a timing case, not the plan)")
        w("Vclk clk 0 PULSE(0 {vdd} 1n 0.1n 0.1n 0.9n 2n)")
        w("Rclk clk clkl 1k")
        w("Cclk clkl 0 10f")
    elif clock == "digital":
        w("* the sequencer's clock in the event domain (XSPICE d_osc, 500 MHz, into a digital inverter): no")
        w("* analog breakpoints but the control pins' edges (a timing case, not the plan)")
        w("Vcntl cntl 0 0.5")
        w("Aosc cntl clkd osc500")
        w(".model osc500 d_osc(cntl_array=[0 1] freq_array=[500e6 500e6] duty_cycle=0.5 init_phase=0")
        w("+ rise_delay=1e-12 fall_delay=1e-12)")
        w("Ainv clkd clkb inv1")
        w(".model inv1 d_inverter(rise_delay=0.1n fall_delay=0.1n)")
    w("")
    if rcs:
        w("* ---- the read-current source: the extracted rcs; Vsrc carries its output current ----")
        w("Vdd vdd 0 {vdd}")
        bits = [code & 1, code >> 1] + [(trim >> b) & 1 for b in range(5)]
        for name, bit in zip(["bsel0", "bsel1", "trim0", "trim1", "trim2", "trim3", "trim4"], bits):
            w(f"V{name} {name} 0 {{vdd*{bit}}}")
        w("Xrcs bls pd rd1 rd2 bsel0 bsel1 trim0 trim1 trim2 trim3 trim4 vdd 0 rcs")
        w("Vsrc bls bl 0")
        w("")
    w("* ---- stand-ins for the blocks not built yet (ideal; THIS DECK ONLY) ----")
    if not rcs:
        w("* read-current source: a reference that settles from PD with tau tref; I1 and I2 steered into BL by")
        w("* RD1 and RD2 (0..1), fading within 50 mV of VDD - 0.3 V (compliance)")
        w("Bref refd 0 V = 1 - v(pd)")
        w("Rref refd ref 1k")
        w("Cref ref 0 {tref/1k}")
        w("Bi1 0 bl I = {i1} * v(ref) * v(rd1) * (0.5 + 0.5 * tanh(({vdd} - 0.3 - v(bl)) / 0.05))")
        w("Bi2 0 bl I = {i2} * v(ref) * v(rd2) * (0.5 + 0.5 * tanh(({vdd} - 0.3 - v(bl)) / 0.05))")
    w("* BLDIS: bitline to VSS, 1 kohm on")
    w("Bdis bl 0 I = v(bl) * ({gdis} * v(dis) + {goff})")
    w("* SLT1 (500 ohm) and the hold capacitor C1")
    w("Bs1 bl hold I = (v(bl) - v(hold)) * ({gs1} * v(s1) + {goff})")
    w("C1 hold 0 {c1}")
    w("* SLT2 (500 ohm) and the capacitive divider: C_t input to tap, C_b + C_p tap to VSS, alpha 0.5;")
    w("* reset switches (1 kohm) hold the input and the tap at VSS")
    w("Bs2 bl dtop I = (v(bl) - v(dtop)) * ({gs2} * v(s2) + {goff})")
    w("Ct dtop tap {ct}")
    w("Cb tap 0 {cb}")
    w("Cp tap 0 {cp}")
    w("Brt dtop 0 I = v(dtop) * ({grst} * v(rst) + {goff})")
    w("Brb tap 0 I = v(tap) * ({grst} * v(rst) + {goff})")
    w("* comparator and latch: DOUT (0..1) takes V_C1 > V_BO while LAT is high and holds it after")
    w("Bcmp cmp 0 V = 0.5 + 0.5 * tanh((v(hold) - v(tap)) / 1m)")
    w("Blat cmp dout I = (v(cmp) - v(dout)) * ({glat} * v(lat) + {goff})")
    w("Cdout dout 0 10f")
    w("")
    if rcs:
        w("* ---- stimulus: the sequencer's pins (0..1; PD, RD1, RD2 0..VDD) and the word lines (0..VDD), one PWL each ----")
    else:
        w("* ---- stimulus: the sequencer's pins (0..1) and the word lines (0..VDD), one PWL each ----")
    rng = range(reads)
    pin = vdd if rcs else 1.0
    sig = [
        ("Vpd", "pd", lambda k: [(p["pd_fall"], p["pd_rise"])], pin, EDGE, True),
        ("Vdis", "dis", lambda k: [(p["en"], p["end"])], 1.0, EDGE, True),
        ("Vrst", "rst", lambda k: [(p["en"], p["end"])], 1.0, EDGE, True),
        ("Vs1", "s1", lambda k: [(p["s1_open"], p["end"])], 1.0, EDGE, True),
        ("Vrd1", "rd1", lambda k: [(p["rd1"], p["rd2"])], pin, EDGE, False),
        ("Vrd2", "rd2", lambda k: [(p["rd2"], p["rd2_off"])], pin, EDGE, False),
        ("Vs2", "s2", lambda k: [(p["rd2"], p["rd2_off"])], 1.0, EDGE, False),
        ("Vlat", "lat", lambda k: [(p["lat"], p["rd2_off"])], 1.0, EDGE, False),
    ]
    # (signals that are high between reads are listed with their low intervals)
    for name, node, pulses, level, edge, high in sig:
        w(pwl(name, node, pulses, level, T, reads, edge, high))
    for i in range(1, len(CELLS) + 1):
        k = i - 1
        if k < reads:
            t0 = k * T
            seg = [(t0 + p["wl_rise"], 0.0), (t0 + p["wl_rise"] + WLEDGE, vdd),
                   (t0 + p["wl_fall"], vdd), (t0 + p["wl_fall"] + WLEDGE, 0.0)]
            w(f"Vwl{i} wl{i} 0 PWL(0 0 " + " ".join(f"{t:.2f}n {fmt(v)}" for t, v in seg) + ")")
        else:
            w(f"Vwl{i} wl{i} 0 0")
    w("")
    # ---- control ----
    w(".control")
    w("set num_threads=1")
    sv = ["v(bl)", "v(hold)", "v(tap)", "v(dout)", "i(vsrc) v(xrcs.pg) v(xrcs.d)" if rcs else "v(ref)"]
    sv += [f"@n{i}[imtj]" for i in range(1, len(CELLS) + 1)] + [f"@n{i}[flipped]" for i in range(1, len(CELLS) + 1)]
    w("save " + " ".join(sv[:5]))
    w("save " + " ".join(sv[5:5 + len(CELLS)]))
    w("save " + " ".join(sv[5 + len(CELLS):]))
    if unselected == "lumped":
        w("save @nu[imtj] @nu[flipped]")
    tstep = step
    w(f"tran {tstep} {tstop:g}n 0 {step}")
    w("rusage trantime tranpoints traniter")
    w("let tranpoints = length(time)")
    w("* per read: V_BL at the end of read 1 and at LAT, V_C1 and V_BO at LAT, DOUT after LAT, reference at RD1")
    w("let errors = 0")
    w("let worst = 1")
    w("let hold_worst = 0")
    w("let alpha_worst = 0")
    if rcs:
        w("let beta_lo = 1e9")
        w("let beta_hi = 0")
        w("let pg_worst = 0")
        w("let d_worst = 0")
    else:
        w("let settle_worst = 0")
    for k in rng:
        t0 = k * T
        x, s = CELLS[k]
        n = f"{k + 1:02d}"
        w(f"* read {k + 1}: cell {k + 1}, {'high' if x else 'low'}, s {s:.2f}")
        w(f"meas tran r{n}_bl1 find v(bl) at={t0 + p['s1_open'] - 0.01:.2f}n")
        w(f"meas tran r{n}_bl2 find v(bl) at={t0 + p['lat'] - 0.01:.2f}n")
        w(f"meas tran r{n}_c1 find v(hold) at={t0 + p['lat'] - 0.01:.2f}n")
        w(f"meas tran r{n}_bo find v(tap) at={t0 + p['lat'] - 0.01:.2f}n")
        w(f"meas tran r{n}_do find v(dout) at={t0 + p['end']:.2f}n")
        if rcs:
            w(f"meas tran r{n}_i1 find i(vsrc) at={t0 + p['s1_open'] - 0.01:.2f}n")
            w(f"meas tran r{n}_i2 find i(vsrc) at={t0 + p['lat'] - 0.01:.2f}n")
            w(f"meas tran r{n}_pg find v(xrcs.pg) at={t0 + p['pd_fall']:.2f}n")
            w(f"meas tran r{n}_d find v(xrcs.d) at={t0 + p['pd_fall']:.2f}n")
        else:
            w(f"meas tran r{n}_ref find v(ref) at={t0 + p['rd1']:.2f}n")
        sign = "" if x else "-"
        want = "1" if x else "0"
        w(f"let r{n}_margin_mv = {sign}(r{n}_c1 - r{n}_bo) * 1e3")
        w(f"let errors = errors + ((r{n}_do gt 0.5) ne {want})")
        w(f"let worst = min(worst, r{n}_margin_mv / 1e3)")
        w(f"let hold_worst = max(hold_worst, abs(r{n}_c1 - r{n}_bl1))")
        w(f"let alpha_worst = max(alpha_worst, abs(r{n}_bo / r{n}_bl2 / 0.5 - 1))")
        if rcs:
            w(f"let r{n}_i1_ua = r{n}_i1 * 1e6")
            w(f"let r{n}_i2_ua = r{n}_i2 * 1e6")
            w(f"let beta_lo = min(beta_lo, r{n}_i2 / r{n}_i1)")
            w(f"let beta_hi = max(beta_hi, r{n}_i2 / r{n}_i1)")
            w(f"let pg_worst = max(pg_worst, {vdd} - r{n}_pg)")
            w(f"let d_worst = max(d_worst, r{n}_d)")
        else:
            w(f"let settle_worst = max(settle_worst, 1 - r{n}_ref)")
    cells = range(1, len(CELLS) + 1)
    w("* the whole run: peak cell current, state flips")
    w("let ipk = 0")
    w("let flips = 0")
    for i in cells:
        w(f"let ipk = max(ipk, vecmax(abs(@n{i}[imtj])))")
        w(f"let flips = flips + vecmax(@n{i}[flipped])")
    if unselected == "lumped":
        w("let ipk_unsel_ua = vecmax(abs(@nu[imtj])) / 112 * 1e6")
    w("let read_errors = errors")
    w("let state_flips = flips")
    w("let peak_cell_ua = ipk * 1e6")
    w("let worst_margin_mv = worst * 1e3")
    w("let hold_error_mv = hold_worst * 1e3")
    w("let alpha_error_pct = alpha_worst * 100")
    if rcs:
        w("let beta_min = beta_lo")
        w("let beta_max = beta_hi")
        w("let pd_pg_mv = pg_worst * 1e3")
        w("let pd_d_mv = d_worst * 1e3")
        names = ["beta_min", "beta_max", "pd_pg_mv", "pd_d_mv"]
    else:
        w("let i2_settle_pct = settle_worst * 100")
        names = ["i2_settle_pct"]
    for name in ["read_errors", "state_flips", "peak_cell_ua", "worst_margin_mv", "hold_error_mv",
                 "alpha_error_pct"] + names + ["tranpoints"]:
        w(f'echo "{name} = $&{name}"')
    if unselected == "lumped":
        w('echo "peak_unselected_ua = $&ipk_unsel_ua"')
    for k in rng:
        n = f"{k + 1:02d}"
        w(f'echo "r{n}_v_bl1 = $&r{n}_bl1"')
        w(f'echo "r{n}_v_bl2 = $&r{n}_bl2"')
        w(f'echo "r{n}_margin_mv = $&r{n}_margin_mv"')
        if rcs:
            w(f'echo "r{n}_i1_ua = $&r{n}_i1_ua"')
            w(f'echo "r{n}_i2_ua = $&r{n}_i2_ua"')
    w(".endc")
    w(".end")
    return "\n".join(L) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--step", default="0.1n", help="maximum (and print) step of the transient, e.g. 50p, 0.1n, 0.2n")
    ap.add_argument("--powerup", type=float, default=None,
                    help=f"ns of power-up before EN (default 100, or {rcs_powerup():g} with --source rcs: RD1 {RCS_RD1_AFTER_PD:g} ns after PD falls)")
    ap.add_argument("--powerdown", type=float, default=14.8, help="ns of power-down after PD rises (default 14.8)")
    ap.add_argument("--unselected", default="lumped", choices=["lumped", "explicit"])
    ap.add_argument("--reads", type=int, default=16)
    ap.add_argument("--clock", default="none", choices=["none", "analog", "digital"],
                    help="add a 500 MHz sequencer clock: an analog PULSE source, or an XSPICE event-domain one")
    ap.add_argument("--tref", default="10n", help="time constant of the stand-in reference's start-up (default 10n)")
    ap.add_argument("--source", default="ideal", choices=["ideal", "rcs"],
                    help="the read-current source: ideal I1 and I2, or the extracted rcs")
    ap.add_argument("--netlist", default=str(RCS_NETLIST.relative_to(ROOT)), help="the extracted rcs, for --source rcs")
    ap.add_argument("--trim", type=int, default=16, help="TRIM<4:0> code of the rcs (default 16)")
    ap.add_argument("--method", choices=["trap", "gear"], default=None,
                    help="integration method (default gear with --source rcs, else ngspice's trap)")
    ap.add_argument("--out", default=str(DECK.relative_to(ROOT)))
    a = ap.parse_args()
    argv = " ".join(shlex.quote(x) for x in sys.argv[1:])
    cmd = "python3 scripts/column_standin.py" + (f" {argv}" if argv else "")
    out = ROOT / a.out if not Path(a.out).is_absolute() else Path(a.out)
    if a.powerup is None:
        a.powerup = rcs_powerup() if a.source == "rcs" else 100.0
    include = mos = None
    if a.source == "rcs":
        netlist = ROOT / a.netlist if not Path(a.netlist).is_absolute() else Path(a.netlist)
        try:
            mos = rcs_devices(netlist)
        except (OSError, ValueError) as err:
            sys.exit(f"column_standin: {err}")
        include = os.path.relpath(netlist.resolve(), out.parent.resolve())
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(deck(a.corner, a.step, a.powerup, a.powerdown, a.unselected, a.reads, a.tref, a.clock, cmd,
                        a.source, include, mos, a.trim, a.method))
    print(out)


if __name__ == "__main__":
    main()
