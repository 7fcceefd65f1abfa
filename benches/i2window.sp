* i2window: the read source's I2 at the four supply and temperature extremes, trimmed once at 27 C, 3.3 V
*
* Architecture section 3, point 4, and section 6.1; second review, case C2: production trims each die once,
* at 27 C and 3.3 V; I2 must then stay within 184 to 200 uA (0.92 to 1.00 I_max) at 3.0 and 3.6 V with
* -40 and 125 C, in every MOS corner, where drifts that cancel at slow_hot and fast_cold need not cancel.
* The network and the trim are benches/rcs_dc.inc's, shared with the ratio bench (BL held at 0.55 V while
* I2 flows); this bench then holds the code and solves I2 at each extreme. Every step is a DC solution
* with PD low (row rcs_dc_state); the mismatch sample is the same in every step.
*
* Prints: corner_temp_c, corner_vdd_v, trim_code, i2_27_ua, trim_error_pct, trim_solutions, i2_cold_3v0_ua,
* i2_cold_3v6_ua, i2_hot_3v0_ua, i2_hot_3v6_ua.

.include ../cells/iref/iref.spice
.include ../cells/rcs/rcs.spice
.include $ROOT/benches/rcs_dc.inc

.control
* the four extremes, I2, as one sweep: 125 C, then -40 C from its solution, at 3.0 V and then at 3.6 V. The
* sweep starts hot because a solution from the .nodeset at -40 C can take hundreds of Newton iterations
* (ss, 3.0 V), while the step down from 125 C takes a few.
option temp=125
dc temp 125 -40 -165 vdd 3.0 3.6 0.6
let iext = i(vm) * 1e6
let corner_temp_c = $tc
let corner_vdd_v = $vc
let trim_code = $best
let i2_27_ua = $itrimv * 1e6
let trim_error_pct = (i2_27_ua / 192 - 1) * 100
let trim_solutions = $nsol
let i2_cold_3v0_ua = iext[1]
let i2_cold_3v6_ua = iext[3]
let i2_hot_3v0_ua = iext[0]
let i2_hot_3v6_ua = iext[2]
echo "corner_temp_c = $&corner_temp_c"
echo "corner_vdd_v = $&corner_vdd_v"
echo "trim_code = $&trim_code"
echo "i2_27_ua = $&i2_27_ua"
echo "trim_error_pct = $&trim_error_pct"
echo "trim_solutions = $&trim_solutions"
echo "i2_cold_3v0_ua = $&i2_cold_3v0_ua"
echo "i2_cold_3v6_ua = $&i2_cold_3v6_ua"
echo "i2_hot_3v0_ua = $&i2_hot_3v0_ua"
echo "i2_hot_3v6_ua = $&i2_hot_3v6_ua"
.endc
.end
