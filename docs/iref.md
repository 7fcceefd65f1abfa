# iref: the read current's reference

Cell `iref` (cells/iref/iref.spice, cells/iref/layout.py): a trimmed current sink of 27.43 uA into the read
source's input group; the read source mirrors it 4 : 28 into I2, so I2 = 7 x IOUT = 192 uA at the trim
target (architecture section 6.1). Devices: sg13_hv_nmos, sg13_hv_pmos, rppd, rhigh only.

| pin | direction | what |
|---|---|---|
| IOUT | sink | the reference current, into the read source's diode-connected input group (cascoded; holds from VDD - 1.45 V up) |
| PD | in, 3.3 V logic | high: power-down, no path from VDD to VSS, IOUT open |
| TRIM4..TRIM0 | in, 3.3 V logic | the die's trim code, found once at 27 C, 3.3 V |
| VDD, VSS | supply | 3.0 to 3.6 V; VSS is the substrate |

## Topology

A Vgs/R reference. MN1's gate-source voltage stands across R = RH (2 rhigh units of 2 um x 3.5 um) + RP
(8 rppd units of 1 um x 9.4 um), held there by the follower MN2, and the cascoded PMOS mirror MP2 : MP1 =
8 : 2 returns I_R / 4 to MN1, which closes the loop. MN1 runs near its zero-temperature-coefficient
point, where Vgs1 falls slowly with temperature, and R falls with it by the mix of rhigh (tc1 -2300 ppm/K)
and rppd (tc1 +170 ppm/K). The rhigh share, about 20 % of R, was set by simulation for the least drift
over -40 to 125 C at five MOS corners (design record, attempt 5).

| part | devices | why |
|---|---|---|
| core | MN1 (4 units of W 1 um, L 2 um), follower MN2, R = RH + RP | Vgs/R near MN1's zero-TC point; MN1's drain held at Vgs1 + Vgs2 by the loop |
| mirror | MP2 8, MP1 2, MP3 4 units of W 3 um, L 2 um, each cascoded by the same units (MP2C, MP1C, MP3C) | supply rejection; the cascode gate PC lies one resistor drop (RB, 3 rppd units, about 0.35 V) below PB, so it needs no bias branch and follows PB at once |
| output | a base of 10 units beside MN1 on NG (10/16 I_R); MP3 feeds I_R / 2 into the 44-unit diode MDD (units of W 0.4 um, L 4 um) on NGD, whose units the trim bits switch | bit k is 2^k units, so a code step is I_R / 88: IOUT = I_R x (10/16 + code / 88) through the cascode MNC (gate on ND). A bit's units have their gates on NGD (bit on) or on VSS (bit off), so no switch carries the current |
| start-up | MPS (weak), MNS, MST, MSTD, MPX, MPST | ST is held at VDD through power-down (MPST); when PD falls, MST (its drain on VDD through MPX, which PD opens) lifts ND and MSTD lifts NGD at once; ND turns on MN2 and the mirror follows; once NG passes MNS's threshold, MNS pulls ST low against MPS and the start-up is off |
| power-down | MPD1, MND1, MND2, MND4, MPX, MPST | PB to VDD, NG, ND and NGD to VSS, ST to VDD with MST's drain open and MPS off: no path from VDD to VSS; every output unit's gate at VSS, IOUT open |

BSEL does not step the reference: the nominal drift (table below) is small against the window, so no
band step is used.

## Layout

cells/iref/layout.py draws the matched parts as kulref's matched arrays (end dummies, a dummy row below
and above, tap strips, a guard ring) and the logic as logic rows (kulref/logic.py: devices abutted where
a source or drain net allows, one tap strip, no dummies):

