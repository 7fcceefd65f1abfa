* betaedge: each BSEL code's beta at the edges of its temperature band, no mismatch (second review, case C5)
*
* Architecture section 3, point 3: each code has a band with stated edges and its beta is optimised over
* the whole band, edges included; the benches run each code at its edges, 85 C included. The BSEL table
* (kulref/analysis/bsel_table.txt): code 0 from -40 to 40 C, 1 from 40 to 85 C, 2 from 85 to 110 C, 3 from
* 110 to 125 C. At the corner's supply, at each edge temperature: I2 (Q = 0, BL at 0.55 V), then I1 (Q =
* K + 1, BL at 0.30 V) for each code K whose band the temperature bounds; beta_cK_T_pct = (I2 / I1) /
* beta_K - 1, in %, beta_K = 28 / (13 + m / 16), m = 6, 8, 9, 10. The mismatch spread of beta is the ratio
* bench's (beta_error, 40 samples); this bench gives the code's and the temperature's own part. The
* network and the trim (at 27 C, 3.3 V, then held) are benches/rcs_dc.inc's, shared with the ratio
* bench. Every step is a DC solution with PD low.
*
* Prints: corner_vdd_v, beta_c0_m40_pct, beta_c0_40_pct, beta_c1_40_pct, beta_c1_85_pct, beta_c2_85_pct,
* beta_c2_110_pct, beta_c3_110_pct, beta_c3_125_pct.

.include ../cells/iref/iref.spice
.include ../cells/rcs/rcs.spice
.include $ROOT/benches/rcs_dc.inc

.control
* The tolerance is tightened for these small figures: at 1e-4 a solution on the extracted netlist can stop
* 4e-5 of a current short (0.004 % of beta at fs) against rows of +/-0.1 %.
option reltol=1e-6
alter vdd dc = $vc
* each code at the edges of its band as one sweep: I2 (Q = 0) at the band's upper edge and then its lower
* one, then I1 (Q = K + 1) at both. Each sweep runs down in temperature, because a solution from the
* .nodeset in the cold can take hundreds of Newton iterations (ss, -40 C), while a step down from a warmer
* solution takes a few.
* code 0, 40 and -40 C
option temp=40
dc temp 40 -40 -80 vq 0 1 1
let b = (i(vm)[1] / i(vm)[3] / (28 / (13 + 6 / 16)) - 1) * 100
set bc0m40 = $&b
let b = (i(vm)[0] / i(vm)[2] / (28 / (13 + 6 / 16)) - 1) * 100
set bc040 = $&b
* code 1, 85 and 40 C
option temp=85
dc temp 85 40 -45 vq 0 2 2
let b = (i(vm)[1] / i(vm)[3] / (28 / (13 + 8 / 16)) - 1) * 100
set bc140 = $&b
let b = (i(vm)[0] / i(vm)[2] / (28 / (13 + 8 / 16)) - 1) * 100
set bc185 = $&b
* code 2, 110 and 85 C
option temp=110
dc temp 110 85 -25 vq 0 3 3
let b = (i(vm)[1] / i(vm)[3] / (28 / (13 + 9 / 16)) - 1) * 100
set bc285 = $&b
let b = (i(vm)[0] / i(vm)[2] / (28 / (13 + 9 / 16)) - 1) * 100
set bc2110 = $&b
* code 3, 125 and 110 C
option temp=125
dc temp 125 110 -15 vq 0 4 4
let b = (i(vm)[1] / i(vm)[3] / (28 / (13 + 10 / 16)) - 1) * 100
set bc3110 = $&b
let b = (i(vm)[0] / i(vm)[2] / (28 / (13 + 10 / 16)) - 1) * 100
set bc3125 = $&b
let corner_vdd_v = $vc
let beta_c0_m40_pct = $bc0m40
let beta_c0_40_pct = $bc040
let beta_c1_40_pct = $bc140
let beta_c1_85_pct = $bc185
let beta_c2_85_pct = $bc285
let beta_c2_110_pct = $bc2110
let beta_c3_110_pct = $bc3110
let beta_c3_125_pct = $bc3125
echo "corner_vdd_v = $&corner_vdd_v"
echo "beta_c0_m40_pct = $&beta_c0_m40_pct"
echo "beta_c0_40_pct = $&beta_c0_40_pct"
echo "beta_c1_40_pct = $&beta_c1_40_pct"
echo "beta_c1_85_pct = $&beta_c1_85_pct"
echo "beta_c2_85_pct = $&beta_c2_85_pct"
echo "beta_c2_110_pct = $&beta_c2_110_pct"
echo "beta_c3_110_pct = $&beta_c3_110_pct"
echo "beta_c3_125_pct = $&beta_c3_125_pct"
.endc
.end
