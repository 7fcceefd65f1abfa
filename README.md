# kulref

kulref is a Python layout-primitive library for IHP SG13G2 thick-oxide (3.3 V) devices, and a
nondestructive self-reference read path for 1T1J magnetic cells built from it.

## Set up and run

    make          # Python dependencies into build/venv, the MTJ model, every cell's GDS, the demo at tt
    make test     # every test and both signoff runs, then the list of what is still open

`make` installs the Python dependencies itself on its first run (pyproject.toml: klayout, numpy,
sympy; test extra: pytest). It also needs, on PATH: GNU make, python3 (3.11) with venv, ngspice 45,
OpenVAF, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`).

The project's sign-off is the `signoff` command (`signoff help`), a tool the project needs and does
not ship. Only a run that ends **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failure is
on `signoff/pending`, the list of what is not met or not built yet; no release is cut while it holds a
row.

| target | what it builds or runs |
|---|---|
| `make gds` | `build/gds/NAME.gds` from `cells/NAME/layout.py` |
| `make rules` | kulref's layout rule check over build/gds (guard rings, end dummies) |
| `make osdi` | `build/osdi/mtj.osdi` from `models/mtj.va` (OpenVAF) |
| `make demo` | the hand analysis of the design's cell, the BSEL table, the independent ngspice sweeps, the mirror bench at tt |
| `make analysis` | kulref/analysis/bsel_table.txt and docs/analysis.md (both generated; runs ngspice) |
| `make test` | `make rules`, then `signoff run signoff/readpath.toml` beside pytest and `signoff run signoff/primitives.toml` (these two niced, so that they fill the cores the read path's planted fault leaves idle), then the pending list; either side failing fails it |
| `make klvs` | the kit's KLayout LVS deck on each cell (the customer's request; signoff's LVS is the sign-off) |
| `make iref-extremes` | the reference's I2-equivalent, least and greatest at each corner and extreme, from the last read-path run |
| `make rcs-op` | the read source's operating points at 3.0 / 3.3 / 3.6 V, five MOS corners, -40 / 27 / 125 C (the table of docs/rcs.md) |
| `make pelgrom RUN="..."` | docs/pelgrom.png from the last primitives run (installs the plot extra, matplotlib) |
| `make mc SAMPLES=N` | the mirror bench with N mismatch samples at each corner (not a sign-off) |
| `make clean` | removes build/ |

`.ci/run` is the CI entry: it installs what it uses and runs `make test`.

## What is here

| part | where | state |
|---|---|---|
| hand analysis of the design's cell (dR_Lmax 10 ohm) and the pessimistic one (100 ohm): equal-margin beta, bounds on beta, alpha, R_T shift | kulref/analysis, `python3 -m kulref.analysis`, docs/analysis.md | done |
| R_T(I) of the access device over five MOS corners, -40 to 125 C, 3.0 to 3.6 V | benches/own/rt_access.sp, kulref/analysis/access.py | done |
| BSEL table: four temperature bands, beta of each over its whole band, in the mirror's units | `python3 -m kulref.analysis.bsel`, kulref/analysis/bsel_table.txt (generated, committed) | done |
| bitline capacitance, settling, read-time budget; error budget of each band | kulref/analysis/bitline.py, budget.py, docs/analysis.md sections 4 and 5 | done |
| CI count of the specification; the column stand-in timed with ideal blocks and with the extracted read source | benches/own/column_standin.sp, column_standin_rcs.sp, docs/ci-time.md, docs/column-standin-rcs.md | `.ci/run` 690 s on 8 cores, 1,294 s on 2 (2531fd0); projected 52 minutes on 2 cores with the column at its budget, which the real source's stand-in misses 8 times |
| MTJ compact model (Verilog-A) | models/mtj.va | done |
| independent ngspice sweep of beta and margins | benches/own/beta_sweep*.sp, kulref/sweep.py | done |
| matched MOS array (end dummies, dummy rows, tap strips, ring, trunks) | kulref/array.py | shared by the mirror and the pair |
| ratioed common-centroid PMOS mirror, two cells | kulref/mirror.py, cells/mirror_1x2, cells/mirror_28x13 | SIGNOFF PASS (primitives) |
| ABBA matched pair, three NMOS gate areas and one PMOS | kulref/pair.py, cells/pair_n1, pair_n8, pair_n64, pair_p8 | SIGNOFF PASS (primitives) |
| guard rings (ntap, ptap), one cell each | kulref/guardring.py, cells/ring_ntap_20x10, ring_ptap_20x10 | SIGNOFF PASS (primitives) |
| layout rule check: guard rings and end dummies | kulref/rules.py, `make rules` | catches both planted faults of the read path |
| logic row: devices abutted where a source or drain net allows, one tap strip, no dummies; the rule check treats it as logic | kulref/logic.py, cells/logic_n4, logic_p6 | SIGNOFF PASS (primitives: DRC, LVS, pex); rcs and iref draw their logic in it |
| resistor string (rhigh, rppd), end dummies, taps on Metal2, optional paired cap_cmim units | kulref/resstring.py, cells/rstring_rhigh16, rstring_rppd16, rstring_rhigh16c | SIGNOFF PASS (primitives); the paired string's 12 ns ratio is unmet (stretch row; signoff/pending) |
| cap_cmim unit array, common centroid, dummy ring; optionally one common top plate with a bottom plate per group (the divider's) | kulref/caparray.py, cells/cap_2x8, cap_300f, capdiv_4x4 | SIGNOFF PASS (primitives) |
| block assembly: primitives placed in two rows about a routing channel, flattened, nets joined on Metal3 to Metal5; a finished block placed inside another | kulref/block.py, tests/test_block.py | used by iref, rcs, sh and div |
| the read current's reference `iref`: Vgs/R with an rhigh/rppd mix, cascoded mirror, 5-bit trim, start-up, power-down | cells/iref, benches/iref.sp, benches/irefstart.sp, docs/iref.md | its rows met on the extracted layout in `signoff run signoff/readpath.toml` (SIGNOFF OPEN for the blocks not built); the trim's range and largest step are unmet (signoff/pending) |
| the switched read-current source `rcs`: iref, a cascoded 4 : 28 : 13 + m/16 PMOS mirror on a buffered gate line, BSEL splitter, saturated steering pairs with make-before-break, power-down | cells/rcs, benches/ratio.sp, benches/rcsstart.sp, benches/own/rcs_op.sp, docs/rcs.md | its rows and the planted fault mirror_unit_missized met on the extracted layout in `signoff run signoff/readpath.toml` (the `.ci/run` of 2531fd0; SIGNOFF OPEN for the blocks not built; docs/rcs.md); the trim's range and largest step stay unmet, printed by stretch rows (signoff/pending) |
| the sample switch and hold capacitor `sh`: bottom-plate sampling on C1 of 300 fF, the bottom-plate switch closed again after RD2, its gate's load setting the hold error's fixed part near 0 | cells/sh, benches/divider.sp, benches/own/sh_candidates.sp, benches/own/sh_fixed.sp, scripts/sh_mismatch.py, scripts/sh_fixed.sh, docs/sh.md | its gated rows met on the extracted layout in `signoff run signoff/readpath.toml`; the hold error's varying part is over its 0.3 mV design target at tt and fast_cold (stretch row; signoff/pending) |
| the divider `div`: two cap_cmim groups on a common top plate with reset, SLT2, a replica centring the tap's other load; the divider study | cells/div, benches/divider.sp, kulref/analysis/divider.py, docs/div.md, docs/analysis.md section 6 | alpha_error and the planted fault divider_unit_shorted met on the extracted layout in `signoff run signoff/readpath.toml` |
| the whole read on rcs, sh and div: six cells on the 128-cell bitline, each read from power-down with the trim found in the run, the margin at LAT; the study of every crossing of the ranges | benches/wholeread.sp, scripts/read_crossings.py, tests/test_wholeread.py, docs/wholeread.md | row read_sign met at fast_hot on the extracted layout in `signoff run signoff/readpath.toml`; every crossing reads right (docs/wholeread.md) |
| the sense amplifier, the sequencer and the macro | | not built: see signoff/pending |

## Results

From `signoff run signoff/primitives.toml` in `.ci/run` on a clean clone of commit c584691,
2026-12-22 (SIGNOFF PASS): extracted layouts, mean -/+ 3 sigma over 40 mismatch samples at each
corner (the stretch row: one nominal run a corner). More, with the derivations and the Pelgrom plot,
in docs/primitives.md.

| row | limit | tt | slow_hot | fast_cold |
|---|---|---|---|---|
| mirror28_ratio (28:13, 4 um x 4 um units) | +/-0.7 % | -0.378 / +0.379 % | -0.313 / +0.312 % | -0.439 / +0.442 % |
| mirror12_ratio (1:2, 2 um x 1 um units) | +/-6.6 % | -5.20 / +4.98 % | -4.31 / +4.10 % | -6.04 / +5.81 % |
| pair_n1_dvgs (nmos, 1 um^2 each) | +/-39.7 mV | -25.35 / +28.73 mV | -25.15 / +28.40 mV | -25.49 / +28.99 mV |
| pair_n8_dvgs (nmos, 8 um^2 each) | +/-14.1 mV | -12.15 / +12.52 mV | -12.18 / +12.51 mV | -12.13 / +12.52 mV |
| pair_n64_dvgs (nmos, 64 um^2 each) | +/-5.0 mV | -4.04 / +4.12 mV | -4.03 / +4.10 mV | -4.04 / +4.12 mV |
| pair_p8_dvgs (pmos, 8 um^2 each) | +/-9.4 mV | -7.60 / +8.25 mV | -7.63 / +8.33 mV | -7.60 / +8.21 mV |
| string_rhigh_ratio (16 x rhigh 2.3 x 180 um, tap at half) | +/-0.3 % | -0.170 / +0.193 % | -0.170 / +0.193 % | -0.170 / +0.193 % |
| string_rppd_ratio (16 x rppd 2 x 20 um) | +/-0.3 % | -0.228 / +0.190 % | -0.229 / +0.190 % | -0.228 / +0.189 % |
| string_rhigh_r (every sample) | at least 1.5 Mohm | 1.767 Mohm least | 1.756 Mohm least | 1.543 Mohm least |
| string_rhighc_ratio_dc (paired string, DC) | +/-0.3 % | -0.131 / +0.159 % | -0.131 / +0.159 % | -0.130 / +0.159 % |
| string_rhighc_ratio (paired, 12 ns after a step; stretch, unmet) | +/-0.3 % | -79.70 % | -78.13 % | -80.72 % |
| cap2_ratio (2 x 8 units of 7 x 7 um) | +/-0.3 % | -0.181 / +0.213 % | -0.183 / +0.212 % | -0.179 / +0.213 % |
| cap2_ca | 566 to 687 fF | 625.2 / 627.2 fF | 684.2 / 686.3 fF | 566.4 / 568.1 fF |
| cap300_c (4 units) | 280 to 342 fF | 310.0 / 311.3 fF | 339.5 / 340.8 fF | 280.6 / 281.7 fF |

The review table of the plan's design review is docs/review.md.