| block | devices | unit (W x L, um) | kind |
|---|---|---|---|
| A | MP2 8, MP1 2, MP3 4 (row 1) and their cascodes above each (row 2) | pmos 3 x 2 | matched array, 2 x 14, ntap ring on VDD; the mirror row common-centroid |
| B | XMIP, XMTP0..4, XMPD1, XMPX, XMPST (pmos 1 x 0.5) and XMPS (pmos 0.3 x 4) | | pmos logic row, tap on VDD |
| D | MN1 4, XMB 10 | nmos 1 x 2 | matched array, 2 x 7, common-centroid, ptap ring on VSS |
| E | XMDD 44, XMB0..4 (1, 2, 4, 8, 16) | nmos 0.4 x 4 | matched array, 3 x 25, common-centroid |
| F | MN2 8, XMNC 4, XMNS 6, XMST 3 | nmos 2 x 1 | array, 3 x 7, common-centroid |
| G | each bit's inverter, reset and switch (XMTNk, XMRk, XMSk, sharing T_kB and G_k), then XMIN, XMND1, XMND2, XMND4, XMSTD | nmos 0.5 x 0.5 | nmos logic row, tap on VSS |
| RP, RB, RH | RP 8 units NX to VSS, RB 3 units PB to PC, RH 2 units NG to NX | rppd 1 x 9.4, rhigh 2 x 3.5 | resistor strings with end dummies |

G, E and F stand below a Metal4 routing channel (kulref/block.py), tops aligned; B, A, D, RB, RH and RP
above it, bottoms aligned; 3 um between blocks. The primitives are flattened into iref without their
labels, and the ports IOUT, PD, TRIM0..4, VDD and VSS are pinned on Metal4 at the blocks' left edge,
where cells/rcs/layout.py's place_block() picks them up (a logic row pins every net on its trunks at
its right end, so the channel's left end is set there explicitly). The logic rows took iref from 388 to
310 MOS devices in the extraction (`signoff extract signoff/readpath.toml iref`) and from 26,193 to
22,096 um^2.

## The trim: range and step

IOUT = I_R x (10/16 + code / 88): the base gives 10/16 I_R, and each bit unit carries I_R / 88 (MP3
feeds I_R / 2 into the 44-unit diode MDD).

| code | IOUT / I_R | against code 16, hand | against code 16, tt (32 codes solved, schematic, no mismatch) | step to the next code, of its own value, hand |
|---|---|---|---|---|
| 0 | 0.625 | -22.5 % | -23.2 % | 1.82 % |
| 16 | 0.807 | 0 | 0 | 1.41 % |
| 31 | 0.977 | +21.1 % | +21.7 % | (last) |

The largest nominal step is the first one, 1.82 % by hand and 1.89 % in ngspice (tt). With the kit's
mismatch the step from code 15 to 16 (the 16 units of bit 4 against the 15 of bits 0 to 3) grows: in
the `.ci/run` of 2531fd0 (Results below) the largest step is 1.78 % to 2.24 % over 40 samples at each of
five corners, and over 2 % in 96 of the 200 samples (81 on the first layout, runs of fd313f3): the
largest step is **unmet**, and printed by the stretch row
iref_trim_step_max. Units that match better are longer and slower: the bits' line NGD must settle within
the start-up's 100 ns, and its time constant grows as the unit's length squared, while the mismatch falls
only as the length. The code never steps the wrong way (least step 0.94 % in those 200 samples; row
iref_trim_monotonic). What the step is for, the error left after the trim, is gated by iref_trim_error
(+/-1 %).

The specification asks for at least -30 % to +40 % in steps of 2 % or less with 5 bits; that is out of
reach by arithmetic, whatever the circuit: 5 bits give 31 steps, and 31 steps of 2 % of the target span
62 % of it, not the 70 % asked; with steps of 2 % of each code's own value the span is 1.02^31 = 1.85 : 1
against the 2.0 : 1 (0.7 to 1.4) asked. This design keeps the step near 1.4 % (the trimmed error is half
a step) and spans -22.5 % to +21.1 %. The plan's -30 %/+40 % was set for the plain (VDD - V_SG)/R
source's -26 %/+33 % spread over the corners (design review R4); this reference's untrimmed code-16
output spreads -7.3 % (slow_hot, 25.47 uA) to +8.2 % (fast_cold, 29.71 uA) about tt's 27.47 uA (the 32 codes
solved at each corner's own supply and temperature, schematic, no mismatch), and the codes that the 200
trims of the run below found (40 samples at each of five corners, extracted) lie between 8 and 26: 8
codes of room at the bottom and 5 at the top. The shortfall stays on signoff/pending under brief:block:read_current_source.

