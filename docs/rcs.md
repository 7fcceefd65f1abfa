# rcs: the switched read-current source

Cell `rcs` (cells/rcs/rcs.spice, cells/rcs/layout.py): the reference iref, a ratioed cascoded PMOS mirror
on a buffered gate line, the BSEL splitter and the output steering. It drives I1 (RD1) or I2 (RD2) into
BL; beta = I2 / I1 is set by BSEL<1:0> from the BSEL table; I2 = 192 uA at the trim target (architecture
section 6.1). Devices: sg13_hv_nmos, sg13_hv_pmos, rhigh, rppd only.

| pin | direction | what |
|---|---|---|
| BL | out | I1 while RD1 is high, I2 while RD2 is high, nothing otherwise (both groups then flow to VSS inside); open in power-down |
| RD1, RD2 | in, 3.3 V logic | the read's current; never both high (the sequencer orders them); about 65 fF of gate each (hand) |
| BSEL1, BSEL0 | in, 3.3 V logic | the temperature band's code, 0 to 3 (kulref/analysis/bsel_table.txt) |
| TRIM4..TRIM0 | in, 3.3 V logic | the die's trim code, found once at 27 C, 3.3 V |
| PD | in, 3.3 V logic | high: power-down, no path from VDD to VSS, BL open |
| VDD, VSS | supply | 3.0 to 3.6 V; VSS is the substrate |

## Topology

| part | devices | why |
|---|---|---|
| mirror | units of sg13_hv_pmos W 4 um, L 4 um on PG: MI 4 (input), M2 28 (I2), M1 13 and MF1 1 (I1) | the unit plan of the BSEL table; unit area from the kit's mismatch model (signoff/readpath.toml, comment above the rcs rows): 3 sigma of beta 0.42 % by hand against the 0.7 % target |
| cascodes | W 4 um, L 1 um a unit, on PC, one per unit; the splitter's sixteen W 1 um, L 4 um | every unit's drain at one voltage whatever BL does: I2 / I(MI) = 7 within 0.05 % over 3.0 to 3.6 V, -40 to 125 C, five MOS corners (table below) |
| BSEL | the splitter divides MF1's current in 16: 6 to I1, 6 to VSS, groups A (2), B (1), C (1) steered by the decoded code | I1 = 13 + m / 16 units, m = 6, 8, 9, 10; beta = 28 / (13 + m / 16) = 2.0935, 2.0741, 2.0645, 2.0550 |
| gate line | iref sinks at D (MI's cascode drain); the NMOS follower MA (D to A), the PMOS follower MF (A to PG, its n-well on PG), the diode MU pulling PG up; CD on D | the 27 uA reference alone, as a diode, settles PG's several pF to 0.05 % in about 400 ns (tt, schematic); the loop holds I(MI) at IOUT exactly while MU and MF drive PG hard |
| PC | divider of 8 rhigh units from PG (5 / 8) | cascode bias that follows PG; cut in power-down |
| output | per group a PMOS pair in saturation from the cascode drain X to BL or to VSS; a make-before-break stage per pair (an AOI21 and a 3-input NAND with their inverters), driven by RD straight | X does not move when the output switches, so the mirror stays biased and nothing kicks PC; X never floats; the BL switch turns on one gate after RD rises |
| power-down | PG to VDD, D to VSS, the followers', divider's and iref's paths cut | no path from VDD to VSS |

Operating points, no mismatch (`make rcs-op`, benches/own/rcs_op.sp with an ideal 27.4286 uA reference,
schematic): see the table at the end.

The gate line PG carries 46 units' gates, several pF. Fed by the 27 uA reference as a plain diode it
settles to 0.05 % some 400 ns after PD falls, so MI is not a diode: iref sinks its current at D, the
drain of MI's cascode, and the two followers drive PG from D. D is a high-impedance node, so the loop
holds I(MI) at IOUT exactly, while MU and MF make PG a low-impedance node that slews at once when PD
falls. CD sets the loop's crossover below the pole at PG. The followers' level shifts hold D at 1.49 to
2.58 V over the corners, supplies and temperatures, where iref's output cascode (about 1.1 V needed) and
MI's cascode are both saturated.

Each output's make-before-break stage works on the gates of its PMOS pair (low = on). The BL switch's
gate BK = not((RD and PDB) or DK) falls as soon as RD rises; the VSS switch's gate DK = RD and PDB and
not BK rises only once BK is low. When RD falls, DK falls first and BK rises only once DK is low. X never
floats, so the cascode never leaves saturation, and PD high holds DK low (the VSS switch on) and BK high
(the BL switch off).

## Layout

cells/rcs/layout.py draws the matched parts as kulref's matched arrays (end dummies, a dummy row below
and above, tap strips, a guard ring) and everything that needs no matching as logic rows
(kulref/logic.py: devices abutted where a source or drain net allows, one tap strip, no dummies):

