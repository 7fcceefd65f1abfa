* iref: the reference's I2-equivalent (7 x IOUT), trimmed at 27 C, 3.3 V in the run, held at the extremes and the corner

.include ../cells/iref/iref.spice

.param vdd=3.3
Vdd vdd 0 {vdd}
Vpd pd 0 0
* the held code (0 to 31 V), and a bit alone (1 to 5 V for bits 0 to 4, 0 V for none)
Vcode code 0 0
Vbit bit 0 0
BT0 trim0 0 V = v(vdd) * max(floor(v(code) + 0.5) - 2 * floor(floor(v(code) + 0.5) / 2), abs(v(bit) - 1) < 0.5 ? 1 : 0)
BT1 trim1 0 V = v(vdd) * max(floor(floor(v(code) + 0.5) / 2) - 2 * floor(floor(v(code) + 0.5) / 4), abs(v(bit) - 2) < 0.5 ? 1 : 0)
BT2 trim2 0 V = v(vdd) * max(floor(floor(v(code) + 0.5) / 4) - 2 * floor(floor(v(code) + 0.5) / 8), abs(v(bit) - 3) < 0.5 ? 1 : 0)
BT3 trim3 0 V = v(vdd) * max(floor(floor(v(code) + 0.5) / 8) - 2 * floor(floor(v(code) + 0.5) / 16), abs(v(bit) - 4) < 0.5 ? 1 : 0)
BT4 trim4 0 V = v(vdd) * max(floor(floor(v(code) + 0.5) / 16), abs(v(bit) - 5) < 0.5 ? 1 : 0)
X1 io pd trim0 trim1 trim2 trim3 trim4 vdd 0 iref
* IOUT's load: the read source's input group (4 units W 4 um, L 4 um); Vm carries the current
Vm vdd vin 0
XL io io vin vdd sg13_hv_pmos w=16u l=4u ng=4
Btemp tsense 0 V=temper

.options method=gear
* irefstart starts its DC check from the same point (row iref_dc_state)
.nodeset v(x1.ng)=0.88 v(x1.nd)=1.9 v(x1.pb)=1.85 v(x1.pc)=1.5 v(x1.ngd)=0.86 v(x1.nc)=0.8 v(x1.st)=0.05 v(x1.nx)=0.7 v(io)=1.7
.control
set num_threads=1

