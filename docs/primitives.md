# kulref primitives: characterisation

Figures from `signoff run signoff/primitives.toml` inside `.ci/run`, on a clean clone of commit
eface1b, 2026-12-22 (SIGNOFF PASS). Extracted layout netlists (signoff's pex), kit mismatch models,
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

`make klvs` (the kit's KLayout LVS deck, run 2026-12-22 on the same tree): mirror_1x2 and
mirror_28x13, netlists match.
