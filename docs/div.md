# div: the capacitive divider with reset

Cell `div` (cells/div/div.spice, cells/div/layout.py) gives the sense amplifier alpha V_BL2 with
alpha = 0.5 (architecture section 6.3). The divider study (docs/analysis.md section 6) chose a
capacitive divider with reset over a charge-domain ratio, a buffered resistive divider and the paired
rhigh string. The ratio is set by two groups of cap_cmim units in one common-centroid array, and the
divider draws no current from the bitline.

| pin | direction | what |
|---|---|---|
| BL | analog | the bitline |
| BO | analog out | the tap, alpha times the divider input's rise since the reset, to the sense amplifier's V_BO input |
| RD2 | in, 3.3 V logic | high: SLT2 closed, the divider follows BL in read 2 |
| BLDIS | in, 3.3 V logic | high: the tap and the divider input held at VSS (the bitline's discharge phase) |
| VDD, VSS | supply | 3.0 to 3.6 V |

## Topology

| part | devices | why |
|---|---|---|
| C_t, C_b | 4 cap_cmim units of 7 um x 7 um each (298.5 fF a group at tt), one common-centroid array with a dummy column and ring (kulref.caparray with a common top plate); top plates on the tap BO, C_t's bottom plates on DIN, C_b's on VSS | MIM mismatch 3 sigma 0.14 % of alpha; the bottom plates' Metal5 capacitance to the substrate hangs on driven nodes, not on the tap |
| replica CR | one cap_cmim from DIN to the tap | centres C_p, the tap's non-MIM capacitance (the amplifier's input, the reset switch and dummy, the top-plate wiring): alpha = (C_t + C_R) / (C_t + C_R + C_b + C_p) |
| SLT2 | sg13_hv_nmos W 4 um (2 fingers), L 0.45 um, BL to DIN; gate G2 from RD2 through two inverters | R_on 780 ohm at V_BL2 at slow_hot |
| resets | tap: sg13_hv_nmos W 0.6 um, L 0.45 um with a dummy of W 0.3 um on the tap whose gate rises as the switch's falls; DIN: W 0.3 um, L 0.45 um; gates from BLDIS through inverters | the tap's injection lands once, at a fixed instant; the dummy takes most of it back. DIN's injection does not reach the tap, since SLT2 drives DIN afterwards |
| sense amplifier input stand-in | sg13_hv_pmos W 2 um, L 1 um, gate on the tap, source, drain and body on VDD | the load the amplifier will put on the tap until it is built |

In a read, BLDIS holds BL, DIN and the tap at VSS until the word line is about to rise, then falls. The
tap then floats at the small step its reset switch leaves. SLT2 stays open through read 1, so read 1
sees only SLT2's drain. When RD2 rises, SLT2 connects DIN to BL, the divider takes its charge from the
bitline, and I2 restores it within read 2. The tap follows as alpha times DIN's rise from 0 V. Nothing
but leakage discharges the tap before the latch.

## Layout

