# sh: the sample switch and hold capacitor

Cell `sh` (cells/sh/sh.spice, cells/sh/layout.py) samples the bitline at the end of read 1 onto C1 and
holds it for the sense amplifier while read 2 runs (architecture section 6.2). C1 is a cap_cmim array
from kulref, and the switch SLT1 is sampled on its bottom plate.

| pin | direction | what |
|---|---|---|
| BL | analog | the bitline |
| C1 | analog out | the hold node, C1's top plate, to the sense amplifier's V_C1 input |
| S1 | in, 3.3 V logic | high: SLT1 closed, C1 follows BL; falling: C1 holds |
| RD2 | in, 3.3 V logic | the read-2 enable of the read source; here, delayed by two inverters, it closes the bottom-plate switch again (below) |
| VDD, VSS | supply | 3.0 to 3.6 V |

RD2 is the same pin as the read source's, so the macro adds no pin for it: the bottom-plate switch must
close again after the top switch has opened and before the latch. The top switch must also be open
before BL starts to move, so the sequencer must raise RD2 at least 3 ns after S1 falls (at slow_hot the
top switch's gate is below 1.0 V 2.3 ns after S1, extracted).

## Topology

| part | devices | why |
|---|---|---|
| C1 | 4 cap_cmim units of 7 um x 7 um (298.5 fF at tt), 2 x 2 in a ring of dummies; top plates on C1, bottom plates on BP | the hold error's varying part scales with 1 / C1; 200 fF leaves 0.37 mV 3 sigma at fast_cold (table below) |
| top switch MT | sg13_hv_nmos W 4 um (2 fingers), L 0.45 um, BL to C1 | R_on 636 ohm at slow_hot (docs/analysis.md section 4.3) |
| bottom-plate switch MB | sg13_hv_nmos W 1.2 um, L 0.45 um, BP to VSS | opens first, so that MT's charge finds C1 floating and goes to BL; its width sets the hold error's fixed part about 0 (below) |
| MT's gate GT | S1 through two inverters; the second pulls down through W 0.6 um, L 2 um | GT falls in about 1 ns on its wiring, so most of MT's channel charge leaves through BL |
| MB's gate GB | S1 or RD2 delayed (two inverters, a NOR and an inverter) | MB opens at S1 and closes again about 1.3 ns after RD2, with MT open by then |
| GB's load | an inverter on GB (P W 1 um, N W 0.5 um, L 0.5 um), its output GBD on its own wiring and nothing else | its input and Miller capacitance slow GB's last 0.2 V from 0.10 ns to 0.22 ns (ff, 3.6 V, 125 C, extracted): MB, still in weak inversion while BP lies below VSS, returns most of its channel charge to VSS (below) |
| sense amplifier input stand-in | sg13_hv_pmos W 2 um, L 1 um, gate on C1, source, drain and body on VDD | the load the amplifier will put on C1 until it is built |

A read runs as follows. While S1 is high both switches conduct and C1 follows BL through MT and MB
in series. When S1 falls, GB falls within 0.2 to 0.7 ns and MB opens, so C1's bottom plate floats and
its charge is fixed. GT falls about 0.5 ns later, slowly, and MT opens. With the bottom plate floating,
the hold node has only its own parasitic capacitance (and the series C1 and BP's), so nearly all of MT's
channel charge goes back to BL, and the little that lands on C1 moves both plates together. When RD2
rises, MB closes after the delay and BP returns to VSS. C1 then holds V_BL at the instant MB opened, with
the hold error of the next section.

The plain bottom-plate form, with BP left floating up to the latch, does not work here. The sense
amplifier reads C1's top plate against VSS, and with BP floating the top plate has almost no
capacitance to VSS, so MT's injection moves it by hundreds of mV (candidate c below). Closing MB again
restores C1 as a capacitor to VSS.

## The hold error's fixed part

Once MT is open, C1's top plate keeps its charge, C1 (V_top - V_BP) + C_t V_top, with C_t its own
capacitance (about 19 fF extracted: the wiring to VSS and VDD, the amplifier's input). When MB closes
again and BP returns to VSS, V_C1 = V_BL + (C1 d - C_t dH) / (C1 + C_t): d is the change of C1's own
voltage between S1's fall and MB's closing (MB's channel charge, left while MT still holds the top
plate, less what BP's 18 fF to VSS takes from C1 as the island falls), dH the top plate's fall over the
same time (BL's own dip from MT's channel charge, which the top plate follows until MT is off, and MT's
last charge on the floating island). The two terms move apart with the MOS corner, the temperature
and V_BL1. At ff, 3.6 V, 125 C for a low cell (V_BL1 0.18 V) d is 6.4 mV and dH 69.7 mV: (300 x 6.4 - 19 x 69.7) / 319 = +1.8 mV against
+2.4 mV simulated (the table below). With MB of 1 um and no load on GB, d is 14.5 mV and dH 75.8 mV at
the same point, +9.1 mV by hand and +9.7 mV simulated, as large as a low cell's margin
(docs/wholeread.md). The load on GB slows its last 0.2 V, so that MB, conducting weakly while BP lies
below VSS, returns most of its channel charge to VSS before it is off; MB's width (1.2 um) was chosen with it to put
the fixed part near 0 where the margins are least.

sh alone, extracted: I1 (93.9 uA) into a resistor for V_BL1 and 170 fF, 2.07 I1 from RD2, the drawn
drivers; hold error = V_C1 at LAT (38 ns) less V_BL as S1 falls (26 ns), no mismatch. From
`scripts/sh_fixed.sh` (benches/own/sh_fixed.sp) at the commit of this page, and for the form with MB of
1 um and no load on GB, its extracted layout at 8f313ba:

| MOS, T, VDD | V_BL1 (V) | MB 1 um, GB unloaded (mV) | drawn (mV) |
|---|---|---|---|
| ff, 125 C, 3.6 V | 0.18 | +9.69 | +2.37 |
| ff, -40 C, 3.6 V | 0.18 | +4.60 | -3.12 |
| ss, 125 C, 3.0 V | 0.30 | +4.93 | -0.02 |
| ss, -40 C, 3.0 V | 0.30 | +2.03 | -3.00 |
| tt, 27 C, 3.3 V | 0.25 | +4.54 | -1.56 |
| tt, 27 C, 3.3 V | 0.40 | +2.70 | -3.23 |
| tt, 27 C, 3.3 V | 0.382 | +2.86 | -3.09 |

A low cell is hurt by a positive fixed part where its margin is least (ff, 3.6 V, V_BL1 about 0.2 V), a
high cell by a negative one where its margin is least (ss, 3.0 V, V_BL1 about 0.3 V); the rest of the
spread lies where the margins are wide. The BSEL table does not take the fixed part in (its margins
assume an ideal hold); docs/wholeread.md reads the whole read with it at every crossing of the ranges.

## Candidates

One bitline each (the slowest cell's 4.07 kohm in read 1, 196 fF), C1 200 fF, ideal gate drives with
0.1 ns edges, tt, no mismatch. Hold error = V_C1 11 ns after S1 falls less V_BL as S1 falls. From
benches/own/sh_candidates.sp (ngspice, tt, V_BL 0.382 V).

| candidate | hold error (mV), no mismatch | mean (mV), 24 samples | 3 sigma (mV), 24 samples |
|---|---|---|---|
| a: one 4 um switch | -55.40 | -55.457 | 0.720 |
| b: a 4 um switch and a 2 um dummy on C1 | +3.44 | +3.360 | 1.316 |
| c: a 1 um bottom-plate switch opening first, BP left floating | -310.25 | -310.174 | 6.474 |
| d: as c, MB closing again 1 ns after MT opens | -13.85 | -13.821 | 0.548 |
| e: one 1 um switch | -14.79 | -14.746 | 0.232 |

The samples columns come from `python3 scripts/sh_mismatch.py --samples 24 --jobs 3 --candidates` (the
same deck with the kit's mismatch libraries, seeds 1 to 24). The half-size dummy (b) removes most of the
mean, but the main switch's and the dummy's injections vary independently, so the varying part adds
up. The small switch alone (e) varies least, but its 2.7 kohm at slow_hot slows read 1 by about 4 ns
and its charge depends on V_BL, so it differs from cell to cell. The hold error's varying part must
stay under 0.3 mV 3 sigma (architecture section 7), so d it is, with the slow edge on MT and the larger
C1 of the next table.

## Mismatch

Schematic, on the ideal bitline above with the drawn drivers and the amplifier stand-in, RD2 3 ns after
S1, the kit's mismatch libraries, seeds 1 to 24: `python3 scripts/sh_mismatch.py --samples 24 --jobs 2`
(benches/own/sh_hold.sp, at the commit of this page). The 3 sigma is about the mean.

| variant | corner | hold error mean (mV) | 3 sigma (mV) | MB off after S1 (ns) | MT's gate below 1.2 V (ns) | MB on after S1 (ns) |
|---|---|---|---|---|---|---|
| as drawn | tt | -0.512 | 0.335 | 0.26 | 0.48 | 3.37 |
| as drawn | slow_hot | -0.832 | 0.239 | 0.36 | 0.71 | 3.52 |
| as drawn | fast_cold | -0.882 | 0.461 | 0.20 | 0.34 | 3.28 |
| C1 of 200 fF | tt / slow_hot / fast_cold | | 0.497 / 0.368 / 0.675 | | | |
| MT without mismatch | tt / slow_hot / fast_cold | | 0.363 / 0.247 / 0.495 | | | |
| MB without mismatch | tt / slow_hot / fast_cold | | 0.283 / 0.212 / 0.389 | | | |

MT, MB and the drivers share what varies; with 24 samples a 3 sigma is known to about 15 %, so the row
without MT's mismatch lies within it of the drawn one. GB's slow last 0.2 V, which sets the fixed part,
makes MB's share larger: MB returns its charge in weak inversion, where its threshold's mismatch counts
more. The drivers enter through MT's gate edge: their wiring in the
layout (15 to 22 fF a net, extracted) slows the edges, and the drivers were sized up for it, which made
the schematic's edges faster than the layout's.

Five designs were tried against the design target of 0.3 mV 3 sigma (architecture section 7). None
meets it at every corner together with a read 1 short enough for the 40 ns read:

| design | tt | slow_hot | fast_cold | read 1 for 0.1 % at slow_hot | where |
|---|---|---|---|---|---|
| C1 200 fF, MB 1 um, small drivers | 0.295 | 0.235 | 0.370 | about 17.5 ns | schematic, 24 samples (scripts/sh_mismatch.py at af030d0) |
| C1 300 fF, MB 1 um, GB unloaded | 0.33 | 0.26 | 0.41 | 21 ns | extracted, 40 samples (the `.ci/run` of 37c7263) |
| C1 300 fF, MB 1.2 um, GB loaded (drawn) | 0.35 | 0.27 | 0.48 | 21 ns | extracted, 40 samples (the `.ci/run` of 56162cd) |
| C1 300 fF, MB 0.7 um | 0.27 | 0.22 | 0.33 | 22.5 ns | extracted sh with XMB narrowed in the netlist, 20 samples, ngspice by hand |
| C1 300 fF, MB 1 um, GT pulled down through rhigh (W 0.5 um, L 10 um) | 0.52 | 0.43 | 0.64 | | schematic with the extracted wiring as capacitors, 24 samples, by hand |

The drawn design gives up some of the varying part (0.41 to 0.48 mV at fast_cold) for a fixed part
near 0 (GB's slow last 0.2 V, above). The resistor's own mismatch moves MT's edge more than the MOS
corners do. A larger C1 would meet the
target at about 2 ns more of read 1 for every 50 fF. The drawn design keeps read 1 at 21 ns, and the
row sh_hold_error stays a printed (stretch) row with this shortfall on signoff/pending.

## What C1 costs

C1 loads the bitline through read 1, so it sets read 1's length: the settling ODE gives 17.42 ns to
0.1 % at slow_hot for 300 fF against 12.96 ns for 200 fF (docs/analysis.md section 4.4, the slowest
cell, MT 4 um, MB 1 um; the drawn 1.2 um MB is a little faster). The divider bench, with the cell as a plain 4.07 kohm resistor (the MTJ's
differential resistance is lower), needs 21 ns on the extracted layout: -0.078 % at 21 ns at slow_hot, the least of 40 samples
(the `.ci/run` of 56162cd). The bench therefore runs read 1 for 21 ns. By the phase count of docs/analysis.md
section 4.5, with 3 ns from S1 to RD2, the read takes about 39 ns of the 40 ns allowed, so the
sequencer's issue will recount the phases from the macro's own settling.

## Results

The divider bench (benches/divider.sp) drives sh as in a read and prints its figures beside the
divider's; docs/div.md has the bench and the rows' figures.
