# Review table

The project's answer to each finding of the design review of the plan (rows R1 to R10, *Design review
of the plan*, its table; rows P1 to P3 and B1 to B5, its sections on the reference and the read source), to each case of the second review of the plan (cases C1 to C5, filed as
an issue by a person; entered here, in the project's one review table, in our own words), and to each
finding of the later review (rows D1 to D5, *Design review of the plan*, its later section). Each row
names the test or run that answers it and its state: **open** (nothing answers it yet), **answered**
(the named test or run answers it and passes), or **partly answered** (what is answered and what is
not is said). Where a part is not built, its rule stands in the reason of its row of signoff/pending.

## Design review of the plan

| id | finding, in short | answered by | state |
|---|---|---|---|
| R1 | R_T of the access NMOS moves 917 to 1546 ohm over the corners; one beta leaves SM1 < 0 at slow_hot. Beta selectable by temperature band (BSEL) from a table the analysis computes | the analysis's BSEL table (R_T(I) of the access device over five MOS corners, -40 to 125 C in 5 C steps and 27 C, 3.0 / 3.3 / 3.6 V: benches/own/rt_access.sp, kulref/analysis/access.py; `python3 -m kulref.analysis.bsel`, tests/test_bsel.py) and the column test at three corners x 40 samples | partly answered. The table exists (docs/analysis.md, sections 2 and 3): for the design's cell four codes, bands -40/40/85/110/125 C, worst 6.87 to 6.93 mV at the ideal betas and 6.60 to 6.88 mV at the betas of the mirror's units, against 5.39 mV for one beta (pessimistic cell: 4.69 to 4.76 mV, one beta 3.04 mV). R_T at slow_hot is 1494 ohm at I2 = 192 uA (the plan's 1546 ohm is 3 % above this deck's). Open: the column test, which needs the blocks |
| R2 | RD1 and RD2 on one edge slew BL and C1 at 0.24 mV/ps while SLT1 conducts; AZ and SLT1 shared an edge | read bench `hold_error_mv` at three corners, sequencer ordering AZ off, SLT1 off, then I1 to I2 | open (sequencer and sample-hold not built) |
| R3 | compensated divider: the tap follows the capacitive ratio at the latch; 5 fF of unmatched tap load gives -1.86 % | `divider` bench (benches/divider.sp): a transient of the read with the extracted sh and div, alpha at LAT from V_BO and V_BL of the same read; fault `divider_unit_shorted` | answered by another design: the divider study (docs/analysis.md section 6) chose a capacitive divider with reset, so there is no resistive ratio for the tap to relax to. The tap's non-MIM load (29 fF extracted: the stand-in, the resets, the top wiring) is centred by a replica cap_cmim on the input side, with the dummies' coupling to the tap tied to the input; alpha_error mean +/- 3 sigma within about 0.25 % at three corners x 40 samples (docs/div.md, the run named there); the fault is caught by spec:alpha_error |
| R4 | a trim search at each corner hides supply and temperature drift of I2 | the read source rcs (cells/rcs): benches/rcs_dc.inc trims TRIM<4:0> at 27 C, 3.3 V inside each run of the ratio, i2window and betaedge benches, then holds it; ratio prints the trim code, I2 at 27 C and at the corner (rows rcs_i2, rcs_trim_error); i2window I2 at the four supply and temperature extremes (rows rcs_i2_cold_*, rcs_i2_hot_*); the reference's own rows iref_* as before | answered for the read source: after one trim the real I2 holds 185.55 to 195.19 uA at every extreme of five MOS corners, 40 samples each, extracted (the `.ci/run` of 6c15b19; docs/rcs.md, Results). The trim's range stays -23 % / +22 %, not the -30 % / +40 % asked (out of reach with 5 bits and 2 % steps, signoff/pending). Open: the `column` bench |
| R5 | nothing enforced the read-disturb limit | locked row `column_peak_current` | open (column test not built); the MTJ model prints the flip count (tests/test_mtj.py) |
| R6 | SLT1 charge injection is not removed by the auto-zero | `hold_error_mv` on the divider bench (row sh_hold_error, its varying part); the `wholeread` bench (row read_sign) | partly answered: bottom-plate sampling with the bottom-plate switch closed again after the top switch opens, a slow top-switch edge and C1 of 300 fF (docs/sh.md) with a load on the bottom-plate switch's gate and that switch 1.2 um wide, leave a mean of -5.6 to -0.5 mV for the slowest cell (divider bench); the BSEL table does not take it in, and the whole read counts it: every crossing of the ranges reads right, least margin 5.59 mV (row read_sign, `wholeread` bench; docs/wholeread.md). The varying part is 0.27 to 0.48 mV 3 sigma, over the 0.3 mV target at tt and fast_cold (stretch row sh_hold_error; brief:block:sample_hold on signoff/pending). The read and column benches print it again with the real amplifier |
| R7 | CI compute budget: 7,200 core-seconds | each closing note states the CI time on 8 cores and on 2 | answered for what exists: `.ci/run` times are in each issue's closing note |
| R8 | every read is the first after start-up: I2 must settle to 0.05 % before RD1 | benches/rcsstart.sp: I2 and I1 from PD falling, the first read (RD1 at PD + 150 ns) beside a settled read, from a 10 us VDD ramp (rows rcs_startup_i2, rcs_startup_i1, rcs_first_read_*, rcs_ramp_*); the macro's `startup` bench | answered for the read source: I1 and I2 within 0.05 % 84 to 121 ns after PD falls at three corners, extracted; the first read's I2 / I1 within 0.0014 % of a settled read's (the `.ci/run` of 6c15b19; docs/rcs.md). The architecture's first cut of power-up (100 ns or less) is not kept: the extracted reference alone takes up to 91 ns. Open: the macro's `startup` bench (`readpath:spec:startup_time*`); see also C1 |
| R9 | with the auto-zero capacitor open the latch may never answer; a crash is not a catch | `offset` bench prints the search limit when the latch never answers; fault `autozero_cap_open` | open (sense amplifier not built) |
| R10 | SA inputs reach 0.38 V at slow_hot; bridges fixed at 3.3 V | `offset` bench at the read's common modes; bridges follow `{vdd}` | open (sense amplifier and sequencer not built) |

## Second review of the plan (cases C1 to C5)

Each case held for the plan as it stands; none of the blocks it concerns is built yet. The rule each
sets is in the reason of the named row of signoff/pending, so that it stands in the part's description
when the part is built.

| id | case, in short | what was run here | rule for the part | state |
|---|---|---|---|---|
| C1 | Every read of the customer is the first after power-down: one 12 ns auto-zero from the capacitors' power-down state leaves about 2.7 mV of a 20 mV raw offset, while the offset bench (repeated compare cycles) and the column (one power-up, reads back to back) read warm | nothing: the sense amplifier is not built | offset and column benches power down before each decision or read, with stored nodes at their long power-down values; extreme cells of both states read that way | not built yet; in `brief:block:sense_amp` and `readpath:spec:column_read_errors*` |
| C2 | I2's supply and temperature drifts can cancel at slow_hot (3.0 V, 125 C) and fast_cold (3.6 V, -40 C) and exceed 200 uA at 3.6 V, 125 C or fall below 184 uA at 3.0 V, -40 C | benches/i2window.sp on the extracted read source: trimmed at 27 C, 3.3 V in each run, then I2 read at 3.0 and 3.6 V with -40 and 125 C, five MOS corners, 40 samples each (rows rcs_i2_cold_3v0, _cold_3v6, _hot_3v0, _hot_3v6); the reference's own rows iref_i2eq_* as before | a gating project bench: trim once at 27 C, 3.3 V, then I2 within 184 to 200 uA at all four supply and temperature extremes in all five MOS corners | answered: 185.55 uA (sf, -40 C, 3.0 V) to 195.19 uA (sf, 125 C, 3.6 V) over 800 values, the `.ci/run` of 6c15b19 (docs/rcs.md) |
| C3 | No word-line signal or window: a word line dropped at DOUT leaves I2 charging BL (192 uA x 3 ns / 0.3 pF = 1.92 V); the next word line discharges it through its cell far above I_max | benches/own/bl_discharge.sp (`python3 -m kulref.sweep`, tests/test_sweep.py): a low cell and its access NMOS at tt, 27 C on 0.3 pF left at 1.92 V: peak 716 uA (hand, resistive: 895 uA); the same cell on a discharged bitline: 5 uA | sequencer word-line enable from RD1 rising to after RD2 falling; BL discharged to VSS before each word line rises; both used in the column bench | not built yet; in `brief:sequencer` and `readpath:spec:column_peak_current*` |
| C4 | DOUT "holds until the next read" (architecture 6.4) against "X when read during power-down" (6.7): a latch reset by PD leaves DOUT valid under 4 ns and both timing rows still pass | nothing: the sense amplifier and views are not built | DOUT holds through PD until the next LAT; the Verilog view agrees; the startup bench checks both data values after PD rises | not built yet; in `brief:block:sense_amp`, `brief:view:verilog` and `readpath:spec:startup_time*` |
| C5 | BSEL bands have no edges, and 85 C is never simulated: a code used 1 % off its best beta costs about 2.6 mV of SM1, and the fourth code ships unsimulated | the analysis: SM1 moves -2.68 mV per % of beta at beta_equal for the design's cell (-2.65 mV for the pessimistic one), tt, R_T 917 ohm; the BSEL table (`python3 -m kulref.analysis.bsel`, kulref/analysis/bsel_table.txt); benches/betaedge.sp: each code at both edges of its band, 85 C included, five MOS corners (rows rcs_beta_c0_m40 to rcs_beta_c3_125, +/-0.1 %, no mismatch); the mismatch of beta in beta_error | band edges defined and each beta optimised over its whole band, edges included; ratio and column benches run at 85 C and at each band edge with the specified code | answered for the read source: every code within +0.0065 % to +0.0126 % of its design value at both edges, five corners, extracted (the `.ci/run` of 6c15b19); the table states the edges and each beta is optimised over its band (tests/test_bsel.py). Open: the column bench at the band edges |

## Later review: the divider rewritten (D1 to D5)

| id | finding, in short | answered by | state |
|---|---|---|---|
| D1 | An auto-zero released at the end of read 1, with C1 at V_BL1 and the divider tap at 0 V, stores 0.2 to 0.4 V as offset and every cell reads 0 | the read and column benches, each read from power-down, both states, with the auto-zero taken with BL, C1 and the tap at VSS and released before the word line rises | open: the sense amplifier, divider and sequencer are not built (`brief:block:sense_amp`, `brief:block:divider`, `brief:sequencer`) |
| D2 | A shared tail lets the C1-side input device's gate charge follow the tap in read 2: +13 to +16 mV on C1 for an 8 um^2 pair at slow_hot, straight off SM0 | the read bench's `hold_error_mv` taken with the real sense amplifier; the column test | open: the sense amplifier is not built (`brief:block:sense_amp`) |
| D3 | Read 1's time constant left out SLT1's on-resistance and the read source's drain capacitance on BL | the analysis's settling table (docs/analysis.md section 4; `python3 -m kulref.analysis.bitline`, tests/test_bitline.py); row sh_read1_residue on the divider bench | answered: the analysis's table (section 4.3, 4.4) counts both; sh is drawn as D3 asks (top switch W 4 um, 636 ohm at slow_hot; a 1 um bottom-plate switch opening first). C1 grew to 300 fF for the hold error's varying part, so read 1 takes 21 ns to 0.1 % at slow_hot on the extracted layout (row sh_read1_residue, -0.08 %); the read source puts 24 to 26 fF on BL (row rcs_c_out). Not counted: coupling of the bitline wire to its neighbours |
| D4 | Reading every column cell from power-down makes the column about 2.3 us of simulated time; the specification projects past 7,200 core-seconds | a column stand-in of the full length timed on 2 cores (benches/own/column_standin.sp, scripts/time_standin.sh); docs/ci-time.md, one line a bench | partly answered: at c1ffbc6 on cores 0,1 the stand-in (16 reads from power-down, 2.3 us, the 128-cell bitline, ideal blocks) takes 4.47 s a run at a 100 ps step; with the rest of the specification at the plan's targets the projection is 6,830 core-s of 7,200. With the macro's devices in the column (about 110, 0.22 s a device a run, measured with explicit devices) it is about 28.5 s a run and 9,790 core-s (136 %): D4 holds. A 1 ns maximum step (breakpoints at the phase edges, the clock in the event domain, the unselected cells lumped) measured at 0.20 of the 100 ps run with no figure moved brings it to about 6,970 core-s (97 %). Open: the real column bench must show once that the 1 ns step moves no figure against 100 ps, and each estimated line is replaced as its bench lands |
| D5 | The 250 MHz count had no word-line lead and no discharge or reset phase: 43 ns against 40 ns | the analysis's read-time budget (docs/analysis.md section 4.5): at 500 MHz, both edges, EN sampled 2 ns, word-line lead 2 ns (assumed), read 1 13 ns, SLT1 off 2 ns, read 2 9 ns, latch 2 ns (assumed): 30 ns (15 clocks) at every corner with one set of phase counts, discharge, reset and auto-zero outside the enable-to-data path; largest C1 that fits 420 fF (divider load 170 fF), largest divider load 540 fF (C1 200 fF) | answered for the analysis; the read bench's `read_ns` row stays open until the macro is built (`readpath:spec:read_time*`) |

## Found while building

| id | finding | answered by | state |
|---|---|---|---|
| F1 | The paper's Table I fits a low-state roll-off dR_Lmax of 10 ohm (the source text loses zeros), not the plan's 100 ohm: beta_equal 2.131 and 12.57 mV with 10 ohm against 2.155 and 9.64 mV with 100 ohm | the architecture now takes 10 ohm for the design's cell; models/mtj.va, kulref.analysis and every deck that states the cell (benches/own/beta_sweep.sp, beta_sweep_nmos.sp, bl_discharge.sp) default to it; the analysis prints the pessimistic cell (100 ohm) beside it (`python3 -m kulref.analysis`, pess_ names; docs/analysis.md section 1); tests/test_analysis.py holds the architecture's hand table for both cells, tests/test_sweep.py the ngspice sweep for both, tests/test_mtj.py the model's law for both | answered |
| F2 | The linear roll-off extended past I_max made V = I R(I) fall above 417 uA in the high state and R negative further out; a bitline held at 1.92 V drove -2.5 mA out of a low cell (a solution on the negative-resistance branch) | models/mtj.va saturates the roll-off above I_max; tests/test_mtj.py (law past I_max, V rising at every 1 uA step, a too-steep table refused) | answered |
| F3 | signoff's LVS refuses a cell whose schematic holds no device, so a bare guard ring (a wire) cannot be judged | the ring cells ring_ntap_20x10 and ring_ptap_20x10 hold one probe device each (gate and source on the ring, drain on D): LVS then also shows that the ring ties the device's body | answered (primitives: LVS pass) |
| F4 | kulref's rule check counts a closed loop of tap around a unit as its ring, so a gap in the ring's outer side beyond a tap strip that still closes the loop is no finding | tests/test_rules.py, test_gap_outside_a_closing_strip_is_no_finding; the contact check looks at the ring's outer band alone | by definition (kulref/rules.py docstring); stated here so that a stricter reading can be asked for |
| F5 | The kit's PCell library loads each PCell module through a file of a fixed name in the temporary folder and deletes it: two processes drawing at once race, and one fails (seen in `.ci/run` on 2 cores, where signoff builds two fault copies at once) | kulref/tech.py loads the library through a temporary folder of its own; tests/test_layout.py, test_pcells_load_in_parallel (eight processes at once: fails three times in three without the change, passes with it) | answered |
| F6 | The compensated divider of the plan (a cap_cmim unit in parallel with each resistor unit, architecture section 6.3) does not give the resistive ratio 12 ns after a step: the rhigh bodies' capacitance to the substrate (about 47 fF at each inner node for units of 2.3 um x 180 um, which the DC matching needs) is a shunt at every node of the capacitive ladder; the tap reads -79 % against 0.5. The ladder needs a shunt under 1e-4 of a unit's capacitance for 0.3 % | rstring_rhigh16c in signoff/primitives.toml (stretch row string_rhighc_ratio: -79.7 / -78.1 / -80.7 % at tt / slow_hot / fast_cold); benches/own/compensated_string.sp, three designs, held against kulref/analysis/ladder.py by tests/test_sweep.py; the divider study (docs/analysis.md section 6, candidate 4) | answered for the divider: the paired string is withdrawn and the divider is capacitive (docs/div.md). The paired string's own 12 ns ratio stays unmet and out of reach, best -18.1 %, on signoff/pending as brief:primitive:resistor_string:paired_string_12ns_ratio |
| F7 | The kit's KLayout LVS script reads the log in its run folder, to which KLayout appends, and looks for a match first: an old match in the folder hides a new mismatch (seen while the cap array was drawn). Also, a bare instance name `XC` turned into CDL gave an unnamed C line that the deck misreads | the Makefile's klvs target empties each cell's run folder before its run, and turns XR../XC.. into RX../CX.. lines | answered |
| F8 | In the cap array, the outer active columns alone faced the ring, so their group took more wiring capacitance: +0.97 % ratio error at tt with columns A B B A | kulref/caparray.py puts a dummy column between two neighbouring columns of one group (cap_2x8: D A B D B A D): +0.011 % | answered (primitives: cap2_ratio) |
| F9 | A first cut of kulref's rule check asked a capacitor array for dummy rows only when it had two rows or more (so that the paired string's one row of capacitors would need only its end dummies): an array drawn as one active row with both dummy rows left out passed | kulref/rules.py now exempts only capacitors that lie over resistor bodies; tests/test_rules.py, test_one_row_cap_array_without_both_dummy_rows | answered |
| F10 | Whole mirror units cannot give the BSEL betas: with the I2 group of 28 units the I1 group is 13 or 14 units (beta 2.154 or 2.000), 2.8 to 3.6 % off the four codes, which costs 5.5 to 7.1 mV, the whole margin; whole units alone reach 0.12 % only at 473 units for I2 | the BSEL table's unit plan (docs/analysis.md section 3; kulref/analysis/bsel.py, unit_plan, more_units): I2 28 units, I1 13 units and m = 6, 8, 9, 10 sub-units of 1/16 unit; quantisation -0.14 to +0.13 %, cost at most 0.32 mV (code 0); tests/test_bsel.py, test_fractional_units; in rcs the sub-units are one more unit's current split in sixteen by equal cascode devices (cells/rcs/rcs.spice) | answered: betaedge holds each code within 0.013 % of 28 / (13 + m / 16) (docs/rcs.md) |
| F11 | The bottom-plate switch of SLT1 is in series with C1 as much as the top switch: the plan's "wide top switch sets the settling" leaves out that a 1 um bottom switch (2.32 kohm at slow_hot) costs 1.7 ns of read 1 against a 4 um one | the settling table against the bottom switch's width (docs/analysis.md section 4.4) | stated; the width is chosen with the sample switch (`brief:block:sample_hold`), where its injection is measured |
| F12 | The bitline's wire term counts capacitance to ground only (the kit's technology LEF: 23.8 fF for 256 um of 0.2 um Metal2); coupling to neighbouring bitlines is not in it. A one-off Magic 8.3 extraction (ext2spice, the kit's magicrc and extraction rules; three parallel Metal2 wires 0.2 um x 256 um, not committed) gives the middle wire 58.3 fF to each neighbour and 1.8 fF to the substrate at the minimum spacing 0.21 um (118 fF in all, 94 fF more than the LEF figure), and 5.3 fF to each neighbour and 8.1 fF to the substrate at 2 um (18.7 fF, under the LEF figure) | nothing in the analysis yet | open: the array's bitline spacing is the customer's and is not stated; at minimum spacing C_BL grows by about 94 fF, which by reasoning (not simulated) fits inside the room the read-time budget shows (the largest C1 that fits is 420 fF against 200 fF), but read 1 at slow_hot (12.96 ns of a 13 ns phase) would need a longer phase. The bitline module's wire term takes a pitch, not a spacing |
| F13 | Two rows of the primitives pass with almost no room at fast_cold: cap2_ca 566.4 fF against its minimum of 566 fF, cap300_c 280.6 fF against 280 fF (the CI run of c1ffbc6, 40 fixed-seed samples). The seeds are fixed, so the run repeats; a change of seed list or model could tip them | seen while timing the CI (docs/ci-time.md) | open: stated, not changed in this issue (the rows are the primitives' own, derived from the cap_cmim corner spread) |
| F14 | The trim's two asks conflict: 5 bits give 31 steps, and 31 steps of 2 % of the target span 62 %, not the 70 % of -30 % to +40 % (with steps of 2 % of each code's own value, 1.02^31 = 1.85 : 1 against 2.0 : 1) | arithmetic (docs/iref.md, the trim); the reference keeps the step (1.41 % of code 16) and spans -22.5 % / +21.1 % (hand); its untrimmed output spreads -7.3 % / +8.2 % over the corners (schematic, iref bench) | unmet, on signoff/pending under brief:block:read_current_source |
| F15 | The trim's largest step exceeds 2 % in many mismatch samples: bit 4's 16 units against bits 0 to 3's 15 (units of W 0.4 um, L 4 um); longer units match better but the bits' gate line must settle within the start-up's 100 ns, whose time constant grows as the square of the length | stretch row iref_trim_step_max (printed); the code never steps the wrong way (row iref_trim_monotonic, gated); the trimmed error, which the step is for, is gated by iref_trim_error | unmet, on signoff/pending under brief:block:read_current_source |
| F16 | Signoff simulates the extracted block with every dummy unit of its arrays (about 280 of 400 devices in iref): a DC solution costs about 0.5 s against 0.1 s for the schematic, and a transient about 6 times as long. Magic's extraction also gives the ring dummies' source the ring's whole diffusion (as = 1056 um^2), harmless on VSS | the iref bench works from DC solutions with a .nodeset start (no gmin stepping) and reads the four extremes in the run that trims; docs/ci-time.md counts it | stated; the budget of the blocks to come must count extracted, not schematic, run times |
| F17 | The start-up of the extracted reference is slower than the schematic's (81 to 90 ns against 44 to 73 ns at three corners): the routing channel adds 66 fF to ST, 98 fF to ND and 210 fF to NGD. Three start-up designs were tried on the extracted netlist before one met 100 ns (docs/iref.md, design record) | row iref_startup, extracted | met, with 10 ns of room at slow_hot |
| F18 | PD and TRIM<4:0> reach only gates inside iref, through long Metal3 to Metal5 routes; signoff does not run antenna rules | nothing yet | open: a driver at the level above (the macro) ties them; the macro's layout check must look at antennas |
| F19 | A DC sweep in ngspice at its default reltol (1e-3) carries up to 0.055 % of error at points after the first: a stand-in's beta at 40 C read -5.770 % against -5.822 % by hand (tests/test_rcs.py, while the band-edge bench was a temperature sweep) | the read source's DC benches run at reltol 1e-4 and solve each step afresh (no continued sweep); the stand-in tests hold the band-edge figures to 0.005 % | answered |
| F20 | The extracted rcs has 984 MOS devices, 597 of them dummies (every array's end dummies and dummy rows, the one-row logic arrays included). A DC solution from a .nodeset of the analog nodes took 87 to 129 Newton iterations (about 1.3 s), at 27 C often with gmin stepping (4 to 5 s); a trim sweep with the code changed continuously took 20,464 iterations (136 s). Signoff runs a planted fault's row with one job (`--only =spec -j 1`), so the mirror fault runs the ratio bench 120 times in a row | a .nodeset that also covers the logic in the state most steps leave it (about 35 iterations a solution); the trim from code 16 and an estimate (two or three solutions); the ratio bench kept to the trim and the corner, the extremes in their own bench (i2window); docs/ci-time.md section 10 | answered: the logic is drawn in logic rows without dummies (row P3 below), and the rule check tells a logic row from a matched array |
| F21 | The first rcs layout ran logic and analog tracks side by side in one routing channel: DK2B, which swings at every RD2 edge, coupled 40.6 fF into the gate line PG, and I2 took 33 ns to settle to 0.1 % after RD2 (extracted, three corners) | kulref/block.py channel(): groups of nets with rows of their own and VSS shield rows between groups and beside each quiet track (tests/test_block.py); the output logic rebuilt with RD straight into its first gate, placed beside the steering array and BL's port (docs/rcs.md, design record 11 to 13) | see docs/rcs.md, Results, rows rcs_rd2_settle and rcs_c_out |
| F22 | iref's output (a cascoded sink) needs about 1.1 V: its current falls 0.05 % below about 1.2 V and 0.27 % at 0.9 V (125 C). A first cut of the read source held that node (D) at 0.88 V at ss, 3.0 V | the gate-line loop's level shifts (MA wide, MF in its own n-well) hold D at 1.49 to 2.58 V over five MOS corners, 3.0 to 3.6 V, -40 to 125 C (`make rcs-op`; tests/test_rcs.py holds D above 1.2 V at tt) | answered |
| F23 | Inside iref, the channel tracks of IOUT and PD lie side by side: 7.15 fF between rcs's D and PD in the extraction | nothing: iref is signed off and PD moves only at power-up, before the start-up rows' window closes | stated |
| F24 | iref's start-up at slow_hot moved from 88.8 to 95.9 ns when its logic went into logic rows (row iref_startup, limit 100 ns): the start-up node ST coupled 35 fF to KX, which rises as PD falls, in the first channel, and now 14 fF to PB and 20 fF to G1; the kick ends sooner and NG overshoots. With every coupling of ST moved to VSS (extracted netlist edited, slow_hot) it takes 104.9 ns | irefstart on the extracted layout in the `.ci/run` of 2531fd0; the edited netlist, one run by hand | open: the row is met with 4.1 ns of room, but the start-up's length is set in part by routing coupling; a kick of a designed length (a capacitor from KX to ST, or a weaker MNS) is not tried. Inside rcs the same reference settles in 97 ns against 150 ns |
| F25 | With the extracted read source in place of the column stand-in's ideal one, every cell's peak current comes as RD2 falls: about 230 uA into BL for about 0.1 ns, BL up 16 mV, 200.29 uA through the cell at tt with I2 at 192.36 uA (four of sixteen cells over 200 uA at a 100 ps step) | the column stand-in with the extracted rcs (docs/column-standin-rcs.md) | open: `readpath:spec:column_peak_current*` will fail for any die with I2 above about 192 uA until the edge is cut (the BL switch's gate edge, a dummy switch, or the word line's timing), a job for the column issue; stated in that row's reason on signoff/pending |
| F26 | The hold error's fixed part raised V_C1 by 9.7 mV (ff, 3.6 V, 125 C); a low cell read wrong | row read_sign; scripts/read_crossings.py | answered: GB's load, MB 1.2 um (docs/sh.md); every crossing reads right (docs/wholeread.md) |

## Findings from the build: the reference, the read source and the hour of CI (P1 to P3, B1 to B5)

| id | finding, in short | answered by | state |
|---|---|---|---|
| P1 | The trim's -30 % / +40 % in 5 bits with steps of 2 % or less is out of reach by arithmetic; the plan now asks for a range that covers twice the untrimmed spread (corners, extremes, mismatch) on each side | benches/iref.sp prints the untrimmed spread at code 16 (27 C, 3.3 V and the four extremes) and the die's range about code 16; row iref_trim_range (docs/iref.md, the trim's range) | unmet: least room -5.80 % at slow_hot (12 of 40 samples below 0) and -3.55 % at fast_cold (4), met at tt, sf and fs (`.ci/run` of 2531fd0); a linear 5-bit trim with steps of 2 % or less spans at most about -24 % / +23 %, so the reference's spread (-14.0 % to +13.0 %) must shrink. The row is a stretch row: the locked pending list holds no row for a failing new row, so the shortfall stands under brief:block:read_current_source |
| P2 | Each simulated fault re-runs its row with one job: mirror_unit_missized took 942 s of wall time, `.ci/run` 3,501 s on 2 cores | the ratio bench cut to the trim and two fresh solutions at the corner (docs/rcs.md, Benches), the extracted rcs cut to 668 MOS (P3); docs/ci-time.md counts the fault as wall time | answered for the read source: the fault took 408 s in all (398 s for its 120 runs) and `.ci/run` 690 s on 8 cores (`.ci/run` of 2531fd0); 2 cores in docs/ci-time.md |
| P3 | 757 of the 1,178 MOS devices of the extracted rcs were dummies, logic included | kulref/logic.py (logic rows, cells logic_n4 and logic_p6 in the primitives' sign-off), kulref/rules.py's logic rule (tests/test_rules.py, tests/test_logic.py); rcs and iref draw their logic, drivers, decoders, switches and the unmatched analog devices in logic rows | answered: 1,178 to 668 MOS (757 to 247 dummies) in `signoff extract signoff/readpath.toml rcs`, area 145,798 to 105,740 um^2, wiring on BL 16.4 to 12.7 fF, RD1 49.7 to 34.3 fF, RD2 39.9 to 28.1 fF; every rcs and iref row still met (F24 for iref_startup's room). Listed miss: a one-row mirror drawn with neither its dummies nor its ring reads as a logic row (tests/test_rules.py, xfail) |
| B1 | The column bench cannot hold 8 s a run with the read source as drawn | the column stand-in with the extracted rcs at a 1 ns step, RD1 at PD + 150 ns, on 2 cores (docs/column-standin-rcs.md) | measured, open: 112 to 152 s a run (medians at three corners, a shared machine), about 15,900 core-s for 123 runs against 984 budgeted; a 2 ns step moves the high cells' margins by up to 0.5 mV, so 1 ns stays. The column bench must get about 16 times cheaper (docs/ci-time.md); also F25 |
| B2 | The ratio bench's 2 s budget is out of reach with the levers named | ratio: the trim from code 16 in 2.0 to 2.6 solutions, two fresh solutions at the corner (a sweep from I2's state to I1's fell back to gmin stepping on this netlist), the trim's own solution as the corner's I2 at tt | measured: 2.5 to 3.2 s a run against 5.4 to 7.1 s (tt, extracted, two at once on cores 0 and 1), about 3.3 s a run with signoff's own work in the fault phase; the measured figure is the line's budget |
| B3 | A bisection trim would delete the figures of three rows; the iref bench would still cost 2.2 s | benches/iref.sp: every code from six solutions, the chosen code and its neighbour solved, the extremes as 2-D sweeps; tests/test_iref.py holds the sum against a full 32-code solve in one sample at each of five corners (worst 0.053 % against a bound of 0.109 %) | answered: 1.6 to 1.9 s a run against 6.7 to 8.6 s; trim codes identical in 120 of 120 samples against the bench that solved every code. iref's and i2window's extremes are not the same solutions (different netlists and held codes), so each bench solves its own |
| B4 | Counted whole, the specification would take about 94 minutes on 2 cores | docs/ci-time.md, the count | see docs/ci-time.md: the projected total and the benches that must get cheaper |
| B5 | rcs would be 57,000 to 97,000 um^2 after its dummies go; 59 pJ a read before the sense amplifier, 261 pJ a power-up | signoff's rcs.area_um2; the datasheet (not built) | partly answered: rcs is 105,740 um^2 with the logic rows (the channel and its shields, not the dummies, hold most of it); the energy is unchanged (the source's currents are the same); the datasheet with the power-up energy comes with brief:view:datasheet |