### How the bench trims

The iref bench solves six codes at 27 C, 3.3 V: the base (code 0) and each bit alone (codes 1, 2, 4, 8
and 16). Every other code is taken as their sum, I(c) = I(0) + the sum over the set bits of
(I(2^k) - I(0)). The trim is the code whose sum lies nearest 192 uA / 7 = 27.428571 uA, and the steps and
the span come from the 32 sums. We then solve the chosen code and its neighbour on the other side of the
target, and hold the nearer of the two. The four extremes are one 2-D sweep at the held code
(`dc vdd 3.0 3.6 0.6 temp -40 125 165`), and a second one at code 16 gives the untrimmed spread (below).
The corner's own supply and temperature are solved last. They are read before the first solution (the
temperature option that signoff's `.temp` sets, and the supply source's value), and printed from the
last one.

The sum is not exact. The bits' units share the node NC below the cascode MNC, and NC falls as the
current rises (0.865 V at code 0, 0.815 V at code 31, tt, no mismatch), so a bit solved alone sees a
little more drain voltage than it does beside the others. We take this to be why the sum runs high, by
an amount that grows with the number of set bits. A test (tests/test_iref.py)
holds it against all 32 codes solved, on the schematic with the kit's mismatch (seed 1), at 27 C, 3.3 V,
within a tenth of the least step of that solve:

| corner | worst error of the sum (code 31) | bound | trim code, sums and full solve |
|---|---|---|---|
| tt | 0.050 % | 0.109 % | 16, 16 |
| ss, res wcs | 0.047 % | 0.109 % | 21, 21 |
| ff, res bcs | 0.053 % | 0.109 % | 10, 10 |
| sf | 0.048 % | 0.109 % | 14, 14 |
| fs | 0.051 % | 0.108 % | 18, 18 |

Near a tie the bias can still move the nearest code. In 120 samples of the extracted layout (below) it
moved one (slow_hot, sample 23, code 23 solved against 22 from the sums, trim errors +0.65 % and -0.67 %),
which is why the neighbour is solved as well. The bias also lowers the step into code 16, the largest,
by up to 0.016 percentage points, and the least step by as much.

The six are fresh operating points from the .nodeset and not a `dc` sweep of a bit index. Their points
agree with fresh solutions to 2.4e-9, but each took about 120 Newton iterations against 49 for a fresh
solution, because the trim inputs' inverters flip between points (687 iterations for the six against
294, extracted netlist, tt). The 2-D sweep of the extremes takes 47 iterations for all four points.
A run now takes 535 iterations in all against 2,181 for the bench that solved every code.

### The trim's range against the untrimmed spread

Architecture section 6.1 asks for a range that covers the reference's untrimmed spread (every corner,
supply and temperature extreme, and mismatch sample) with at least twice that spread on each side
(design review, finding P1). The bench measures this in each run, which is one die at one corner:

| figure | definition |
|---|---|
| d_k | I2-equivalent at code 16 over 192 uA, less 1, at 27 C, 3.3 V and at the four extremes (`untrim_27_3v3_pct`, `untrim_cold_3v0_pct` ...) |
| untrim_lo_pct, untrim_hi_pct | the least and greatest d_k |
| range_up_pct | I(31) / I(16) - 1 at 27 C, 3.3 V (equal to span_hi_pct) |
| range_down_pct | 1 - I(0) / I(16) at 27 C, 3.3 V (minus span_lo_pct) |
| trim_room_pct | the lesser of range_up_pct - 2 max(0, -untrim_lo_pct) and range_down_pct - 2 max(0, untrim_hi_pct) |

Every figure is in percent. The row iref_trim_range asks for trim_room_pct of at least 0 in each of 40
samples at five corners. It is a stretch row, printed in every run and gating nothing: a failing gated
row needs a row of its own on signoff/pending, which the locked list does not hold, so the shortfall
stands under brief:block:read_current_source there. A die whose code 16 is 4 % low at its worst point needs 8 % of range above
code 16, for example.