The array is kulref's cap array with a common top plate (cell capdiv_4x4 in signoff/primitives.toml is
the same array as a primitive): D T B D B T D columns with 2 active rows and the ring of dummies, each
group's bottom plates on Metal5 islands joined on Metal4 feeds. The array stands above the routing
channel, flipped so its tap bus faces it; the replica, the stand-in, the resets, SLT2 (in a row of its
own) and the inverters stand below. The tap runs alone between VSS shield rows of the channel and ends
before any gate net's riser. The dummies' plates are tied to DIN, not VSS: the tap's 18.8 fF of wiring
to them then lies beside C_t, on the input side, instead of loading the tap, and the replica that
centres the tap shrinks from 17.5 fF (the study's figure for the schematic) to 8.6 fF (2.345 um a side).
Because the replica is a MIM and the rest of the tap's load is not, the smaller replica also halves
the term that moves with the MIM corner. The cost is DIN's larger capacitance to VSS (66 fF), which
the divider puts on BL in read 2: 229 fF at slow_hot against the 540 fF the read-time budget allows.

Area 4,221.7 um^2 (68.24 um x 61.87 um). Extracted: 16 MOS (SLT2's two fingers as two), 9 active MIM
units.

## The divider bench

benches/divider.sp drives sh and div together as in a read, in the order of architecture section 6.5,
with the slowest cell (4.07 kohm in read 1, 3.76 kohm in read 2, a resistor), ideal read currents
(I1 = 93.9 uA, I2 = 200 uA), the 127 unselected access devices, 50 fF for the wire and the read
source, and a discharge switch. Times in ns:

| event | time |
|---|---|
| BLDIS falls: BL, C1 and the tap released | 1 |
| word line | 3 |
| I1 on (RD1) | 5 |
| S1 falls: read 1 of 21 ns | 26 |
| I1 gives way to I2, RD2 rises | 29 |
| LAT: read 2 of 9 ns | 38 |

The tap holds for 37 ns from its release to LAT, C1 for 12 ns. A second divider and a second sh, held
at read 2's operating point (C1 held at read 1's voltage by a source), give the tap's capacitances, C1's
capacitance and BL's coupling onto it (AC at 1 MHz), and the hold node's leakage (the operating point).
The transient's largest step is 50 ps: against 20 ps it moves the hold error's mean by 0.07 to 0.13 mV
and its 3 sigma by under 2 %, and alpha_error by under 0.002 % (40 samples a corner, extracted, ngspice
by hand).

| figure | what |
|---|---|
| alpha_error_pct | (V_BO at LAT / V_BL at LAT / 0.5 - 1) x 100, settling, injection and leakage in it (row alpha_error) |
| cp_ff | the tap's non-MIM capacitance: its whole capacitance less the input side's and a kit MIM group's |
| c_in_ff, c_tap_ff | the tap's capacitance to the input side, and in all |
| load_div1_ff, load_div2_ff | the divider's charge from BL over V_BL in read 1 (SLT2 open) and read 2 (row div_bl_load) |
| hold_error_mv | V_C1 at LAT less V_BL as S1 falls (row sh_hold_error, its 1 sigma) |
| c1_residue_pct | V_C1 as S1 falls against I1 x R1 (row sh_read1_residue) |
| droop_mv | the hold node's leakage at read 2's BL over S1 to LAT, on C1's own capacitance c_hold_ff (row sh_droop) |
| bl_coupling_pct | BL's coupling onto a held C1 (its share of any move of BL in read 2 lands in hold_error_mv) |
| load_sh1_ff | sh's charge from BL in read 1 over V_BL |

tests/test_divider_bench.py runs the bench on the schematics at tt and holds alpha against the AC
capacitances, the read-2 load against the series capacitance and the read-1 load against C1.

## Results

From `signoff run signoff/readpath.toml` in `.ci/run` on a clean clone of commit 56162cd (8 cores,
1,458 s; SIGNOFF OPEN only for the rows of blocks not built). Extracted layouts, 40 samples a corner.

| row | limit | tt | slow_hot | fast_cold |
|---|---|---|---|---|
| alpha_error, mean -/+ 3 sigma | +/-1 % | -0.120 / +0.179 % | -0.101 / +0.195 % | -0.178 / +0.128 % |
| div_bl_load, largest | 540 fF | 208.6 fF | 228.1 fF | 188.2 fF |
| sh_read1_residue, least | +/-0.1 % | -0.026 % | -0.078 % | -0.010 % |
| sh_hold_error, 1 sigma (stretch) | 0.1 mV | 0.116 mV | 0.090 mV | 0.160 mV |
| hold error, mean (printed) | | -2.53 mV | -0.50 mV | -5.57 mV |
| fault divider_unit_shorted | caught by alpha_error | | | 99.1 to 99.9 % |

sh_droop, sh_read1_residue and div_bl_load pass at every sample.
