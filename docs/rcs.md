# rcs: the switched read-current source

Cell `rcs` (cells/rcs/rcs.spice, cells/rcs/layout.py): the reference iref, a ratioed cascoded PMOS mirror
on a buffered gate line, the BSEL splitter and the output steering. It drives I1 (RD1) or I2 (RD2) into
BL; beta = I2 / I1 is set by BSEL<1:0> from the BSEL table; I2 = 192 uA at the trim target (architecture
section 6.1). Devices: sg13_hv_nmos, sg13_hv_pmos, rhigh, rppd only.

| pin | direction | what |
|---|---|---|
| BL | out | I1 while RD1 is high, I2 while RD2 is high, nothing otherwise (both groups then flow to VSS inside); open in power-down |
| RD1, RD2 | in, 3.3 V logic | the read's current; never both high (the sequencer orders them) |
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
| 13 | RD straight into an AOI21 (BK) and a 3-input NAND (DK), devices of W 8 um; the steering array and its logic next to BL's port (schematic with 60 fF on every logic net: 1.1 to 2.4 ns); extracted at slow_hot: 3.5 ns, because the NAND's W 1 um pull-ups turned output 1 off 3 ns after RD1 fell, into read 2 | changed to 14 |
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
I2(16) / 71), held if within 0.4 % of 192 uA (less than half the reference's least step, 0.83 %), else a
walk one code at a time to the two codes that bracket 192 uA, the nearer held. The planted fault runs
the ratio bench alone, one run at a time (signoff runs a fault's row with one job), so the ratio bench
holds only the trim and the corner; the extremes are i2window's. Each step is a DC solution; on the
extracted netlist (984 MOS devices, 597 of them dummies) a solution from the .nodeset, which also covers
the logic in the state most steps leave it, takes about 35 Newton iterations (review F20).

Tests (tests/test_rcs.py): each bench run against behavioural stand-ins of the cell whose currents, time
constants and capacitance are known (the nearer code with the nearer neighbour above and below, a walk
longer than the estimate in both directions, a code held at once within 0.4 % (also where a neighbour
lies nearer, steps of 0.52 %), no code in reach both ways, the corner's code at five
temperatures, each band edge at its own temperature and code, the extremes at their own supply and
temperature, a dead I2, the settling times swapped between I1 and I2, a slow switch past its row); the
real schematic against the hand values of the unit counts (I2 / I(iref) = 7 within 0.05 %); refusals of
missing and garbled lines.

## Results

RESULTS
