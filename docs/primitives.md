# kulref primitives: characterisation

Figures from `signoff run signoff/primitives.toml` inside `.ci/run`, on a clean clone of commit
6b80042, 2026-12-22 (SIGNOFF PASS; the mirror figures are the same as in the run of eface1b), and,
for the resistor strings and the cap arrays, of commit c584691, 2026-12-22 (SIGNOFF PASS; the mirror
and pair figures of that run are the same to the last digit). Extracted layout netlists (signoff's pex), kit mismatch models,
40 fixed-seed samples at each corner. A row's figure is mean +/- 3 sigma about the mean; the row's
limit applies to both.

Corners: tt (3.3 V, 27 C), slow_hot (ss, 3.0 V, 125 C, res and cap wcs), fast_cold (ff, 3.6 V, -40 C,
res and cap bcs).

## Ratioed common-centroid PMOS mirror (kulref/mirror.py)

| cell | groups (units) | unit W x L | area | wiring cap |
|---|---|---|---|---|
| mirror_1x2 | IN 1, OUT 2 | 2 um x 1 um, sg13_hv_pmos | 263.5 um^2 | 7.1 fF |
| mirror_28x13 | IN 4, O2 28, O1 13 (3 rows of 15, point-symmetric) | 4 um x 4 um, sg13_hv_pmos | 3666.4 um^2 | 282.0 fF |

Bench `mirror` (benches/mirror.sp): DC; mirror_28x13 with 27.43 uA in, both outputs held at 0.6 V,
error of I(O2)/I(O1) against 28/13; mirror_1x2 with 10 uA in, output held at the input's voltage,
error of I(OUT)/I(IN) against 2.

| row | limit | tt | slow_hot | fast_cold | hand 3 sigma (fast_cold) |
|---|---|---|---|---|---|
| mirror28_ratio, mean -/+ 3 sigma | +/-0.7 % | -0.378 / +0.379 % | -0.313 / +0.312 % | -0.439 / +0.442 % | 0.40 % |
| mirror12_ratio, mean -/+ 3 sigma | +/-6.6 % | -5.20 / +4.98 % | -4.31 / +4.10 % | -6.04 / +5.81 % | 5.0 % |

The hand column is the derivation written beside each row in signoff/primitives.toml (the kit's
Pelgrom coefficients and the unit's gm/Id from one operating point). The simulated 3 sigma lies 10 %
and 18 % above it; a 3 sigma from 40 samples scatters by about +/-11 % (1 sigma), so both agree
within the sampling, and neither is off by a factor of 2.

Planted fault `mirror28_unit_missized` (tests/faults/mirror28_unit_missized.patch, the centre O1 unit
20 % wide): caught by `spec:mirror28_ratio` in the same run.


## ABBA matched pair (kulref/pair.py)

Each device (A, B) is 2 x rows units of W x L in parallel; rows A B B A, then B A A B, mirrored about
x, a dummy at both row ends, a dummy row above and below, inside the guard ring of its kind.

| cell | device | units each | unit W x L, fingers | gate area each | ring | area | wiring cap |
|---|---|---|---|---|---|---|---|
| pair_n1 | sg13_hv_nmos | 2 | 1 um x 0.5 um, 1 | 1 um^2 | ptap, VSS | 284.0 um^2 | 11.3 fF |
| pair_n8 | sg13_hv_nmos | 4 | 2 um x 1 um, 1 | 8 um^2 | ptap, VSS | 505.0 um^2 | 30.5 fF |
| pair_n64 | sg13_hv_nmos | 4 | 8 um x 2 um, 2 | 64 um^2 | ptap, VSS | 1342.5 um^2 | 75.1 fF |
| pair_p8 | sg13_hv_pmos | 4 | 2 um x 1 um, 1 | 8 um^2 | ntap, VDD | 523.4 um^2 | 31.1 fF |

Bench `pair` (benches/pair.sp): DC, each device diode-connected and fed the same current, 2 uA per
square of its total W/L (8, 16, 32 and 16 uA); dvgs = Vgs(A) - Vgs(B), magnitudes for the PMOS pair.
The bench also prints each device's gm/Id from a second operating point at 1 % more current; these
set the limits' derivation in signoff/primitives.toml.

| row | limit | tt | slow_hot | fast_cold | hand 3 sigma (slow_hot) |
|---|---|---|---|---|---|
| pair_n1_dvgs, mean -/+ 3 sigma | +/-39.7 mV | -25.35 / +28.73 mV | -25.15 / +28.40 mV | -25.49 / +28.99 mV | 29.9 mV |
| pair_n8_dvgs | +/-14.1 mV | -12.15 / +12.52 mV | -12.18 / +12.51 mV | -12.13 / +12.52 mV | 10.6 mV |
| pair_n64_dvgs | +/-5.0 mV | -4.04 / +4.12 mV | -4.03 / +4.10 mV | -4.04 / +4.12 mV | 3.76 mV |
| pair_p8_dvgs | +/-9.4 mV | -7.60 / +8.25 mV | -7.63 / +8.33 mV | -7.60 / +8.21 mV | 7.08 mV |

The three corners draw the same 40 seeds, and the spread is threshold mismatch, which the corners do
not change: the three columns differ by under 1 %. Against the hand 3 sigma the simulated one lies
9 % low (pair_n1) to 16 % (pair_n8) and 12 % (pair_p8) high; a 3 sigma from 40 samples scatters by
about +/-11 % (1 sigma), so all four agree with the kit's model within the sampling. The means (+1.7,
+0.18, +0.04 and +0.33 mV) are a few percent of sigma.

### Pelgrom plot

![sigma(delta Vgs) against 1/sqrt(WL)](pelgrom.png)

docs/pelgrom.png, made by `python3 scripts/pelgrom.py --values VALUES --run "..."` (`make pelgrom`)
from the spec values of the run above (build/signoff/primitives/spec/values.csv of the clean clone
of 6b80042):

| cell | device | gate area | 1/sqrt(WL) | sigma tt | slow_hot | fast_cold | kit model sigma(dVt) |
|---|---|---|---|---|---|---|---|
| pair_n1 | nmos | 1 um^2 | 1.000 /um | 9.01 mV | 8.92 mV | 9.08 mV | 9.90 mV |
| pair_n8 | nmos | 8 um^2 | 0.354 /um | 4.11 mV | 4.12 mV | 4.11 mV | 3.50 mV |
| pair_n64 | nmos | 64 um^2 | 0.125 /um | 1.36 mV | 1.36 mV | 1.36 mV | 1.24 mV |
| pair_p8 | pmos | 8 um^2 | 0.354 /um | 2.64 mV | 2.66 mV | 2.64 mV | 2.25 mV |

## Guard rings (kulref/guardring.py)

| cell | ring | inner box | ring width | probe device | area |
|---|---|---|---|---|---|
| ring_ntap_20x10 | ntap in NWell, VDD | 20 um x 10 um | 1.0 um | sg13_hv_pmos 2 um x 1 um | 280.6 um^2 |
| ring_ptap_20x10 | ptap in pSD, VSS | 20 um x 10 um | 0.5 um | sg13_hv_nmos 2 um x 1 um | 242.6 um^2 |

A ring is a wire, and signoff's LVS judges no cell without a device, so each ring cell holds one
probe device with gate and source on the ring and its drain on the port D; LVS then also shows that
the ring ties the device's body. Both are DRC and LVS clean in the same run; no bench measures them.
The ntap ring is drawn 1 um wide, the width the kit's ntap1 needs for NBL.a; kulref draws its own
rings (Activ, contacts and Metal1, no nBuLay), which pass the kit's deck at 0.5 um as well (the
ptap cell and every array's ring).

## Resistor string (kulref/resstring.py)

N equal units side by side in series (alternate ends joined on Metal1), a dummy unit at each end with
both ends on the ring, a ptap ring on VSS (the units' body), ports TOP (node 0), TAP and BOT on Metal2.
`paired=True` lays a cap_cmim unit over each resistor unit, in parallel with it (the compensated divider
of the architecture, section 6.3): the bottom plate meets the unit's lower end by a via stack, the top
plate runs past the MIM to a TopVia1 and a stack onto the upper end.

| cell | units | unit W x L | capacitor a unit | R (tt) | area | wiring cap |
|---|---|---|---|---|---|---|
| rstring_rhigh16 | 16 rhigh + 2 dummies, tap at node 8 | 2.3 um x 180 um | | 1.77 Mohm | 11456 um^2 | 909 fF |
| rstring_rppd16 | 16 rppd + 2 dummies, tap at node 8 | 2.0 um x 20 um | | 41.9 kohm | 1437 um^2 | 105 fF |
| rstring_rhigh16c | as rstring_rhigh16, paired | 2.3 um x 180 um | cap_cmim 1.7 um x 178.1 um, 454 fF | 1.77 Mohm | 11456 um^2 | 1539 fF |

The unit areas are set by the ratio limit: sigma(alpha) = sigma(unit) / sqrt(N), and sigma(unit) of
rhigh is about 5.5 % um / sqrt(W L) (a probe of single units over 200 seeds, tt: 0.5 x 40 um 1.25 %,
2 x 40 um 0.58 %, 2.3 x 180 um 0.252 %; rppd 2 x 20 um 0.259 %). rhigh's length gives at least 1.5 Mohm
at every corner (fast_cold, bcs: 1.543 Mohm least of 40 samples).

Bench `string` (benches/string.sp): 1 V across each string, DC; the paired string also stepped 0 to
1 V in 100 ps and read 12 ns after the step.

| row | limit | tt | slow_hot | fast_cold | hand 3 sigma |
|---|---|---|---|---|---|
| string_rhigh_ratio, mean -/+ 3 sigma | +/-0.3 % | -0.170 / +0.193 % | -0.170 / +0.193 % | -0.170 / +0.193 % | 0.189 % |
| string_rppd_ratio | +/-0.3 % | -0.228 / +0.190 % | -0.229 / +0.190 % | -0.228 / +0.189 % | 0.194 % |
| string_rhigh_r, every sample | at least 1.5 Mohm | 1.767 to 1.771 Mohm | 1.756 to 1.760 Mohm | 1.543 to 1.546 Mohm | |
| string_rhighc_ratio_dc | +/-0.3 % | -0.131 / +0.159 % | -0.131 / +0.159 % | -0.130 / +0.159 % | 0.189 % |
| string_rhighc_ratio (stretch: 12 ns and DC, the larger), nominal | +/-0.3 % | **-79.70 %** | **-78.13 %** | **-80.72 %** | see below |

### The paired string misses at 12 ns

12 ns after the step the tap is set by the capacitive ladder that the paired units form, and every
inner node of that ladder carries the rhigh bodies' capacitance to the substrate: in the kit's rhigh
model card about 47 fF a node for these units, against 454 fF a unit. A ladder of 16 series
capacitors C with a shunt c at each inner node (kulref/analysis/ladder.py, a nodal solution) gives
at the half:

| c / C | tap error |
|---|---|
| 0.1026 (this cell, from the model card) | -84.5 % |
| 0.01 | -25.2 % |
| 0.001 | -3.1 % |
| 0.0001 | -0.32 % |

Three designs simulated with the kit's models at tt, schematic, no mismatch
(benches/own/compensated_string.sp, run by `python3 -m kulref.sweep` and held against the ladder by
tests/test_sweep.py):

| design | resistor unit | capacitor unit | 12 ns (simulated) | ladder | DC |
|---|---|---|---|---|---|
| a, the drawn cell | rhigh 2.3 x 180 um | 1.7 x 178.1 um, 454 fF | -79.4 % | -84.5 % | -0.0001 % |
| b, ten times the capacitance | rhigh 2.3 x 180 um | 17 x 178.1 um, 4.5 pF | -25.2 % | -25.7 % | -0.0001 % |
| c, a narrow body | rhigh 0.5 x 39 um | 1.7 x 178.1 um, 454 fF | -18.1 % | -21.9 % | -0.0001 % |

The shunt would have to be under 1e-4 of a unit's capacitance (hundreds of pF a unit), and a narrow
body that shrinks it loses the DC matching (sigma(alpha) grows as 1/sqrt(W L)). Grading the units'
capacitors to cancel the shunt would have to track the shunt's corners to 0.4 %. The row stays open
on signoff/pending (brief:primitive:resistor_string), best figure -18.1 % (design c); the divider
block must reach the ratio at the latch another way (review F6).

## cap_cmim unit array (kulref/caparray.py)

Whole columns per group in a mirror-symmetric order (every group's centroid at the centre), a dummy
column between two neighbouring columns of one group, a ring of dummy units; one Metal5 plane under
every unit (BOT); each column's top plates one TopMetal1 strip, each group's columns joined over the
ring by TopMetal2 hops to the group's TopMetal1 bus; every dummy's top plate on BOT.

| cell | groups | unit | layout | area | wiring cap |
|---|---|---|---|---|---|
| cap_2x8 | A 8, B 8 units | 7 um x 7 um, 74.6 fF | columns D A B D B A D, 4 active rows, dummy ring | 3075.5 um^2 | 86.6 fF |
| cap_300f | C 4 units | 7 um x 7 um | 2 x 2 active, dummy ring | 1180.9 um^2 | 28.9 fF |

Bench `cap` (benches/cap.sp): AC at 1 MHz, 1 V on one group's port, every other port at 0 V,
C = -Im(I) / (2 pi f); A and B from the same mismatch sample.

| row | limit | tt | slow_hot | fast_cold | hand |
|---|---|---|---|---|---|
| cap2_ratio, mean -/+ 3 sigma | +/-0.3 % | -0.181 / +0.213 % | -0.183 / +0.212 % | -0.179 / +0.213 % | 3 sigma 0.205 %, mean +0.011 % |
| cap2_ca | 566 to 687 fF | 625.2 / 627.2 fF | 684.2 / 686.3 fF | 566.4 / 568.1 fF | 626.1 / 685.2 / 567.2 fF nominal |
| cap300_c | 280 to 342 fF | 310.0 / 311.3 fF | 339.5 / 340.8 fF | 280.6 / 281.7 fF | 310.7 / 340.2 / 281.2 fF nominal |

The hand column is the derivation beside each row in signoff/primitives.toml (the kit's cap_cmim area
and perimeter terms, its wcs/bcs scale of 1.1 and 0.9 on the area term, its temperature coefficients,
the extracted wiring, 1 % / sqrt(W L) per unit for mismatch). Without the dummy column between the two
B columns the ratio carried +0.97 % at tt (one run at --samples 0): the outer active columns alone
faced the ring.

## Capacitive divider array (kulref/caparray.py, common_top)

The read path's capacitive divider needs the plates the other way round: `caparray(..., common_top="BO")`
puts every active top plate on one port, the tap, and gives each group's bottom plates a port of their
own. The bottom plates' Metal5 capacitance to the substrate then hangs on the divider input and on VSS,
not on the tap. The placement is the same as in the other arrays (whole columns, common centroid,
separating dummy columns, a ring of dummies).

Each active column has a Metal5 island of its own, one Metal5 space from the dummies' plane (M5.e, or
M5.f once any band of Metal5 is 10 um wide). The island is widened on its right to a column of Via4,
0.81 um off every MIM (the kit's Magic rule MIM.i), which lands on a Metal4 strip. T's strips run up and
B's run down to a Metal4 feed under the dummies' Metal5, and each feed leaves the array on the left to
its pin. The top plates hop over the top dummy row on TopMetal2 to one TopMetal1 bus. Every dummy has
both plates on BOT, so netgen and KLayout drop them as shorted devices and the rule check sees them as
dummies.

| port | layer | net in the divider |
|---|---|---|
| T | Metal4 | C_t's bottom plates, the divider input |
| B | Metal4 | C_b's bottom plates, VSS |
| BO | TopMetal1 | every active top plate, the tap |
| BOT | TopMetal1 | the dummies, tied to VSS |

| cell | groups | unit | layout | area | tap's other load |
|---|---|---|---|---|---|
| capdiv_4x4 | T 4, B 4 units | 7 um x 7 um, 74.6 fF | columns D T B D B T D, 2 active rows, dummy ring, pitch 8.89 um x 8.44 um | 2370.3 um^2 | 19.01 fF |

The feeds run in the narrow Metal5 margin between the dummy row's MIMs and the islands. Magic's
extraction takes no shield from the Metal5 under a MIM, so a first cut with the top feed under the
dummies' MIMs gave T 0.08 fF more to the hops than B (+0.03 % on the ratio at --samples 0). In the margin
the two groups differ by 0.004 fF.

Bench `capdiv` (benches/capdiv.sp): AC at 1 MHz, 1 V on BO, and T, B and BOT at 0 V on sources of their
own. C(T) and C(B) are the currents into their sources, and the tap's other load is the rest of BO's
current (capdiv_load_ff, printed without a row). Figures from `signoff run signoff/primitives.toml -j 2`
on the tree of commit aeea224, 2026-12-23 (SIGNOFF PASS), 40 fixed-seed samples a corner:

| row | limit | tt | slow_hot | fast_cold | hand |
|---|---|---|---|---|---|
| capdiv_ratio, mean -/+ 3 sigma | +/-0.41 % | -0.336 / +0.347 % | -0.336 / +0.347 % | -0.335 / +0.347 % | 3 sigma 0.300 %, mean +0.001 % |
| capdiv_ct | 271 to 332 fF | 300.66 / 302.13 fF | 330.11 / 331.72 fF | 271.26 / 272.59 fF | 301.36 / 330.88 / 271.89 fF nominal |
| capdiv_cb | 271 to 332 fF | 300.70 / 302.05 fF | 330.16 / 331.64 fF | 271.31 / 272.51 fF | 301.35 / 330.87 / 271.89 fF nominal |
| capdiv_load_ff (no row) | | 19.01 fF | 19.01 fF | 19.01 fF | 14.63 fF to BOT + 4.38 fF to the substrate |

The hand column is the derivation beside the rows in signoff/primitives.toml. The measured sigma of the
ratio, 0.114 %, is 1.14 times the hand figure of 0.100 %, inside the 1.22 that a 40-sample estimate
allows. With 4 units a group the ratio's 3.98 sigma is 0.40 %, over the 0.3 % that cap2_ratio holds. The
divider's alpha moves by about half the ratio's error, 0.20 % against the alpha target of 0.3 %
(architecture section 7), and the C_p terms must fit in the rest. The tap's other load is wiring only,
so it is the same at every corner (the TopMetal1 and TopMetal2 of the tap beside and over the dummies,
and the bus).

The cell passes the kit's DRC and signoff's LVS in that run, `make rules` (no finding) and `make klvs`
(netlists match). Without common_top the function draws what it drew before: cap_2x8 and cap_300f drawn
at f63a21f and at aeea224 show no differences under `strmxor`.

## Layout rule check (kulref/rules.py, `make rules`)

Over every GDS in build/gds, from the flattened geometry: every unit of a matched MOS array lies inside
a closed tap ring of its kind, closed on Metal1 and contacted all round; every matched array (MOS,
resistor string, capacitors) has a dummy at both ends of each row, and every MOS or capacitor array a
dummy row at the bottom and top (capacitors paired over a string excepted). In the run of c584691:
13 GDS files, no finding.
The read path's planted faults guard_ring_removed and dummy_row_removed (tests/faults/) are both caught
(`make rules` prints MISSING GUARD RING and MISSING END DUMMY) by `signoff run signoff/readpath.toml`.

## KLayout LVS

`make klvs` (the kit's KLayout LVS deck, run 2026-12-22 on the tree of c584691, each cell's run folder
emptied first): mirror_1x2, mirror_28x13, pair_n1, pair_n8, pair_n64, pair_p8, ring_ntap_20x10,
ring_ptap_20x10, rstring_rhigh16, rstring_rppd16, rstring_rhigh16c, cap_2x8 and cap_300f: netlists
match. (KLayout merges each string's series units, as netgen does.)