The design misses it. In the `.ci/run` of 2531fd0 (the layout with logic rows, Results below) the range
is 21.1 % to 22.7 % up and 22.4 % to 24.3 % down, but with mismatch the untrimmed output spreads much
further than the nominal -7.3 % / +8.2 %:

| corner | untrimmed d_k, least / greatest | trim_room_pct, least / greatest | samples below 0 (side) |
|---|---|---|---|
| tt | -6.79 / +3.01 % | 8.64 / 20.58 % | 0 |
| slow_hot | -14.02 / -4.56 % | -5.80 / 8.11 % | 12 (up) |
| fast_cold | +2.59 / +12.97 % | -3.55 / 14.94 % | 4 (down) |
| sf | -3.55 / +6.64 % | 9.14 / 19.61 % | 0 |
| fs | -10.18 / -0.67 % | 1.88 / 17.05 % | 0 |

Every one of those 200 dice still trims within +/-1 % (row iref_trim_error), so the miss is in the
margin the plan asks for, not in the trim itself. The worst die at slow_hot needs 28.0 % of range up
(twice 14.02 %), against at most 22.7 % in this design. On the first layout (signoff sim of fd313f3) the
room was -8.60 % at slow_hot, -3.18 % at fast_cold and -0.91 % at fs.

## Design record: what was tried and why it changed

Each line is an ngspice run of the schematic at the five MOS corners (tt, ss with res wcs, ff with res
bcs, sf, fs), kit models, no mismatch, start-up from PD falling; "settle" is to 0.05 % of the final value.

