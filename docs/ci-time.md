# CI time: the count of the whole specification

Budget: `.ci/run` within **7,200 core-seconds** (60 minutes on 2 cores; architecture section 10). The
repair of the hour (issue 17) set `.ci/run` at most 1,500 s on 2 cores and 700 s on 8. Every figure
below names the run that made it; "2 cores" is `taskset -c 0,1` on an 8-core machine whose other cores
were idle or nearly so, "a run" is one ngspice run of one sample.

## `.ci/run`

| commit | cores | make test (s) | read path: spec check / faults (s) | the planted fault mirror_unit_missized | verdicts |
|---|---|---|---|---|---|
| 6c15b19 | 2 | 3,501 | | 942 s | primitives PASS, readpath OPEN |
| 6c15b19 | 8 | 1,973 | 784 / 942 | 942 s | the same |
| 2531fd0 | 8 | **690** | 239 / 408 | 10 s build, 398 s for its 120 runs | the same |
| 2531fd0 | 2 | **1,294** | 850 / 397 | 10 s build, 387 s for its 120 runs | the same |
| 0c810b1 | 8 | **681** | 232 / 406 | | the same (the decks and cells of 2531fd0; documents and one deck comment since) |
| 37c7263 | 2 | **1,572** | 1,010 / 430 | both faults, mirror_unit_missized and divider_unit_shorted, in 430 s | the same; sh and div built, alpha_error and divider_unit_shorted met |
| 56162cd | 8 | **1,458** | 675 / 701 | both faults, one job each, in 701 s | the same; the wholeread bench (row read_sign met at fast_hot) and sh with the fixed part set near 0 |
| 7c9fca7 | 2 | **2,464** | 1,661 / 628 | both faults in 628 s | the same (the cells and benches of 56162cd; documents since) |
| 26b985d | 8 | **1,382** | 630 / 677 | both faults in 677 s | the same (the whole read's trim with PD and BLDIS at 0 V) |

On 2 cores at 7c9fca7 the spec check's benches ran in this order (their run folders' times): ratio
0 to 318 s, divider to 440, iref to 806, irefstart to 858, i2window to 1,349, betaedge to 1,378,
rcsstart to 1,523, and wholeread's one run from 1,448 to 1,656 s (208 s), beside rcsstart. The
benches that 37c7263 also ran ended at 1,523 s against its 1,010 s, while other runs of this work used
cores 4 to 7 (the cause is not looked into).
On 8 cores at 56162cd the fault phase's 240 one-job runs took 701 s, against 430 s on 2 cores at
37c7263 with the same fault benches; the cause is not looked into. Both runs of 2531fd0 were on clean clones with an empty HOME. make test runs `make rules`, then the read
path's sign-off beside pytest and the primitives' sign-off at nice 19 (the Makefile's test target). On 2
cores the side jobs ended 28 s before the read path, inside its fault phase, whose one job leaves the
other core free. The spec check's 531 runs: iref 200, i2window 200, ratio 120, betaedge 5, rcsstart 3,
irefstart 3.

## Seconds a run, before and after

tt, extracted layout, two runs at once on cores 0 and 1, each run folder of `signoff sim ... --corner tt`
run twice by hand (`ngspice -b run.sp`, wall time; signoff's own work, about 0.45 s a run, not in it);
before is ae43ed1 (every device in a matched array, 1,178 MOS in rcs), after is the layout with logic
rows (668 MOS) and the benches of 2531fd0 (ratio), 99cc868 (i2window, betaedge, rcsstart, irefstart) and
009a735 (iref), whose decks are those of 2531fd0.

| bench | runs in CI | before, s a run | after, s a run | what changed |
|---|---|---|---|---|
| ratio | 120 + 120 (fault) | 5.4 to 7.1 | 2.0 to 2.5 | logic rows; two fresh solutions at the corner; at tt the trim's own solution is the corner's I2 |
| i2window | 200 | 5.6 to 6.7 | 2.2 to 2.6 | logic rows; the four extremes as one sweep, hot first |
| iref | 200 | 6.7 to 8.6 | 1.6 to 1.9 | logic rows; every code from six solutions, the extremes as sweeps |
| betaedge | 5 | 18.5 to 19.4 | 4.9 to 5.1 | logic rows; each band as one sweep |
| irefstart | 3 | 17.7 to 18.2 | 13.8 to 14.0 | logic rows |
| rcsstart | 3 | 269 to 278 | 37.8 to 38.2 | logic rows; fine time steps only where a settle is measured, the settled read at 360 ns, one parse |

In the fault phase of the 2-core run a ratio run took 3.2 s with signoff's work, over the three corners
(slow_hot and fast_cold trim in 2.4 and 2.6 solutions, tt in 2.0). Parsing the extracted rcs costs about
2 ms a MOS device (the kit's sg13_hv subcircuit expands some 600 parameter lines an instance), about
1.4 s of every run of the read source; a fresh DC solution about 33 Newton iterations.

## The count

Wall time on 2 cores is the parallel core-seconds over 2 plus the serial fault runs at their own wall
time (architecture section 10), less what the side jobs take from a fault phase's idle core.

| line | runs | core-s a run | core-s | measured or budgeted | run that made it |
|---|---|---|---|---|---|
| read path spec check, built benches (iref, i2window, ratio, betaedge, rcsstart, irefstart) | 531 | 3.2 on average | 1,700 (850 s wall) | measured | `.ci/run` of 2531fd0, 2 cores |
| fault mirror_unit_missized (ratio) | 120 serial | 3.2 | 397 s wall | measured | the same |
| read path drawn checks (drc, lvs, pex of iref and rcs) | | | 36 (18 s wall) | measured | the same |
| setup (venv, osdi, gds, `make rules`) | | | 40 (29 s wall) | measured | the same |
| primitives' sign-off and pytest, beside the fault phase | | | about 370 | measured (ended inside the fault phase) | the same |
| divider (alpha_error, the sh and div rows) | 120 | 1.6 to 2.2 by hand, plus signoff's 0.45 | about 290 | measured | tt, extracted, two runs at once on cores 2 and 3, run folders of `signoff sim ... divider` at 37c7263 |
| faults mirror_unit_missized and divider_unit_shorted | 240 serial | | 430 s wall for both | measured | `.ci/run` of 37c7263, 2 cores |
| wholeread (read_sign, read_hold_fixed) | 1 (fast_hot, nominal) | 256 | 256, as one run of a core while the other benches share the rest | measured | `signoff sim signoff/readpath.toml wholeread --corner fast_hot` at the commit of the repair of sh, one core, seven others busy |
| offset (sa_offset) | 120 | 2 | 240 | budgeted | not built |
| fault autozero_cap_open | 120 serial | 2 | 250 s wall with its build | budgeted | not built |
| read (read_time, energy_per_read) | 123 | 4 | 492 | budgeted | not built |
| startup | 120 | 4 | 480 | budgeted | not built |
| pd | 40 | 2 | 80 | budgeted | not built |
| column | 123 | 8 | 984 | budgeted; the stand-in with the extracted rcs takes 112 to 152 s a run on 2 cores at 1 ns (docs/column-standin-rcs.md), about 15,900 core-s | stand-in: column-rcs branch, b17457e |
| macro drawn checks, views, the sequencer's build and own checks | | | about 180 | budgeted | not built |

Projected with every line at its measure or budget: parallel 5,098 core-s, of which the 370 beside the
fault phases fill the idle core, so (5,098 - 370) / 2 = 2,364 s, plus the three faults' 897 s of wall
time: **3,261 s, 54.4 minutes on 2 cores**, inside the hour. With the column bench as the stand-in
measures it today the projection is about 10,600 s, near three hours.

The `.ci/run` of 7c9fca7 on 2 cores measured 2,464 s for what is built. The lines not built yet, at
their budgets above, add (240 + 492 + 480 + 80 + 984 + 180) / 2 = 1,228 s of parallel time and the
fault autozero_cap_open's 250 s: 3,942 s, over the hour. The per-run figures above, from 2531fd0 and
37c7263, are lower than what that run measured; by this count the hour on 2 cores is exceeded once those
benches are built at their budgets, unless the built benches get cheaper.

So the column bench must get cheaper: the hour leaves it 3,600 - (3,261 - 492) = 831 s of wall time on 2
cores, 1,662 core-s, **13.5 core-s a run at most, about 9 times cheaper than the stand-in's 120 s** with the
extracted read source (the plan's 8 s a run needs 15 times). Most of its timepoints come from the source's
switching and the sixteen 150 ns power-ups, not from the maximum step (a 2 ns step saves 13 % of the
iterations and moves the high cells' margins by 0.5 mV). The other fault rows must hold their 2 s a run:
each second more is 240 s of wall time on any machine, since a fault runs with one job.

## Earlier measurements

The sections below were written as each step landed; their figures belong to the runs they name.

### 1. How CI counts runs

From `signoff help spec` and the locked `signoff/readpath.limits.toml`:

- A row with `samples = 40` runs its bench once per corner and sample: 3 corners x 40 = 120 runs.
  `pd_current` names only tt: 40 runs.
- Rows of one bench at the same corner and seed share their runs (signoff's spec check: "Rows with the
  same bench and conditions share their runs"): the three column rows (`read_errors`, `state_flips`,
  `peak_cell_ua`) are one set of 120 runs, not 360.
- A stretch row with no samples and no corners runs its bench once, unsampled, at every corner:
  `energy_per_read` adds 3 runs of `read`. `macro_area` is a size and simulates nothing.
- A `[[fault]]` with `fails = "spec:ROW"` "simulates that row alone": in a copy of the project, after its
  build (`make gds`) and the extraction that follows, the row's bench runs again at the row's 3 corners x
  40 samples, 120 more runs. `mirror_unit_missized` re-runs `ratio`, `divider_unit_shorted` re-runs
  `divider`, `autozero_cap_open` re-runs `offset`. The two layout faults run `make rules` only. The
  clean run that a fault is judged against is the main run's own (the project copies whole, under 3 GB).
- So the read path's specification is **1,123 runs**: offset 240, ratio 240, divider 240, read 123,
  startup 120, pd 40, column 120. Architecture section 10 counts "about 1,600" (9 rows x 3 corners x
  40 plus the faults, without the sharing and with pd at three corners).

Core-seconds: a bench's runs x seconds a run (one ngspice thread a run, one core a run). A measured
`make` step: user + system CPU of the whole step and its children (`/usr/bin/time`).

### 2. One line a bench

| bench / step | runs in CI | seconds a run | core-s | measured or estimated | run that made it |
|---|---|---|---|---|---|
| offset | 3 x 40 + fault autozero_cap_open 3 x 40 = 240 | 7 | 1,680 | estimate: plan target, transient | not built |
| ratio | 3 x 40 + fault mirror_unit_missized 3 x 40 = 240 | 2 | 480 | estimate: plan target, DC | not built |
| divider | 3 x 40 + fault divider_unit_shorted 3 x 40 = 240 | 7 | 1,680 | estimate: plan target, transient | not built |
| read | 3 x 40 + 3 unsampled (energy_per_read) = 123 | 7 | 861 | estimate: plan target, transient | not built |
| startup | 3 x 40 = 120 | 7 | 840 | estimate: plan target, transient | not built |
| pd | 1 x 40 (tt) = 40 | 2 | 80 | estimate: plan target, DC | not built |
| column, **stand-in** (bitline + ideal blocks, no macro) | 3 x 40 + 3 schematic runs beside the extracted (section 6.7) = 123 | 4.47 (tt, 100 ps; 4.29 to 4.93, 6 runs) | 550 | measured, stand-in | c1ffbc6 + the stand-in files (uncommitted); `TAG=rep1..3 scripts/time_standin.sh standin` |
| readpath drawn checks (drc, lvs, pex of the primitive instances, 4 blocks, macro) | - | - | 150 | estimate: the primitives' three drawn checks took 35.4 s wall on 2 cores for 13 cells (at most 71 core-s); about twice the cells and one macro | not built |
| readpath sim faults' own work (copy, `make gds`, extraction; their re-runs are counted above) | 3 | about 40 | 120 | estimate: the primitives' one fault took 38.1 s wall on 2 cores (76 core-s), of which its 120 runs about 54 (0.45 core-s a run, below) | not built |
| readpath run as it stands (lock, two `make rules` faults, bookkeeping) | 1 | 15.4 wall | 25 | measured | c1ffbc6, `scripts/time_standin.sh project` (`make signoff-readpath`) |
| primitives run (`signoff run signoff/primitives.toml`: drc, lvs, pex, spec 483 runs, fault 120 runs) | 1 | 148.3 wall | 273 | measured | c1ffbc6, `scripts/time_standin.sh project` (`make signoff-primitives`) |
| project's pytest | 1 | 11.1 wall | 14 | measured | c1ffbc6, `scripts/time_standin.sh project` (`make pytest`) |
| `make rules` | 1 | 1.8 wall | 2 | measured | c1ffbc6, `scripts/time_standin.sh project` |
| CI setup (venv, osdi, gds) | 1 | about 22 wall | 45 | estimate: recorded 199 s minus the four steps above (176.6 s wall) | recorded c1ffbc6 |
| own checks to come (sequencer build with Verilator, about 8 s; Liberty arcs at one point) | - | - | 30 | estimate | not built |
| **total, with the stand-in's column** | | | **6,830** | 95 % of 7,200 | |

Measured at c1ffbc6, each step alone on cores 0,1 in a clean clone of HEAD; the primitives run's spec
check took 109.5 s wall on 2 cores for 483 runs of DC and AC benches: 0.45 core-s a run with signoff's
own work, the floor of any run. pytest grows with this issue's tests (BSEL table, bitline; they run ngspice): see section 8 for `.ci/run` as committed.

All but the column: **6,280 core-s**. The column may therefore cost (7,200 - 6,280) / 123 =
**7.5 s a run** (920 core-s), with the other benches at their plan targets.

### 3. The stand-in (benches/own/column_standin.sp)

The customer's 128-cell bitline as the column bench will hold it (architecture sections 6.8, 8.3): 16
explicit cells, each an MTJ (`mtj`, build/osdi/mtj.osdi; R_H 2500, R_L 1220, dR_Hmax 600, dR_Lmax 10 ohm,
I_max 200 uA) over its own sg13_hv_nmos (W 1.655 um, L 0.45 um, ng 1); the other 112 as one access device
with m = 112 behind one MTJ scaled to 112 low cells in parallel; 70 fF of wire and source output on BL.
Cells (state, s): H 0.85, L 1.15, H 1.15, L 0.85, H 1.00, L 1.00, L 0.93, H 1.07, H 0.96, L 1.04, L 1.10,
H 0.90, H 1.03, L 0.97, H 1.12, L 0.88. The blocks not built yet are ideal here (this deck only): I1 =
I2 / beta and I2 = 192 uA steered into BL, starting from PD with a 10 ns time constant; BLDIS 1 kohm;
SLT1 500 ohm and C1 200 fF; SLT2 500 ohm, C_t 350 fF, C_b 340 fF + C_p 10 fF (alpha 0.5), reset 1 kohm;
a comparator and latch. beta a corner: the BSEL code of the corner's temperature in the mirror's
units, read from the committed table kulref/analysis/bsel_table.txt: 2.0935 (code 0) at tt and
fast_cold, 2.0550 (code 3) at slow_hot. The timed runs of sections 4 to 6 were made before the table
existed, with one equal-margin beta a corner from an uncommitted DC sweep (2.107 tt, 2.046 slow_hot,
2.134 fast_cold); beta is a DC parameter of an ideal source and does not change the timepoints, so the
seconds stand, and their margin columns belong to those betas.

Each of the 16 reads starts from power-down (second review C1), with the phases of architecture
section 6.5 and the read of the paper ("A Nondestructive Self-Reference Scheme for Spin-Transfer Torque
Random Access Memory (STT-RAM)", Section III-A, Fig. 5): PD falls; 100 ns power-up with BLDIS, reset and
SLT1 closed; EN releases BLDIS and reset; WL rises 0.5 ns later; read 1 (I1) 12 ns; SLT1 opens; 1 ns
later I1 gives way to I2 and SLT2 closes; read 2 12 ns; LAT 1 ns; I2 off; WL falls; BLDIS, reset, SLT1
again; PD; 14.8 ns of power-down. 144 ns a read, 2,304 ns in all. The PWL corners are the breakpoints;
`tran 0.1n 2304n 0 0.1n`, `set num_threads=1`, nominal models (no mismatch), schematic (no parasitics).

Reads work at all three corners (the deck as committed, BSEL betas, 100 ps; no mismatch; ideal blocks;
one run a corner in build/standin/bsel/CORNER/, `python3 scripts/column_standin.py --corner CORNER`,
ngspice 45, tree of c1ffbc6 with this issue's changes):

| corner | V_BL1 (V) | V_BL2 (V) | margin (mV), 16 reads | worst read | read_errors | state_flips | peak_cell_ua | I2 residue at RD1 |
|---|---|---|---|---|---|---|---|---|
| tt (mos_tt, 27 C, 3.3 V) | 0.177 to 0.317 | 0.373 to 0.601 | 9.92 to 16.30 | cell 4 (L, s 0.85) | 0 | 0 | 192.0 | 0.004 % |
| slow_hot (mos_ss, 125 C, 3.0 V) | 0.229 to 0.370 | 0.484 to 0.712 | 8.01 to 14.65 | cell 1 (H, s 0.85) | 0 | 0 | 192.0 | 0.004 % |
| fast_cold (mos_ff, -40 C, 3.6 V) | 0.153 to 0.293 | 0.321 to 0.548 | 7.48 to 18.76 | cell 4 (L, s 0.85) | 0 | 0 | 192.0 | 0.004 % |

The margins are what the band's beta leaves each cell at the corner's supply and temperature, s from
0.85 to 1.15; the real blocks' mismatch, injection and settling are not in them (ideal switches:
`hold_error_mv` 0.0004 to 0.004). They lie above the BSEL table's worst (6.87 to 6.93 mV), which is
taken over all five MOS corners, the whole supply range and I2 down to 184 uA.

### 4. Seconds a run: the stand-in

Pairs of runs at once on cores 0,1 (CI's two workers on two cores), repeated three times
(`TAG=rep1`, `rep2`, `rep3`; build/standin/repN/summary.md). Wall median [range] of the runs; user +
system CPU within 0.02 s of wall in the recorded runs.

| run | corner | max step | simulated | timepoints | wall s, median [range] (runs) | x tt | worst margin (mV) |
|---|---|---|---|---|---|---|---|
| tt_a, tt_b | tt | 100 ps | 2,304 ns | 24,116 | **4.47** [4.29 to 4.93] (6) | 1 | 9.0310 |
| slow_hot | slow_hot | 100 ps | 2,304 ns | 24,148 | **4.54** [4.47 to 4.71] (3) | 1.02 | 9.2916 |
| fast_cold | fast_cold | 100 ps | 2,304 ns | 24,116 | **4.72** [4.47 to 5.43] (3) | 1.06 | 8.9778 |
| tt_50p | tt | 50 ps | 2,304 ns | 47,155 | **8.01** [7.94 to 9.26] (3) | 1.79 | 9.0310 |
| tt_200p | tt | 200 ps | 2,304 ns | 12,755 | **2.42** [2.34 to 2.42] (3) | 0.54 | 9.0311 |

The step sets the cost: the time follows the timepoints (0.19 ms a timepoint), and a fixed 100 ps
step spends 16,000 of the 24,000 timepoints in the quiet 100 ns power-ups. The figures do not move
between 50, 100 and 200 ps (worst margin within 0.1 uV; read_errors, flips, peak the same).

Two earlier rounds of the same pairs (before the clock cases were added; their folders were
overwritten) gave tt 4.3 to 7.3 s (8 runs, median 5.5 s), with wall up to 2 s above CPU time in some
runs: the cores were shared then. At 5.5 s the column line would be 680 core-s, the total 6,960.

### 5. With the macro the column does not fit at 100 ps

The stand-in has 17 access devices and no macro. Each more MOS device costs a run about **0.22 s**
(tt, 100 ps, 2.3 us): the 112 unselected cells drawn explicitly (`tt_explicit`) take 28.92 s [28.12 to
29.90] against 4.47 s, (28.92 - 4.47) / 112 = 0.218 s a device; the MTJ instances cost almost nothing
(the same 112 access devices without their MTJs, a single run: 30.7 s). The macro holds, estimated
from the plan: the ratioed mirror (4 + 28 + 13 units and the BSEL sub-units), the reference and trim,
the steering switches, SLT1 with its bottom-plate switch and dummy, SLT2, BLDIS, the resets and the
sense amplifier with its auto-zero and latches: about 110 MOS devices (80 to 150), each drawn unit its
own instance in the extracted netlist. So the column bench, at 100 ps:

    4.47 s + 110 x 0.218 s = 28.5 s a run (21.9 to 37.2 s), 123 runs = 3,510 core-s

| column bench (estimate, stand-in x levers measured on it) | x tt (measured) | s a run | column core-s | total core-s | of 7,200 |
|---|---|---|---|---|---|
| stand-in alone, 100 ps (measured) | 1 | 4.47 | 550 | 6,830 | 95 % |
| with the macro, 100 ps | - | 28.5 | 3,510 | 9,790 | 136 % |
| with the macro, 200 ps | 0.54 | 15.4 | 1,900 | 8,180 | 114 % |
| with the macro, 200 ps, 50 ns power-up, 2 ns power-down | 0.34 | 9.7 | 1,200 | 7,480 | 104 % |
| with the macro, 1 ns | 0.20 | 5.6 | 690 | 6,970 | 97 % |
| with the macro, 1 ns, 50 ns power-up, 2 ns power-down | 0.17 | 4.7 | 580 | 6,860 | 95 % |

Review D4's 8,600 to 9,200 core-s (*hand*) is borne out: at 100 ps the projection is over the budget,
by about 2,600 core-s.

### 6. The levers, timed on the stand-in

Same pairs on cores 0,1, three repeats, tt unless named:

| lever | run | simulated | timepoints | wall s, median [range] | x tt | worst margin (mV), other figures |
|---|---|---|---|---|---|---|
| 1 ns maximum step | tt_1n | 2,304 ns | 3,963 | 0.88 [0.84 to 1.08] | 0.20 | 9.0345 (+3.5 uV); 0 errors, 0 flips, peak 192.0 uA |
| 50 ns power-up (reference tau 6 ns: 0.020 % at RD1) | tt_pu50 | 1,504 ns | 16,116 | 2.89 [2.87 to 4.78] | 0.65 | 9.0265 (-4.5 uV, from the reference's residue) |
| back to back: 2 ns power-down | tt_pd2 | 2,099 ns | 22,068 | 4.26 [3.95 to 4.53] | 0.95 | 9.0310 |
| 200 ps + 50 ns power-up + 2 ns power-down | tt_lever_200p | 1,299 ns | 7,731 | 1.53 [1.52 to 1.56] | 0.34 | 9.0266 |
| 1 ns + 50 ns power-up + 2 ns power-down | tt_lever_1n | 1,299 ns | 2,958 | 0.74 [0.67 to 0.85] | 0.17 | 9.0302 |
| the same at slow_hot | slow_hot_lever_1n | 1,299 ns | 2,994 | 0.75 [0.73 to 0.95] | 0.17 | 9.2990 (100 ps: 9.2916) |
| the same at fast_cold | fast_cold_lever_1n | 1,299 ns | 2,970 | 0.72 [0.68 to 0.73] | 0.16 | 8.9751 (100 ps: 8.9778) |
| unselected cells lumped (m = 112), against explicit | tt_explicit | 2,304 ns | 24,116 | 28.92 [28.12 to 29.90] | 6.5 | 9.0311: lumping moves no figure |
| 500 MHz clock as an analog PULSE source | tt_clk_analog | 2,304 ns | 43,584 | 8.19 [8.06 to 8.42] | 1.83 | 9.0310 |
| the same at 1 ns | tt_clk_analog_1n | 2,304 ns | 35,623 | 6.94 [6.84 to 7.24] | 1.55 | 9.0313: the clock's edges set the step |
| 500 MHz clock in the event domain (XSPICE d_osc) | tt_clk_digital | 2,304 ns | 24,444 | 4.62 [4.51 to 4.86] | 1.03 | 9.0310 |
| the same at 1 ns | tt_clk_digital_1n | 2,304 ns | 4,604 | 1.05 [1.01 to 1.07] | 0.23 | 9.0339 |

Tried once and left: `.option klu` (KLU instead of ngspice's default sparse solver), single runs on
core 0: 4.25 s (tt) and 28.57 s (explicit), against the medians 4.47 and 28.92 s; the device models,
not the matrix, take the time.

**The lever that brings the projection under: the maximum step.** With 1 ns (breakpoints at the
phase edges, which the sequencer's pins give) the column bench with the macro comes to about 5.6 s a
run and the whole CI to about 6,970 core-s (97 %); 200 ps alone is not enough (114 %), nor 200 ps with
the shorter power-up and back-to-back reads (104 %). Conditions that go with it:

1. The clock stays in the event domain (the sequencer's CLK inside d_cosim or an XSPICE digital
   source; only the control pins cross the bridges). A 500 MHz analog clock source keeps 35,623
   timepoints at 1 ns, 9 times the run without it, and the lever is gone.
2. The unselected cells stay lumped (m = 112): explicit ones cost 6.5 times the run, and moved no
   figure here (tt, one corner, nominal); section 8.3 asks for that check once on the real bench.
3. The real column bench shows once, at one corner, that the 1 ns step moves no figure against a
   100 ps run (worst margin, `hold_error_mv`, `peak_cell_ua`: a short current peak at an edge must still
   be resolved; on the stand-in the figures moved by 3.5 uV and 0.001 uA).

Reserves, in order: the 50 ns power-up is worth 0.65 x, but only if the reference settles to 0.05 %
within 50 ns at every corner (the startup bench shows it; section 6.5 asks 100 ns): that is a design
change, not a bench setting. Back-to-back reads (2 ns of power-down) are worth 0.95 x, and only if
the stored nodes still reach their power-down values between reads (case C1). The same 1 ns step on
the other transient benches (offset, divider, read, startup; 5,061 core-s at their 7 s targets) is the
larger reserve.

### 7. What was run and what was not

Run: the stand-in at tt, slow_hot and fast_cold at 100 ps, and at tt at 50 ps, 200 ps, 1 ns and with
the levers, each in pairs at once on cores 0,1, three times (build/standin/rep1..rep3, each run's
deck, command and log in its folder); the project's `make pytest`, `make rules`, `make
signoff-primitives`, `make signoff-readpath` once each on cores 0,1 in a clean clone of c1ffbc6
(build/standin/project.md); one-off single runs on core 0: the 112 access devices without their MTJs
(30.7 s) and KLU (above).

Not run: anything on 8 cores; the stand-in with mismatch models or under `signoff sim` (it is not a
[[bench]]); the stand-in at 50/200 ps at slow_hot and fast_cold; the macro, which is not built: its
device count and every estimate line above are the plan's, and each is replaced by a measurement as
its bench lands. The seconds a run hold for this machine with other work beside the pinned cores.

### 8. `.ci/run` with this issue's tests

`.ci/run` on a clean clone with an empty HOME, the whole run (setup, pytest, `make rules`, both
signoff runs), wall time of `make test` as `.ci/run` prints it:

| commit | cores | make test (s) | pytest |
|---|---|---|---|
| ec509c4 | 8 | 115 | 261 passed in 28.2 s |
| bf80a50 | 2 (`taskset -c 0,1`) | 200 | 261 passed in 28.4 s |
| 7ed87f1 | 2 (`taskset -c 0,1`) | 199 | 261 passed in 25.5 s |
| 7ed87f1 | 8 | 95 | 261 passed in 20.2 s |
| 049bbf9 | 2 (`taskset -c 0,1`) | 207 | 263 passed in 27.3 s |
| 049bbf9 | 8 | 106 | 263 passed in 22.7 s |
| c21181e | 2 (`taskset -c 0,1`) | 955 | 296 passed |
| c21181e | 8 | 332 | 296 passed |

All eight green: primitives SIGNOFF PASS, readpath SIGNOFF OPEN with every failure on signoff/pending.

### 9. The reference iref (issue 10)

The read path's signoff run now simulates one drawn block, iref, on its extracted netlist: 200 runs of
the iref bench (40 samples at each of five corners; each run trims, solves all 32 codes, then the four
supply and temperature extremes and the corner, 38 DC solutions) and 3 runs of irefstart (three
transients). Extraction keeps every dummy unit of the arrays (review F16): about 400 devices against the
schematic's 60, and a run costs about 7 core-s against about 1.5 on the schematic.

| step | runs | wall | cores | core-s | run that made it |
|---|---|---|---|---|---|
| readpath spec check (iref 200, irefstart 3) | 203 | 185 s | 8 | at most 1,480 | `signoff run signoff/readpath.toml` of c21181e, 2026-12-22, working tree, `--out` |
| readpath spec check, the same | 203 | 707 s | 2 (`taskset -c 0,1`) | 1,414 | `.ci/run` on a clean clone of c21181e |
| `.ci/run` `make test` | | 955 s | 2 (`taskset -c 0,1`) | | the same |
| `.ci/run` `make test` | | 332 s | 8 | | `.ci/run` on a clean clone of c21181e |

The projection of section 2 (6,830 core-s with the stand-in column) did not count the project's own
rows of the blocks; iref's add about 1,400 core-s: **8,230 core-s, 114 % of the 7,200 budget**. The next
block (the read-current source) is to hold the real I2 at the same twenty extremes (review C2); its bench
should read the extremes in the run that trims, as iref's does, and share its runs with the iref bench
where signoff allows (one deck for both), so that the twenty extremes are simulated once.

### 10. The read source rcs (issue 11)

The read path's sign-off now also simulates rcs on its extracted netlist: 984 MOS devices, 597 of them
dummies (review F20). Its DC benches share benches/rcs_dc.inc; a DC solution takes about 35 Newton
iterations (about 0.8 s) from the .nodeset; the transient bench takes about 4 minutes a corner.

| step | runs | wall | cores | run that made it |
|---|---|---|---|---|
| readpath spec check (iref 200, irefstart 3, ratio 120, i2window 200, betaedge 5, rcsstart 3) | 531 | 784 s | 8 | `.ci/run` on a clean clone of 6c15b19, 2026-12-23 |
| readpath faults check (mirror_unit_missized: the ratio bench 120 times, one job) | 120 | 942 s | 1 (signoff's `-j 1` for a fault) | the same |
| `.ci/run` `make test` | | 1,973 s | 8 | the same |
| `.ci/run` `make test` | | 3,501 s | 2 (`taskset -c 0,1`) | `.ci/run` on a clean clone of 6c15b19, beside the run of 1e063f1 on cores 2 to 7 |
| `.ci/run` `make test` | | 1,973 s | 6 (`taskset -c 2-7`) | `.ci/run` on a clean clone of 1e063f1 |

The planted fault's row runs alone and one run at a time, so it costs the same wall time on 2 cores as
on 8: the ratio bench was cut to the trim and the corner for it (942 s / 120 = 7.9 s a run), and the
extremes moved to i2window. The spec check of section 9 (iref alone) took 185 s on 8 cores; with rcs it
takes 784 s (at most 6,272 core-s), and the fault 942 core-s more: the read path's sign-off alone is now
about 7,200 core-s, the whole budget of section 2, with two of its four blocks built. **The 7,200
core-second budget is exceeded.** The levers not yet taken: the logic arrays' dummy rows (a third of
rcs's extracted devices, review F20), fewer corners or samples for the project's own rows (not done: no
row is eased), and the next blocks' faults kept to a few solutions a run.