| block | devices | unit or device (W x L, um) | kind |
|---|---|---|---|
| rcs_M | MI 4, M2 28, M1 13, MF1 1 | pmos 4 x 4 | matched array, 7 x 7 (3 inner dummies), ntap ring on VDD |
| rcs_C | CI 4, C2 28, C1 13, MU 4 | pmos 4 x 1 | matched array, 7 x 7, ntap ring on VDD |
| rcs_S | the splitter: 6 to X1, 2 SA, 1 SB, 1 SC, 6 to VSS | pmos 1 x 4 | matched array, 1 x 16, ntap ring on VDD |
| rcs_SW | XS2, XD2 (sharing X2), XS1, XD1 (sharing X1) | pmos 32 / 16, L 0.5, fingers of 4 | pmos logic row, tap on VDD |
| rcs_P1, rcs_P2 | each output's pull-ups: XBkP1..3, XKkIP, XKkOP, XKkP1..3 (rcs_P1 also XIPP) | pmos, fingers of 4 x 0.5 | pmos logic rows, tap on VDD |
| rcs_N1, rcs_N2 | each output's pull-downs: XBkN1..3, XKkIN, XKkN1..3, XKkON (rcs_N1 also XIPN) | nmos, fingers of 2 x 0.5 | nmos logic rows, tap on VSS |
| rcs_PS | the BSEL decoder's pull-ups (XAP1, XAP2 in two fingers of 1 um) and XPD1 | pmos 1 x 0.5 | pmos logic row, tap on VDD |
| rcs_ND | XCN1, XCN2, XMBS, XMFS, XPD2 | nmos, L 0.5 | nmos logic row, tap on VSS |
| rcs_NS | the decoder's pull-downs and the splitter's steering switches XSA*, XSB*, XSC* | nmos 0.5 x 0.5 | nmos logic row, tap on VSS |
| rcs_F | MF (8 fingers of 5 x 0.5) | pmos | pmos logic row, its tap and n-well on PG |
| rcs_CD, rcs_MA | CD (2 fingers of 5 x 5), MA (4 fingers of 5 x 1) | nmos | nmos logic rows, tap on VSS |
| rcs_RA, rcs_RB | RA (A to VSS, 4 units), RB (PG to PBS, 8 units, PC after unit 3) | rhigh 1 x 10 | resistor strings with end dummies |
| iref | the reference (cells/iref/layout.py), its IOUT on D | | a finished block |

rcs_M and rcs_C are common-centroid on the grid (every group's mean row and column at the centre
site). Pairs of units are point-symmetric about the centre, the one group of one unit sits at the
centre, and where two groups have odd counts, three units of one (rows 0, +1, -1 about the centre;
columns +2k, -k, -k) face their three mirror images of the other (rcs_M: M1 and the three inner
dummies). Each group has about the grid's share of its units on the rows at odd offsets from the
centre row, which kulref's array draws off their grid places (centred() in cells/rcs/layout.py). rcs_S
is point-symmetric but for SB and SC, which sit side by side at the centre.

