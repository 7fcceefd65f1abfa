* iref: the reference's I2-equivalent current, trimmed once at 27 C and 3.3 V inside the run, then read at the corner
*
* Architecture section 3, point 4, and section 6.1: production trims each die once, at 27 C and 3.3 V; the
* read current must then hold I2 within 184 to 200 uA (0.92 to 1.00 I_max) at every supply and temperature.
* This run first reads the corner's temperature and supply as signoff set them, then goes to 27 C and
* 3.3 V (option temp, alter), solves all 32 trim codes there (the code source CODE, whose bits the
* behavioural sources BT0..BT4 put on TRIM<4:0>, altered code by code), takes the code whose
* I2-equivalent lies nearest 192 uA, and holds it while the run goes to the four supply and temperature extremes (3.0 and
* 3.6 V with -40 and 125 C; second review, case C2) and then to the corner's own supply and temperature.
* The mismatch sample is the same in every step of the run (no reset: sources and temperature are
* altered). The same sweep gives the trim's steps at 27 C, 3.3 V: step_k = I(k + 1) / I(k) - 1.
*
* I2-equivalent = 7 x I(IOUT): the read source (next block, architecture section 6.1) mirrors IOUT with 4
* input units to 28 units of I2 (the ratio of mirror_28x13). IOUT feeds a load that stands for that input
* group: 4 units of sg13_hv_pmos W 4 um, L 4 um, diode-connected to VDD.
* Every evaluation is a DC solution with PD low. That it is the state the start-up reaches, and not
* another, is checked where the start-up is simulated: the irefstart bench's dc_vs_settled_pct compares
* the DC solution, from the same .nodeset, with the current settled 370 to 390 ns after PD falls (row
* iref_dc_state), and a DC solution in another state would put this bench's figures far outside their rows.
*
* Prints: corner_temp_c, corner_vdd_v, trim_code, i2eq27_ua (at the trim, 27 C, 3.3 V), trim_error_pct
* (i2eq27 against 192 uA), i2eq_ua (at the corner, code held), drift_pct (i2eq against i2eq27), and
* i2eq_cold_3v0_ua, i2eq_cold_3v6_ua, i2eq_hot_3v0_ua, i2eq_hot_3v6_ua (-40 / 125 C, 3.0 / 3.6 V), and
* the trim's step_max_pct, step_min_pct (below 0 a code steps the wrong way), span_lo_pct and span_hi_pct
* (codes 0 and 31 against code 16).

.include ../cells/iref/iref.spice

.param vdd=3.3
Vdd vdd 0 {vdd}
Vpd pd 0 0
* the trim code as a voltage (0 to 31 V) and its five bits at VDD or 0 V (bench elements)
Vcode code 0 0
BT0 trim0 0 V = v(vdd) * (floor(v(code) + 0.5) - 2 * floor((floor(v(code) + 0.5)) / 2))
BT1 trim1 0 V = v(vdd) * (floor((floor(v(code) + 0.5)) / 2) - 2 * floor((floor(v(code) + 0.5)) / 4))
BT2 trim2 0 V = v(vdd) * (floor((floor(v(code) + 0.5)) / 4) - 2 * floor((floor(v(code) + 0.5)) / 8))
BT3 trim3 0 V = v(vdd) * (floor((floor(v(code) + 0.5)) / 8) - 2 * floor((floor(v(code) + 0.5)) / 16))
BT4 trim4 0 V = v(vdd) * floor((floor(v(code) + 0.5)) / 16)
X1 io pd trim0 trim1 trim2 trim3 trim4 vdd 0 iref
* IOUT's load: the read source's input group; Vm carries the current
Vm vdd vin 0
XL io io vin vdd sg13_hv_pmos w=16u l=4u ng=4
* the circuit's temperature, read once before the run changes it (a bench element)
Btemp tsense 0 V=temper