| attempt | what | result | next |
|---|---|---|---|
| 1 | Vgs/R core, uncascoded PMOS mirror 1 : 1, 38 uA in R | the current moves -15 %/+9 % with VDD 3.0/3.6 V at tt: the PMOS mirror leaves saturation | cascoded mirror, less current in MN1 |
| 2 | the trim DAC's units (L 8 um) on MN1's gate NG | the loop's second pole (NG, about 1 pF of gates) sits near 8 MHz: phase margin 17 to 54 degrees with 0.1 to 0.2 pF on ND; settle 107 to 208 ns | the DAC on its own line NGD, fed by a copy of the current |
| 3 | DAC on NGD, units of L 6 um, a separate cascode bias branch | settle 98 to 150 ns: the cascode bias (a 2 uA branch) and NGD (2.5 pF against 0.3 mS) are slow | self-biased cascode (resistor RB), the base on NG with short units, only the bits on NGD with units of L 4 um |
| 4 | as 3, plus a start-up device pulling PC down | at ss, 27 C, 3.0 V the start-up holds PC low, MN2 loses its drain voltage and the core rests at 17 uA with the start-up on | start-up acts on ND only |
| 5 | a 20-unit diode MDD (step I1 / 10) | the step from code 0 to 1 is 2.08 % at tt, no mismatch | a 22-unit diode: 1.89 % |
| 6 | 22-unit diode, drawn (first layout) | schematic: settle 45 to 76 ns; supply 3.0 to 3.6 V moves the current 0.1 to 0.2 %; drift over -40 to 125 C -2.1 % to +0.4 %. Extracted (signoff's netlist, slow_hot): 137 ns: the weak MPS charges ST and its 66 fF of routing for 40 ns before the kick | ST held at VDD through power-down, MST's drain opened by MPX, a kick for NGD (MSTD), MNS 6 units, MP3 and MDD doubled |
| 7 | as 6 with those changes | extracted: 105 / 160 / 73 ns (tt / slow_hot / fast_cold): the kick now comes at once, but ND and NG then climb for 40 ns: MN1 (4 uA) charges ND's 98 fF of routing slowly | MN1 and MP1 doubled (gm of MN1 x 2, the base's current unchanged), MST 3 units; eight variants tried on the extracted netlist by editing it (MN1 and MP1 x 2, x 3 or x 4; MST x 3 or x 4; MNS 2 or 6 units): 83 to 128 ns at slow_hot, 83 ns with MN1 and MP1 x 2 and MST x 3 |
| 8 | the design drawn here | extracted: 81 to 90 ns at three corners (CI's run below) | |

Nominal drift of the design drawn here (attempt 8) from 27 C at 3.3 V: code 16, no mismatch, DC solutions
of the schematic at each MOS corner (res wcs with ss, bcs with ff, typical with the others):

| corner | -40 C | 125 C |
|---|---|---|
| tt | -1.8 % | -0.1 % |
| ss, res wcs | -2.1 % | +0.4 % |
| ff, res bcs | -1.4 % | -0.6 % |
| sf | -1.9 % | +0.3 % |
| fs | -1.6 % | -0.5 % |

The drift is concave: the current peaks near 27 C and falls at both ends (the MOS curvature and rhigh's
tc2 of +2.1e-6/K^2). Moving the rhigh share trades the two ends: while the share was chosen (attempt 5), with rhigh units 2 um x 3 um
the tt drift was -0.5 % / -2.1 % at -40 / 125 C, with 2 um x 1 um +1.0 % / -4.1 %.

## Results

`.ci/run` on a clean clone of commit 2531fd0, 2026-12-23 (8 cores; the readpath sign-off SIGNOFF OPEN for
the blocks not built, every gated iref row met): the layout with logic rows, extracted (signoff's Magic
extraction, wiring capacitance), kit mismatch models, 40 fixed-seed samples a corner where a row says
samples. Corners: tt (3.3 V, 27 C), slow_hot (ss, 3.0 V, 125 C, res and cap wcs), fast_cold (ff, 3.6 V,
-40 C, res and cap bcs), sf and fs (3.3 V, 27 C, res and cap typical). The four extremes are set inside
each run after the trim. Table of the extremes: `make iref-extremes` (scripts/iref_extremes.py, from a
run's values.csv). The first layout's figures are in this file's history at commit 3416acd.

| row | limit | tt | slow_hot | fast_cold | sf | fs |
|---|---|---|---|---|---|---|
| iref_i2eq (the corner's own supply and temperature), least / greatest | 184 to 200 uA | 190.67 / 193.34 | 191.19 / 194.58 | 187.35 / 191.46 | | |
| iref_i2eq_cold_3v0 (-40 C, 3.0 V) | 184 to 200 uA | 186.15 / 190.55 | 186.20 / 189.57 | 187.14 / 191.24 | 186.29 / 189.97 | 187.22 / 190.56 |
| iref_i2eq_cold_3v6 (-40 C, 3.6 V) | 184 to 200 uA | 186.35 / 190.76 | 186.40 / 189.78 | 187.35 / 191.46 | 186.50 / 190.19 | 187.42 / 190.77 |
| iref_i2eq_hot_3v0 (125 C, 3.0 V) | 184 to 200 uA | 190.34 / 193.64 | 191.19 / 194.58 | 188.49 / 193.27 | 190.56 / 194.62 | 189.12 / 192.63 |
| iref_i2eq_hot_3v6 (125 C, 3.6 V) | 184 to 200 uA | 190.62 / 193.91 | 191.48 / 194.86 | 188.76 / 193.54 | 190.86 / 194.91 | 189.38 / 192.90 |
| iref_trim_error, least / greatest | +/-1 % | -0.69 / +0.70 % | -0.62 / +0.81 % | -0.76 / +0.80 % | | |
| iref_trim_monotonic, least step | at least 0 | 0.96 % | 0.95 % | 0.96 % | 0.96 % | 0.94 % |
| iref_trim_step_max (stretch, unmet), greatest; samples over 2 % | 2 % | 2.23 %; 19 | 2.23 %; 21 | 2.22 %; 17 | 2.21 %; 17 | 2.24 %; 22 |
| iref_trim_range (stretch, unmet), trim_room_pct least / greatest; samples below 0 | at least 0 | 8.64 / 20.58 %; 0 | -5.80 / 8.11 %; 12 | -3.55 / 14.94 %; 4 | 9.14 / 19.61 %; 0 | 1.88 / 17.05 %; 0 |
| iref_startup, PD falling to 0.05 %, code 16 | 100 ns | 76.2 ns | 95.9 ns | 67.7 ns | | |
| iref_ramp_startup, after a 10 us VDD ramp | 100 ns | 11.4 ns | 16.4 ns | 8.9 ns | | |
| iref_ramp_state, ramp against PD start | +/-0.05 % | -0.00004 % | -0.00016 % | 0 | | |
| iref_dc_state, DC solution (from the iref bench's .nodeset) against the settled current | +/-0.05 % | -0.00006 % | -0.00014 % | -0.00001 % | | |
| iref_pd_current, PD high | 5 nA | 0.0020 nA | | | | |

The logic rows moved the trim's steps: the largest is now 1.78 % to 2.24 % (over 2 % in 96 of 200 samples
against 81 on the first layout), the least 0.94 % or more. The trim's room at slow_hot is -5.80 % at worst
(-8.60 % on the first layout). The start-up moved too, from 88.8 to 95.9 ns at slow_hot and from 90.5 to
76.2 ns at tt: the start-up node ST coupled 35 fF to KX, which rises as PD falls, in the first layout's
channel, and now couples 14 fF to PB, which falls as the mirror starts, and 20 fF to G1. The kick ends
about 10 ns sooner at slow_hot, NG overshoots by 0.45 % and the current comes back from +0.68 % at 80 ns.
With every coupling of ST moved to VSS (the extracted netlist edited, slow_hot) the start-up takes
104.9 ns, past the row: the start-up's length is set in part by routing coupling (review F24), and the
row has 4.1 ns of room.

The six-solution trim against the bench that solved every code (runs of fd313f3 on the first layout,
signoff's run decks at seeds 1 to 40, three locked corners; the old bench rerun by hand):

| figure, 120 samples | new against old |
|---|---|
| trim_code | identical in all 120 |
| i2eq27_ua, i2eq_ua and the four extremes | equal to the printed six digits (at most 1.0e-5 apart) |
| step_max_pct | up to 0.016 points lower (at most 0.0002 higher), so 16 samples over 2 % at tt (17 before), 17 at slow_hot (18), 15 at fast_cold (15) |
| step_min_pct | 0.016 points lower to 0.005 points higher, least 0.834 % at tt (0.849 % before) |
| span_hi_pct | 0 to 0.067 points higher |
| span_lo_pct | equal |

Seconds a run, tt, extracted, two runs at once on cores 0 and 1 (ngspice alone, each run folder twice by
hand): 6.7 to 8.6 s with the bench that solved every code on the first layout (ae43ed1), 1.6 to 1.9 s with
six solutions and the neighbour on the logic rows' layout (009a735). About 0.6 s of a run is parsing the
extracted netlist (310 MOS devices).

Worst I2-equivalent of the twenty extremes: 186.07 uA (sf, -40 C, 3.0 V) and 194.67 uA (slow_hot, 125 C,
3.6 V); the window's room is 2.07 uA below and 5.33 uA above. The cold extremes sit lowest: the drift
is concave, the current peaking near 27 C (the drift table above).

Area 22,096 um^2 (signoff's figure iref.area_um2; 26,193 um^2 before the logic rows). Supply current at code 16, tt, 27 C, 3.3 V (one DC
solution of the schematic): 96.8 uA in all, of which 27.5 uA is IOUT, I_R (R and MN2) about 35 uA, MN1
about 9 uA (I_R / 4), the bit diode about 17.5 uA (I_R / 2), and the 8 uA left mostly the start-up's pull-up
MPS against MNS. MPS could be weaker now that ST is held high through power-down; it still lifts ST when
VDD ramps with PD low, so it was left as drawn (not tried).

One figure held against a hand calculation (tests/test_iref.py, test_i2eq_against_hand_calculation,
benches/own/iref_hand.sp, schematic, tt): IOUT from V(NG) alone, I_R = V(NG) / R with R from the kit's
sheet and end resistances (25.0 kohm), times 10/16 + 16/88: 28.4 uA by hand against 27.48 uA in ngspice
(-3.2 %, the mirrors' drain voltages); the test's bound is 5 %, which a factor of 2 in any ratio or a
missing resistor unit breaks.

Not run: the read source's mirror on this reference (the next block), antenna rules (signoff runs none;
review F18), noise.
