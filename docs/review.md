# Review table

The project's answer to each finding of the design review of the plan (rows R1 to R10, *Design review
of the plan*, its table) and to each case of the second review of the plan (cases C1 to C5, filed as
an issue by a person; entered here, in the project's one review table, in our own words). Each row
names the test or run that answers it and its state: **open** (nothing answers it yet), **answered**
(the named test or run answers it and passes), or **partly answered** (what is answered and what is
not is said). Where a part is not built, its rule stands in the reason of its row of signoff/pending.

## Design review of the plan

| id | finding, in short | answered by | state |
|---|---|---|---|
| R1 | R_T of the access NMOS moves 917 to 1546 ohm over the corners; one beta leaves SM1 < 0 at slow_hot. Beta selectable by temperature band (BSEL) from a table the analysis computes | the analysis's BSEL table (R_T(I) of the access device over five MOS corners, four temperatures, 3.0 to 3.6 V) and the column test at three corners x 40 samples | open. Done so far: the access device's R_T at I1 and I2 at tt, 27 C (benches/own/beta_sweep_nmos.sp: 894.2 / 917.5 ohm, beta_equal 2.134; `python3 -m kulref.sweep`, tests/test_sweep.py) |
| R2 | RD1 and RD2 on one edge slew BL and C1 at 0.24 mV/ps while SLT1 conducts; AZ and SLT1 shared an edge | read bench `hold_error_mv` at three corners, sequencer ordering AZ off, SLT1 off, then I1 to I2 | open (sequencer and sample-hold not built) |
| R3 | compensated divider: the tap follows the capacitive ratio at the latch; 5 fF of unmatched tap load gives -1.86 % | `divider` bench (error at LAT and at DC, the larger printed), fault `divider_unit_shorted` | open (divider not built). The resistor string and its paired form are built; the paired form misses its 12 ns ratio by far more than R3 feared (F6) |
| R4 | a trim search at each corner hides supply and temperature drift of I2 | `ratio` and `column` benches: trim found at 27 C, 3.3 V in the run, then held at the corner | open (read-current source not built); see also C2 |
| R5 | nothing enforced the read-disturb limit | locked row `column_peak_current` | open (column test not built); the MTJ model prints the flip count (tests/test_mtj.py) |
| R6 | SLT1 charge injection is not removed by the auto-zero | `hold_error_mv` on the read and column benches | open (sample-hold not built) |
| R7 | CI compute budget: 7,200 core-seconds | each closing note states the CI time on 8 cores and on 2 | answered for what exists: `.ci/run` times are in each issue's closing note |
| R8 | every read is the first after start-up: I2 must settle to 0.05 % before RD1 | `startup` bench, I2/I1 of the first read beside a settled read | open (read-current source not built); see also C1 |
| R9 | with the auto-zero capacitor open the latch may never answer; a crash is not a catch | `offset` bench prints the search limit when the latch never answers; fault `autozero_cap_open` | open (sense amplifier not built) |
| R10 | SA inputs reach 0.38 V at slow_hot; bridges fixed at 3.3 V | `offset` bench at the read's common modes; bridges follow `{vdd}` | open (sense amplifier and sequencer not built) |

## Second review of the plan (cases C1 to C5)

Each case held for the plan as it stands; none of the blocks it concerns is built yet. The rule each
sets is in the reason of the named row of signoff/pending, so that it stands in the part's description
when the part is built.

| id | case, in short | what was run here | rule for the part | state |
|---|---|---|---|---|
| C1 | Every read of the customer is the first after power-down: one 12 ns auto-zero from the capacitors' power-down state leaves about 2.7 mV of a 20 mV raw offset, while the offset bench (repeated compare cycles) and the column (one power-up, reads back to back) read warm | nothing: the sense amplifier is not built | offset and column benches power down before each decision or read, with stored nodes at their long power-down values; extreme cells of both states read that way | not built yet; in `brief:block:sense_amp` and `readpath:spec:column_read_errors*` |
| C2 | I2's supply and temperature drifts can cancel at slow_hot (3.0 V, 125 C) and fast_cold (3.6 V, -40 C) and exceed 200 uA at 3.6 V, 125 C or fall below 184 uA at 3.0 V, -40 C | nothing: the reference is not built | a gating project bench: trim once at 27 C, 3.3 V, then I2 within 184 to 200 uA at all four supply and temperature extremes in all five MOS corners | not built yet; in `brief:block:read_current_source` |
| C3 | No word-line signal or window: a word line dropped at DOUT leaves I2 charging BL (192 uA x 3 ns / 0.3 pF = 1.92 V); the next word line discharges it through its cell far above I_max | benches/own/bl_discharge.sp (`python3 -m kulref.sweep`, tests/test_sweep.py): a low cell and its access NMOS at tt, 27 C on 0.3 pF left at 1.92 V: peak 716 uA (hand, resistive: 895 uA); the same cell on a discharged bitline: 5 uA | sequencer word-line enable from RD1 rising to after RD2 falling; BL discharged to VSS before each word line rises; both used in the column bench | not built yet; in `brief:sequencer` and `readpath:spec:column_peak_current*` |
| C4 | DOUT "holds until the next read" (architecture 6.4) against "X when read during power-down" (6.7): a latch reset by PD leaves DOUT valid under 4 ns and both timing rows still pass | nothing: the sense amplifier and views are not built | DOUT holds through PD until the next LAT; the Verilog view agrees; the startup bench checks both data values after PD rises | not built yet; in `brief:block:sense_amp`, `brief:view:verilog` and `readpath:spec:startup_time*` |
| C5 | BSEL bands have no edges, and 85 C is never simulated: a code used 1 % off its best beta costs about 2.6 mV of SM1, and the fourth code ships unsimulated | the analysis (`make demo`, docs/analysis.md): SM1 moves -2.65 mV per % of beta at beta_equal, tt, R_T 917 ohm; this confirms the case's 2.6 mV | band edges defined and each beta optimised over its whole band, edges included; ratio and column benches run at 85 C and at each band edge with the specified code | not built yet; in `brief:analysis:equal_margin` and `brief:block:read_current_source` |

## Found while building

| id | finding | answered by | state |
|---|---|---|---|
| F1 | The paper's Table I fits a low-state roll-off dR_Lmax of 10 ohm (the source text loses zeros), not the plan's 100 ohm: beta_equal 2.131 and 12.57 mV with 10 ohm against 2.155 and 9.64 mV with 100 ohm | docs/analysis.md, second reading (`python3 -m kulref.analysis ... --alt-drl 10`) | open: the design keeps 100 ohm (the smaller margin); which value the specification means is a question for the memory group |
| F2 | The linear roll-off extended past I_max made V = I R(I) fall above 417 uA in the high state and R negative further out; a bitline held at 1.92 V drove -2.5 mA out of a low cell (a solution on the negative-resistance branch) | models/mtj.va saturates the roll-off above I_max; tests/test_mtj.py (law past I_max, V rising at every 1 uA step, a too-steep table refused) | answered |
| F3 | signoff's LVS refuses a cell whose schematic holds no device, so a bare guard ring (a wire) cannot be judged | the ring cells ring_ntap_20x10 and ring_ptap_20x10 hold one probe device each (gate and source on the ring, drain on D): LVS then also shows that the ring ties the device's body | answered (primitives: LVS pass) |
| F4 | kulref's rule check counts a closed loop of tap around a unit as its ring, so a gap in the ring's outer side beyond a tap strip that still closes the loop is no finding | tests/test_rules.py, test_gap_outside_a_closing_strip_is_no_finding; the contact check looks at the ring's outer band alone | by definition (kulref/rules.py docstring); stated here so that a stricter reading can be asked for |
| F5 | The kit's PCell library loads each PCell module through a file of a fixed name in the temporary folder and deletes it: two processes drawing at once race, and one fails (seen in `.ci/run` on 2 cores, where signoff builds two fault copies at once) | kulref/tech.py loads the library through a temporary folder of its own; tests/test_layout.py, test_pcells_load_in_parallel (eight processes at once: fails three times in three without the change, passes with it) | answered |
| F6 | The compensated divider of the plan (a cap_cmim unit in parallel with each resistor unit, architecture section 6.3) does not give the resistive ratio 12 ns after a step: the rhigh bodies' capacitance to the substrate (about 47 fF at each inner node for units of 2.3 um x 180 um, which the DC matching needs) is a shunt at every node of the capacitive ladder; the tap reads -79 % against 0.5. The ladder needs a shunt under 1e-4 of a unit's capacitance for 0.3 % | rstring_rhigh16c in signoff/primitives.toml (stretch row string_rhighc_ratio: -79.7 / -78.1 / -80.7 % at tt / slow_hot / fast_cold); benches/own/compensated_string.sp, three designs, held against kulref/analysis/ladder.py by tests/test_sweep.py | open: listed on signoff/pending (brief:primitive:resistor_string, brief:block:divider); R3's divider needs another way to the ratio at LAT |
| F7 | The kit's KLayout LVS script reads the log in its run folder, to which KLayout appends, and looks for a match first: an old match in the folder hides a new mismatch (seen while the cap array was drawn). Also, a bare instance name `XC` turned into CDL gave an unnamed C line that the deck misreads | the Makefile's klvs target empties each cell's run folder before its run, and turns XR../XC.. into RX../CX.. lines | answered |
| F8 | In the cap array, the outer active columns alone faced the ring, so their group took more wiring capacitance: +0.97 % ratio error at tt with columns A B B A | kulref/caparray.py puts a dummy column between two neighbouring columns of one group (cap_2x8: D A B D B A D): +0.011 % | answered (primitives: cap2_ratio) |
| F9 | A first cut of kulref's rule check asked a capacitor array for dummy rows only when it had two rows or more (so that the paired string's one row of capacitors would need only its end dummies): an array drawn as one active row with both dummy rows left out passed | kulref/rules.py now exempts only capacitors that lie over resistor bodies; tests/test_rules.py, test_one_row_cap_array_without_both_dummy_rows | answered |