.options method=gear
* a starting point for the DC solver near the operating point (tt, 27 C), so that each solution needs no
* gmin stepping; irefstart starts its DC solution from the same point (row iref_dc_state)
.nodeset v(x1.ng)=0.88 v(x1.nd)=1.9 v(x1.pb)=1.85 v(x1.pc)=1.5 v(x1.ngd)=0.86 v(x1.nc)=0.8 v(x1.st)=0.05 v(x1.nx)=0.7 v(io)=1.7
.control
set num_threads=1
* the corner, as signoff set it
op
let tcorner = v(tsense)
let vcorner = v(vdd)
set tc = $&tcorner
set vc = $&vcorner
* the trim, at 27 C and 3.3 V: every code, then the nearest to 192 uA / 7
alter vdd dc = 3.3
option temp=27
set target = 27.428571e-6
set best = 0
set bestdiff = 1000
set smax = -1000
set smin = 1000
set prev = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alter vcode dc = $k
  op
  let ik = i(vm)
  let d = abs(ik / $target - 1)
  if d < $bestdiff
    set best = $k
    set bestdiff = $&d
    set itrimv = $&ik
  end
  if $k > 0
    let step = (ik / $prev - 1) * 100
    if step > $smax
      set smax = $&step
    end
    if step < $smin
      set smin = $&step
    end
  end
  set prev = $&ik
  if $k = 0
    set i0 = $&ik
  end
  if $k = 16
    set i16 = $&ik
  end
  if $k = 31
    set i31 = $&ik
  end
end
let slo_v = ($i0 / $i16 - 1) * 100
let shi_v = ($i31 / $i16 - 1) * 100
set slo = $&slo_v
set shi = $&shi_v
* the code held: the four supply and temperature extremes, then the corner's own supply and temperature
alter vcode dc = $best
alter vdd dc = 3.0
option temp=-40
op
let iext = 7 * i(vm) * 1e6
set i_cold_3v0 = $&iext
alter vdd dc = 3.6
op
let iext = 7 * i(vm) * 1e6
set i_cold_3v6 = $&iext
option temp=125
op
let iext = 7 * i(vm) * 1e6
set i_hot_3v6 = $&iext
alter vdd dc = 3.0
op
let iext = 7 * i(vm) * 1e6
set i_hot_3v0 = $&iext
alter vdd dc = $vc
option temp=$tc
op
let iext = 7 * i(vm) * 1e6
set i_corner = $&iext
let corner_temp_c = $tc
let corner_vdd_v = $vc
let trim_code = $best
let i2eq27_ua = 7 * $itrimv * 1e6
let trim_error_pct = (i2eq27_ua / 192 - 1) * 100
let i2eq_ua = $i_corner
let drift_pct = (i2eq_ua / i2eq27_ua - 1) * 100
let i2eq_cold_3v0_ua = $i_cold_3v0
let i2eq_cold_3v6_ua = $i_cold_3v6
let i2eq_hot_3v0_ua = $i_hot_3v0
let i2eq_hot_3v6_ua = $i_hot_3v6
let step_max_pct = $smax
let step_min_pct = $smin
let span_lo_pct = $slo
let span_hi_pct = $shi
echo "corner_temp_c = $&corner_temp_c"
echo "corner_vdd_v = $&corner_vdd_v"
echo "trim_code = $&trim_code"
echo "i2eq27_ua = $&i2eq27_ua"
echo "trim_error_pct = $&trim_error_pct"
echo "i2eq_ua = $&i2eq_ua"
echo "drift_pct = $&drift_pct"
echo "i2eq_cold_3v0_ua = $&i2eq_cold_3v0_ua"
echo "i2eq_cold_3v6_ua = $&i2eq_cold_3v6_ua"
echo "i2eq_hot_3v0_ua = $&i2eq_hot_3v0_ua"
echo "i2eq_hot_3v6_ua = $&i2eq_hot_3v6_ua"
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
echo "span_lo_pct = $&span_lo_pct"
echo "span_hi_pct = $&span_hi_pct"
.endc
.end
