# kulref primitives: characterisation

Figures from `signoff run signoff/primitives.toml` inside `.ci/run`, on a clean clone of commit
6b80042, 2026-12-22 (SIGNOFF PASS; the mirror figures are the same as in the run of eface1b). Extracted layout netlists (signoff's pex), kit mismatch models,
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

## Layout rule check (kulref/rules.py, `make rules`)

Over every GDS in build/gds, from the flattened geometry: every unit of a matched MOS array lies inside
a closed tap ring of its kind, closed on Metal1 and contacted all round, and every array has a dummy at
both ends of each row and a dummy row at the bottom and top. In the same run: 8 GDS files, no finding.
The read path's planted faults guard_ring_removed and dummy_row_removed (tests/faults/) are both caught
(`make rules` prints MISSING GUARD RING and MISSING END DUMMY) by `signoff run signoff/readpath.toml`.

## KLayout LVS

`make klvs` (the kit's KLayout LVS deck, run 2026-12-22 on the tree of 6b80042): mirror_1x2,
mirror_28x13, pair_n1, pair_n8, pair_n64, pair_p8, ring_ntap_20x10 and ring_ptap_20x10: netlists match.