The blocks are placed (kulref/block.py) so that BL and the output logic's nets are short and no net
that switches in a read couples into the analog nets. Below a Metal4 routing channel, tops aligned,
stand from the left rcs_SW (its BL trunk first), output 2's rows rcs_P2 and rcs_N2, output 1's, then
rcs_S, rcs_C, rcs_M and iref. Above it, bottoms aligned, stand rcs_PS and rcs_ND (flipped top to bottom,
so that their pins face the channel) over the output logic's right end, then rcs_RB, rcs_F, rcs_NS,
rcs_MA, rcs_CD and rcs_RA from over rcs_S on, 3 um apart. The channel's rows hold five groups of nets,
bottom up: BL alone, from its port at the channel's left end to rcs_SW's BL trunk; the output logic's
nets, each with an empty row on both sides; the quiet analog nets (PG, PC, D, A, the units' and
cascodes' drains), each between two VSS shield rows; the static nets; PD and PDB. A VSS shield row runs
the channel's length between two groups. iref stands as a finished block (block.place_block): its
Metal4 port pins run out on stubs to the channel's risers, D's between VSS's and VDD's. Everything is
flattened into rcs without the primitives' labels, and the ports are pinned on Metal4 at the channel's
left end.

The logic rows (design-review finding P3) took the extracted rcs from 1,178 to 668 MOS devices (757 to
247 dummies; `signoff extract signoff/readpath.toml rcs`, the committed layout before and after) and from
145,798 to 105,740 um^2, and the wiring capacitance of BL from 16.4 to 12.7 fF, of RD1 from 49.7 to 34.3 fF
and of RD2 from 39.9 to 28.1 fF (the sum of the extraction's capacitors on each net).

## Design record: what was tried and why it changed

Rows 1 to 10 were single ngspice runs of the schematic at five MOS corners (tt, ss 125 C 3.0 V, ff -40 C
3.6 V, sf and fs at 27 C, 3.3 V), no mismatch; rows 11 to 14 single runs of the extracted layout
(`signoff run` and `signoff sim ... rcsstart`, working tree, not committed), row 13 also of the schematic.

| # | design | result | kept? |
|---|---|---|---|
| 1 | self-biased cascoded mirror (input diode through RB, iref sinking at PC) | I2 within 0.05 % 401 ns after PD falls (tt); PC, iref's output, at 1.09 V at 3.0 V, where iref's output cascode loses 0.05 % | no: too slow |
| 2 | the gate-line loop (MA, MF with its body on VDD, MU 8 um, CD 0.2 pF), PC = 0.6 V(PG) | 95 to 119 ns; D 0.88 to 2.25 V | base of what followed |
| 3 | PC taken from A | MI's cascode leaves saturation at 3.6 V (I2 / I(MI) 7.002 to 7.005), 147 to 215 ns | no |
| 4 | NMOS steering switches to BL or VSS | the cascode drains swing 0 to V(BL), kick PC by about 30 mV; I2 within 0.1 % only 1.4 to 8.7 ns after RD2 | no |
| 5 | PMOS steering pairs in saturation | X still; 1.6 to 2.3 ns, but 16 ns at slow_hot: at the crossing both gates were high, X rose to 2.4 V and the cascode left saturation | changed to 6 |
| 6 | a make-before-break stage per pair, then larger drivers | 1.3 to 2.4 ns | yes |
| 7 | MF's body on VDD (as 2) | at ss, 3.0 V, A falls to 0.09 V: MA nearly off, the loop about to lose control | no |
| 8 | MF in its own n-well on PG; MA wide (W 20 um, L 1 um) so that D stays where both cascodes are saturated | A 0.59 to 1.55 V, D 1.49 to 2.58 V; but the start-up slowed to 129 to 159 ns | changed to 9 |
| 9 | MU and MF twice as wide (MU W 16 um, MF W 40 um), CD 0.22 pF | 71 to 83 ns | yes |
| 10 | a divider of a quarter of the resistance with MU 2.5 times as wide | 70 ns at four corners, 262 ns at slow_hot (rings) | no |
| 11 | the first layout (helper, one routing channel, logic and analog tracks side by side), extracted | I2 within 0.1 % only 33 ns after RD2 at all three corners: DK2B, which swings at every RD2 edge, coupled 40.6 fF into PG; start-up 124 ns at slow_hot | no |
| 12 | the channel in groups (quiet analog, static, switching, PD) with VSS shield rows between groups and beside each quiet track, extracted | coupling from switching into PG down from 47.9 to 1.6 fF; I2 within 0.1 % 9.4 ns after RD2 at slow_hot: the logic path RD2 to BK2 (three gates on long tracks) took 3.5 ns and BK2 to DK2 2.5 ns; BL carried 54 fF of routing, so the source's capacitance on BL was 67.6 fF | changed to 13 |
| 13 | RD straight into an AOI21 (BK) and a 3-input NAND (DK), devices of W 8 um; the steering array and its logic next to BL's port | schematic with 60 fF on every logic net: 1.1 to 2.4 ns; extracted at slow_hot: 3.5 ns, because the NAND's W 1 um pull-ups turned output 1 off 3 ns after RD1 fell, into read 2 | changed to 14 |
| 14 | the NAND's pull-ups and the PD inverter's W 4 um | extracted, slow_hot: I2 within 0.1 % 2.53 ns after RD2, start-up 120 ns, 25.9 fF on BL (`signoff sim ... rcsstart --corner slow_hot`, working tree); the other corners in Results | yes |

## Benches (signoff/readpath.toml)

| bench | what it does | figures |
|---|---|---|
| ratio | the trim (below), then I2 and I1 at the corner's supply and temperature with the corner's BSEL code; BL held at 0.30 V for I1 and 0.55 V for I2 | beta_error_pct (the specification's row), i2_ua, i1_ua, beta, trim_code, trim_error_pct |
| i2window | the trim, then I2 at the four supply and temperature extremes (3.0 / 3.6 V with -40 / 125 C) | i2_{cold,hot}_{3v0,3v6}_ua, trim_error_pct |
| betaedge | the trim, then each BSEL code at the edges of its band (-40, 40, 85, 110, 125 C) at the corner's supply | beta_cK_T_pct |
| rcsstart | PD current; from PD falling, I2 and I1 to 0.05 %; the first read (RD1 at PD + 150 ns) against a settled read; I2 after RD2 to 0.1 %, BL held; the output capacitance from a BL ramp; from a 10 us VDD ramp; the DC solution against the settled state | settle_i2_ns, settle_i1_ns, first_vs_settled_pct, i1_first_pct, i2_first_pct, rd2_settle_ns, c_out_ff, ramp_settle_ns, ramp_vs_pd_pct, dc_vs_settled_pct, pd_na |

The three DC benches share benches/rcs_dc.inc: the network, the .nodeset, and a first control block that
reads the corner and trims at 27 C, 3.3 V: code 16, then the code estimated from it (a code is about
I2(16) / 71), held if within 0.4 % of 192 uA (less than half the reference's least step, 0.94 % in the .ci/run of 2531fd0), else a
walk one code at a time to the two codes that bracket 192 uA, the nearer held (a walk onto code 16 reuses
its first solution). ratio and i2window print the trim's count of DC solutions (trim_solutions). The
planted fault runs the ratio bench alone, one run at a time (signoff runs a fault's row with one job), so
the ratio bench holds only the trim and the corner, and the extremes are i2window's.

Each bench after the trim takes as few solutions as it can (design review B2):

| bench | after the trim | why so |
|---|---|---|
| ratio | I2 and I1 at the corner, two fresh solutions | a sweep from I2's state to I1's continued in 33 + 68 iterations on the first layout, but on the logic rows' netlist it ran out and fell back to gmin stepping (1,760 iterations), where a fresh solution in I1's state takes 82 |
| i2window | the four extremes as one sweep, `dc temp 125 -40 -165 vdd 3.0 3.6 0.6` | a fresh solution at -40 C can take hundreds of iterations (ss, 3.0 V), the step down from 125 C a few |
| betaedge | each band as one sweep over its edges and Q (I2, then I1 of the band's code), from the upper edge down, at reltol 1e-6 | its rows resolve 0.001 %; at 1e-4 a solution can stop 4e-6 of a current short |

On the extracted netlist (668 MOS devices, 247 of them dummies) a fresh solution from the .nodeset,
which also covers the logic in the state most steps leave it, takes about 33 Newton iterations, and
parsing the netlist takes about 2 ms a MOS device before any analysis (the kit's sg13_hv subcircuit
expands some 600 parameter lines an instance), about 1.4 s a run. tests/test_rcs.py holds every swept
figure on the schematic against fresh solutions at the same points solved at 1e-6.

rcsstart took about 4.5 minutes a run. It now sets each part's stimulus by `alter` on its sources (one
parse; `reset` had also dropped the alters made before it, so part 2's I1 ran with BL at 0.55 V, not
0.30 V), takes fine time steps only where a settle is measured (zero-amplitude pulses whose corners are
breakpoints, tmax 2 ns elsewhere), reads the settled read at 360 ns instead of 560 ns, and starts the 10 us
ramp with `uic`. On the first layout's extraction, same netlist, old deck against new (fixed fine steps
as the reference):

| figure | tt, old / new | slow_hot, old / new | fast_cold, old / new | reference, fine step (tt / slow_hot / fast_cold) |
|---|---|---|---|---|
| settle_i2_ns | 86.815 / 86.899 | 119.892 / 120.017 | 83.853 / 83.947 | 86.892 / 119.925 / 83.846 (0.05 ns) |
| settle_i1_ns | 87.189 / 87.258 | 120.549 / 120.670 | 84.561 / 84.655 | |
| rd2_settle_ns | 1.9979 / 2.0303 | 2.5343 / 2.5610 | 1.6557 / 1.6945 | 2.029 / 2.5619 / 1.6952 (0.05 ns) |
| c_out_ff | 24.69 / 24.70 | 25.90 / 25.92 | 24.11 / 24.11 | |
| ramp_settle_ns | 30.99 / 33.78 | 46.65 / 48.96 | 24.29 / 26.58 | 33.72 / 48.91 / 26.53 (0.5 ns) |
| the percentage figures | within 0.0003 % | within 0.0003 % | within 0.0001 % | |
| seconds a run (one core each) | 289 to 311 / 75 to 76 | 270 to 291 / 70 to 72 | 270 to 285 / 87 | |

The settling times move by at most 0.13 ns (always later), rd2_settle_ns now agrees with the fine step
within 0.002 ns, and ramp_settle_ns by 2.3 to 2.8 ns because the old 5 ns step read it short. A uniform
tmax does not serve: at 1, 2 and 5 ns settle_i2_ns at tt reads 0.5, 1.7 and 7.9 ns short (Gear's
damping), which is why the fine windows stay.

Tests (tests/test_rcs.py): each bench run against behavioural stand-ins of the cell whose currents, time
constants and capacitance are known (the nearer code with the nearer neighbour above and below, a walk
longer than the estimate in both directions, a code held at once within 0.4 % (also where a neighbour
lies nearer, steps of 0.52 %), no code in reach both ways, the corner's code at five
temperatures, each band edge at its own temperature and code, the extremes at their own supply and
temperature, a dead I2, the settling times swapped between I1 and I2, a slow switch past its row); the
real schematic against the hand values of the unit counts (I2 / I(iref) = 7 within 0.05 %); refusals of
missing and garbled lines.

## Results

All figures below are from the readpath sign-off in `.ci/run` on a clean clone of commit 2531fd0 (8 cores,
2026-12-23), the layout with logic rows, extracted, unless a line says otherwise. Samples are signoff's
fixed-seed mismatch samples. The figures of the first layout (every device in a matched array) are in
this file's history at commit 3416acd.

### The specification's row: beta error (ratio bench, 40 samples a corner)

| corner | BSEL code | mean | sigma | mean - 3 sigma | mean + 3 sigma | limit |
|---|---|---|---|---|---|---|
| tt | 0 | +0.018 % | 0.124 % | -0.353 % | +0.390 % | +/-2 % |
| slow_hot | 3 | +0.019 % | 0.102 % | -0.288 % | +0.327 % | +/-2 % |
| fast_cold | 0 | +0.017 % | 0.142 % | -0.409 % | +0.444 % | +/-2 % |

The design target of architecture section 7 (0.7 % 3 sigma) is met with room; the hand estimate was
0.42 % (signoff/readpath.toml). Against the first layout the spread grew from 0.36 to 0.44 % at
fast_cold and the mean moved by +0.02 %: the mirror array is unchanged, but the X1 and X2 nets now run to
the logic row rcs_SW. Trim codes used: 12 to 20 (tt), 18 to 25 (slow_hot), 6 to 13 (fast_cold), in 2.03,
2.43 and 2.55 DC solutions a run on average (trim_solutions).
Planted fault mirror_unit_missized (one I2 unit drawn 1 um wide): caught by beta_error, -2.97 % to -2.22 %
(mean -/+ 3 sigma at the three corners; signoff runs a fault's row with one job: 408 s for the fault in
all, of which 398 s for its 120 runs).

### Each BSEL code at its band's edges (betaedge, no mismatch), beta error

| row | tt | slow_hot | fast_cold | sf | fs | limit |
|---|---|---|---|---|---|---|
| code 0 at -40 C | 0.0072 % | 0.0083 % | 0.0065 % | 0.0071 % | 0.0074 % | +/-0.1 % |
| code 0 at 40 C | 0.0074 % | 0.0089 % | 0.0065 % | 0.0072 % | 0.0076 % | +/-0.1 % |
| code 1 at 40 C | 0.0080 % | 0.0097 % | 0.0070 % | 0.0078 % | 0.0082 % | +/-0.1 % |
| code 1 at 85 C | 0.0082 % | 0.0103 % | 0.0070 % | 0.0080 % | 0.0084 % | +/-0.1 % |
| code 2 at 85 C | 0.0082 % | 0.0103 % | 0.0070 % | 0.0080 % | 0.0084 % | +/-0.1 % |
| code 2 at 110 C | 0.0083 % | 0.0107 % | 0.0070 % | 0.0080 % | 0.0085 % | +/-0.1 % |
| code 3 at 110 C | 0.0080 % | 0.0105 % | 0.0067 % | 0.0078 % | 0.0083 % | +/-0.1 % |
| code 3 at 125 C | 0.0080 % | 0.0107 % | 0.0066 % | 0.0077 % | 0.0082 % | +/-0.1 % |

The fs column of the first layout's run read up to 0.0126 %: its fresh solutions had gone to gmin
stepping and stopped up to 4e-5 of a current short; the sweeps at reltol 1e-6 read 0.0084 % there.

### I2 after one trim at 27 C, 3.3 V (ratio and i2window, 40 samples a corner), least / greatest in uA

| corner | at the corner | -40 C, 3.0 V | -40 C, 3.6 V | 125 C, 3.0 V | 125 C, 3.6 V |
|---|---|---|---|---|---|
| tt | 190.63 / 193.36 | 186.85 / 189.87 | 187.08 / 190.10 | 189.50 / 194.34 | 189.82 / 194.66 |
| slow_hot | 191.21 / 194.56 | 185.70 / 189.98 | 185.93 / 190.22 | 191.21 / 194.56 | 191.54 / 194.86 |
| fast_cold | 186.91 / 190.89 | 186.68 / 190.65 | 186.91 / 190.89 | 188.19 / 192.94 | 188.62 / 193.36 |
| sf | | 185.91 / 189.99 | 186.14 / 190.22 | 190.72 / 194.98 | 191.12 / 195.36 |
| fs | | 187.05 / 191.43 | 187.27 / 191.66 | 189.40 / 192.68 | 189.70 / 192.97 |

Window 184 to 200 uA (rows rcs_i2, rcs_i2_cold_*, rcs_i2_hot_*): worst of the twenty extremes 185.70 uA
(slow_hot, -40 C, 3.0 V) and 195.36 uA (sf, 125 C, 3.6 V). Trim error at 27 C, 3.3 V: -0.87 % to +0.78 %
over 200 samples (row rcs_trim_error).

### Start-up, switching, power-down (rcsstart, no mismatch)

| row | tt | slow_hot | fast_cold | limit |
|---|---|---|---|---|
| I2 within 0.05 % after PD falls | 71.2 ns | 97.2 ns | 79.0 ns | 150 ns |
| I1 within 0.05 % after PD falls | 72.2 ns | 98.3 ns | 79.0 ns | 150 ns |
| first read's I2 / I1 against a settled read's | -0.0003 % | -0.0006 % | 0.0000 % | +/-0.05 % |
| first read's I1 | +0.0001 % | +0.0004 % | 0.0000 % | +/-0.05 % |
| first read's I2 | -0.0002 % | -0.0002 % | 0.0000 % | +/-0.05 % |
| I2 within 0.1 % after RD2 rises, BL held | 1.80 ns | 2.32 ns | 1.47 ns | 3 ns |
| the source's capacitance on BL, RD2 high | 17.6 fF | 18.7 fF | 17.0 fF | 47.6 fF |
| after a 10 us VDD ramp, I2 within 0.05 % | 25.0 ns | 35.4 ns | 20.2 ns | 150 ns |
| I2 after the ramp against after PD | 0 | 0 | 0 | +/-0.05 % |
| DC solution against the settled state | -0.000006 % | -0.000004 % | +0.000013 % | +/-0.05 % |
| supply current with PD high | 0.0101 nA | | | 10 nA (tt) |

The start-up is set by the reference: iref inside rcs settles faster than iref alone with its bench's
load (docs/iref.md), and RD1 of the first read comes 150 ns after PD falls. The bench itself now takes
fine time steps only where a settle is measured, and the old 5 ns step of the ramp read ramp_settle_ns
2.3 to 2.8 ns short (a fixed 0.5 ns step agrees with the new deck within 0.06 ns, runs of the first
layout).

### Layout

Area 105,740 um^2 (iref 22,096 um^2 of it; 145,798 um^2 before the logic rows). DRC and LVS clean in
signoff; `make rules` no finding; `make klvs` "netlists match" for rcs (iref inside). The routing channel
keeps the quiet analog nets in rows of their own between VSS shield rows, away from the nets that switch
in a read (review F21).

### Operating points, no mismatch (`make rcs-op`: the schematic with an ideal 27.4286 uA reference, BL at 0.55 V, RD2 high)

| corner | T (C) | VDD (V) | D (V) | PG (V) | PC (V) | A (V) | M2S (V) | X2 (V) | I2 / I(iref) | I(VDD) w/o iref (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 3.0 | 1.611 | 1.656 | 1.041 | 0.719 | 2.325 | 1.578 | 7.00001 | 451.0 |
| tt | -40 | 3.3 | 1.999 | 1.956 | 1.230 | 1.024 | 2.543 | 1.647 | 7.00005 | 455.3 |
| tt | -40 | 3.6 | 2.378 | 2.257 | 1.418 | 1.328 | 2.762 | 1.714 | 7.00009 | 459.6 |
| tt | 27 | 3.0 | 1.613 | 1.636 | 1.031 | 0.738 | 2.302 | 1.569 | 7.00001 | 453.4 |
| tt | 27 | 3.3 | 2.008 | 1.936 | 1.220 | 1.043 | 2.521 | 1.639 | 7.00007 | 458.4 |
| tt | 27 | 3.6 | 2.393 | 2.236 | 1.409 | 1.348 | 2.740 | 1.707 | 7.00016 | 463.5 |
| tt | 125 | 3.0 | 1.660 | 1.620 | 1.028 | 0.801 | 2.267 | 1.549 | 7.00010 | 457.7 |
| tt | 125 | 3.3 | 2.067 | 1.921 | 1.218 | 1.108 | 2.487 | 1.620 | 7.00028 | 464.1 |
| tt | 125 | 3.6 | 2.463 | 2.221 | 1.407 | 1.415 | 2.707 | 1.689 | 7.00098 | 470.5 |
| ss | -40 | 3.0 | 1.489 | 1.590 | 1.000 | 0.586 | 2.345 | 1.643 | 6.99997 | 447.7 |
| ss | -40 | 3.3 | 1.884 | 1.890 | 1.188 | 0.891 | 2.564 | 1.715 | 7.00002 | 452.0 |
| ss | -40 | 3.6 | 2.269 | 2.191 | 1.377 | 1.195 | 2.783 | 1.784 | 7.00006 | 456.3 |
| ss | 27 | 3.0 | 1.486 | 1.569 | 0.989 | 0.604 | 2.322 | 1.634 | 6.99996 | 449.9 |
| ss | 27 | 3.3 | 1.889 | 1.869 | 1.178 | 0.910 | 2.542 | 1.707 | 7.00003 | 454.9 |
| ss | 27 | 3.6 | 2.281 | 2.169 | 1.367 | 1.215 | 2.762 | 1.777 | 7.00009 | 459.9 |
| ss | 125 | 3.0 | 1.528 | 1.552 | 0.986 | 0.666 | 2.286 | 1.614 | 6.99995 | 453.8 |
| ss | 125 | 3.3 | 1.944 | 1.852 | 1.175 | 0.974 | 2.507 | 1.687 | 7.00014 | 460.1 |
| ss | 125 | 3.6 | 2.347 | 2.153 | 1.365 | 1.281 | 2.728 | 1.759 | 7.00032 | 466.5 |
| ff | -40 | 3.0 | 1.725 | 1.721 | 1.081 | 0.851 | 2.304 | 1.511 | 7.00003 | 454.5 |
| ff | -40 | 3.3 | 2.107 | 2.021 | 1.270 | 1.155 | 2.522 | 1.578 | 7.00008 | 458.8 |
| ff | -40 | 3.6 | 2.481 | 2.321 | 1.458 | 1.459 | 2.739 | 1.644 | 7.00020 | 463.1 |
| ff | 27 | 3.0 | 1.730 | 1.701 | 1.072 | 0.870 | 2.282 | 1.503 | 7.00006 | 457.1 |
| ff | 27 | 3.3 | 2.118 | 2.001 | 1.261 | 1.175 | 2.500 | 1.571 | 7.00014 | 462.1 |
| ff | 27 | 3.6 | 2.498 | 2.302 | 1.449 | 1.480 | 2.718 | 1.637 | 7.00051 | 467.1 |
| ff | 125 | 3.0 | 1.783 | 1.687 | 1.069 | 0.934 | 2.247 | 1.484 | 7.00025 | 461.7 |
| ff | 125 | 3.3 | 2.181 | 1.988 | 1.259 | 1.241 | 2.466 | 1.552 | 7.00074 | 468.1 |
| ff | 125 | 3.6 | 2.570 | 2.288 | 1.448 | 1.548 | 2.685 | 1.619 | 7.00331 | 474.6 |
| sf | -40 | 3.0 | 1.723 | 1.689 | 1.062 | 0.785 | 2.315 | 1.545 | 7.00003 | 452.8 |
| sf | -40 | 3.3 | 2.110 | 1.989 | 1.250 | 1.089 | 2.533 | 1.613 | 7.00008 | 457.1 |
| sf | -40 | 3.6 | 2.489 | 2.289 | 1.439 | 1.394 | 2.751 | 1.679 | 7.00020 | 461.4 |
| sf | 27 | 3.0 | 1.726 | 1.668 | 1.052 | 0.804 | 2.292 | 1.536 | 7.00005 | 455.3 |
| sf | 27 | 3.3 | 2.120 | 1.969 | 1.241 | 1.109 | 2.511 | 1.605 | 7.00013 | 460.3 |
| sf | 27 | 3.6 | 2.505 | 2.269 | 1.430 | 1.414 | 2.729 | 1.672 | 7.00051 | 465.3 |
| sf | 125 | 3.0 | 1.777 | 1.654 | 1.050 | 0.867 | 2.258 | 1.517 | 7.00024 | 459.7 |
| sf | 125 | 3.3 | 2.182 | 1.954 | 1.239 | 1.175 | 2.478 | 1.586 | 7.00072 | 466.1 |
| sf | 125 | 3.6 | 2.577 | 2.254 | 1.429 | 1.482 | 2.697 | 1.654 | 7.00339 | 472.6 |
| fs | -40 | 3.0 | 1.498 | 1.623 | 1.020 | 0.653 | 2.335 | 1.610 | 6.99998 | 449.4 |
| fs | -40 | 3.3 | 1.886 | 1.923 | 1.209 | 0.957 | 2.554 | 1.681 | 7.00003 | 453.6 |
| fs | -40 | 3.6 | 2.266 | 2.224 | 1.397 | 1.262 | 2.772 | 1.749 | 7.00006 | 457.9 |
| fs | 27 | 3.0 | 1.498 | 1.602 | 1.010 | 0.671 | 2.312 | 1.602 | 6.99997 | 451.7 |
| fs | 27 | 3.3 | 1.893 | 1.902 | 1.199 | 0.977 | 2.531 | 1.673 | 7.00004 | 456.7 |
| fs | 27 | 3.6 | 2.279 | 2.203 | 1.387 | 1.282 | 2.750 | 1.742 | 7.00009 | 461.7 |
| fs | 125 | 3.0 | 1.542 | 1.586 | 1.006 | 0.734 | 2.276 | 1.582 | 6.99999 | 455.8 |
| fs | 125 | 3.3 | 1.950 | 1.887 | 1.195 | 1.041 | 2.496 | 1.654 | 7.00015 | 462.1 |
| fs | 125 | 3.6 | 2.347 | 2.187 | 1.385 | 1.349 | 2.716 | 1.724 | 7.00033 | 468.5 |

I2 / I(iref) lies between 6.99995 and 7.00339 (-0.001 % to +0.048 %); D stays between 1.49 and 2.58 V (iref's
output needs about 1.1 V, review F22), A above 0.58 V (the loop keeps control).