* the corner, as signoff set it (.temp and the supply's value; read before the run changes them)
set tc = $temp
let vcorner = @vdd[dc]
set vc = $&vcorner

* the base and each bit alone at 27 C, 3.3 V, and every code as their sum
alter vdd dc = 3.3
option temp=27
set ilist = ( )
foreach k 0 1 2 3 4 5
  alter vbit dc = $k
  op
  let ik = i(vm)
  set ilist = ( $ilist $&ik )
end
compose ione values $ilist
let weight = ione - ione[0]
let codes = vector(32)
let isum = ione[0] + weight[1] * (codes - 2 * floor(codes / 2))
let isum = isum + weight[2] * (floor(codes / 2) - 2 * floor(codes / 4))
let isum = isum + weight[3] * (floor(codes / 4) - 2 * floor(codes / 8))
let isum = isum + weight[4] * (floor(codes / 8) - 2 * floor(codes / 16))
let isum = isum + weight[5] * floor(codes / 16)

* the code nearest 192 uA / 7, and the steps and span of the 32 sums
let target = 192e-6 / 7
let miss = abs(isum / target - 1)
let best = 0
let code = 1
while code < 32
  if miss[code] < miss[best]
    let best = code
  end
  let code = code + 1
end
let step = (isum[1,31] / isum[0,30] - 1) * 100
let step_max = vecmax(step)
let step_min = vecmin(step)
let span_lo = (isum[0] / isum[16] - 1) * 100
let span_hi = (isum[31] / isum[16] - 1) * 100
let i16 = ione[5]
set best = $&best
set smax = $&step_max
set smin = $&step_min
set slo = $&span_lo
set shi = $&span_hi
set i16 = $&i16

* the chosen code itself, then its neighbour across the target, and the nearer of the two held
alter vbit dc = 0
alter vcode dc = $best
op
let itrim = i(vm)
let trim_miss = abs(itrim * 7 / 192e-6 - 1)
let other = $best + 1
if itrim > 192e-6 / 7
  let other = $best - 1
end
set other = $&other
set itrim = $&itrim
set trim_miss = $&trim_miss
if $other ge 0
  if $other le 31
    alter vcode dc = $other
    op
    let iother = i(vm)
    let other_miss = abs(iother * 7 / 192e-6 - 1)
    if other_miss lt $trim_miss
      set best = $other
      set itrim = $&iother
    end
  end
end

* the held code at the four extremes, points in the order (3.0 V, -40 C) (3.6, -40) (3.0, 125) (3.6, 125)
alter vcode dc = $best
dc vdd 3.0 3.6 0.6 temp -40 125 165
let iext = 7 * i(vm) * 1e6
let i_cold_3v0 = iext[0]
let i_cold_3v6 = iext[1]
let i_hot_3v0 = iext[2]
let i_hot_3v6 = iext[3]
set i_cold_3v0 = $&i_cold_3v0
set i_cold_3v6 = $&i_cold_3v6
set i_hot_3v0 = $&i_hot_3v0
set i_hot_3v6 = $&i_hot_3v6

* code 16 at the four extremes, untrimmed
alter vcode dc = 16
dc vdd 3.0 3.6 0.6 temp -40 125 165
let iext = 7 * i(vm) * 1e6
let u_cold_3v0 = iext[0]
let u_cold_3v6 = iext[1]
let u_hot_3v0 = iext[2]
let u_hot_3v6 = iext[3]
set u_cold_3v0 = $&u_cold_3v0
set u_cold_3v6 = $&u_cold_3v6
set u_hot_3v0 = $&u_hot_3v0
set u_hot_3v6 = $&u_hot_3v6

* the held code at the corner's own supply and temperature
alter vcode dc = $best
alter vdd dc = $vc
option temp=$tc
op
let i2eq_ua = 7 * i(vm) * 1e6
let corner_temp_c = v(tsense)
let corner_vdd_v = v(vdd)

let trim_code = $best
let i2eq27_ua = 7 * $itrim * 1e6
let trim_error_pct = (i2eq27_ua / 192 - 1) * 100
let drift_pct = (i2eq_ua / i2eq27_ua - 1) * 100
let i2eq_cold_3v0_ua = $i_cold_3v0
let i2eq_cold_3v6_ua = $i_cold_3v6
let i2eq_hot_3v0_ua = $i_hot_3v0
let i2eq_hot_3v6_ua = $i_hot_3v6
let step_max_pct = $smax
let step_min_pct = $smin
let span_lo_pct = $slo
let span_hi_pct = $shi

* the untrimmed spread (code 16) against the die's range about its own code 16
let untrim_27_3v3_pct = (7 * $i16 * 1e6 / 192 - 1) * 100
let untrim_cold_3v0_pct = ($u_cold_3v0 / 192 - 1) * 100
let untrim_cold_3v6_pct = ($u_cold_3v6 / 192 - 1) * 100
let untrim_hot_3v0_pct = ($u_hot_3v0 / 192 - 1) * 100
let untrim_hot_3v6_pct = ($u_hot_3v6 / 192 - 1) * 100
let untrim = vector(5)
let untrim[0] = untrim_27_3v3_pct
let untrim[1] = untrim_cold_3v0_pct
let untrim[2] = untrim_cold_3v6_pct
let untrim[3] = untrim_hot_3v0_pct
let untrim[4] = untrim_hot_3v6_pct
let untrim_lo_pct = vecmin(untrim)
let untrim_hi_pct = vecmax(untrim)
let range_up_pct = span_hi_pct
let range_down_pct = -span_lo_pct
let room_up = range_up_pct
if untrim_lo_pct < 0
  let room_up = range_up_pct + 2 * untrim_lo_pct
end
let room_down = range_down_pct
if untrim_hi_pct > 0
  let room_down = range_down_pct - 2 * untrim_hi_pct
end
let trim_room_pct = room_up
if room_down < room_up
  let trim_room_pct = room_down
end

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
echo "untrim_27_3v3_pct = $&untrim_27_3v3_pct"
echo "untrim_cold_3v0_pct = $&untrim_cold_3v0_pct"
echo "untrim_cold_3v6_pct = $&untrim_cold_3v6_pct"
echo "untrim_hot_3v0_pct = $&untrim_hot_3v0_pct"
echo "untrim_hot_3v6_pct = $&untrim_hot_3v6_pct"
echo "untrim_lo_pct = $&untrim_lo_pct"
echo "untrim_hi_pct = $&untrim_hi_pct"
echo "range_up_pct = $&range_up_pct"
echo "range_down_pct = $&range_down_pct"
echo "trim_room_pct = $&trim_room_pct"
.endc
.end
