* irefstart: the reference's start-up from PD falling and from a slow VDD ramp, and its power-down current
*
* Architecture section 6.1 and design review R8: the customer powers the read path only for each read, so
* every read starts from power-down; the read path's start-up row is 200 ns to the first valid read, of
* which the reference takes at most 100 ns to settle to 0.05 % of its final value.
* The cell runs at code 16 (TRIM4 high, on VDD); IOUT feeds the read source's input group as in the iref
* bench (4 units of sg13_hv_pmos W 4 um, L 4 um, diode-connected to VDD); Vm carries the current.
* 1. PD high at VDD until 10 ns, falling to 0 V by 11 ns. pd_na is the whole supply current with PD high
*    (the DC solution at time 0). settle_ns: from PD falling (10 ns) to the last time the current leaves
*    0.05 % of its final value (its mean over 380 to 400 ns).
* 2. PD low throughout and VDD rising from 0 V to the corner's supply in 10 us (alterparam). ramp_settle_ns:
*    from the end of the ramp to the last time the current leaves 0.05 % of its final value (the mean over
*    10.38 to 10.40 us); 0 when it had settled before the ramp ended. ramp_vs_pd_pct: that final value
*    against the final value of part 1, so that a start-up into another state shows.
*
* 3. The DC solution with PD low against part 1's final value: dc_vs_settled_pct. The iref bench finds the
*    trim and reads the corners from DC solutions started at the .nodeset below (the same line as there);
*    this shows that the DC solver lands in the state that the start-up reaches.
*
* Prints: pd_na, settle_ns, iout_ua, ramp_settle_ns, ramp_vs_pd_pct, dc_vs_settled_pct.

.include ../cells/iref/iref.spice

.param vdd=3.3 pdhigh=1 vstart=1 tramp=1p
Vdd vdd 0 pwl(0 {vdd*vstart} {tramp} {vdd})
Vpd pd 0 pwl(0 {vdd*pdhigh} 10n {vdd*pdhigh} 11n 0)
X1 io pd 0 0 0 0 vdd vdd 0 iref
Vm vdd vin 0
XL io io vin vdd sg13_hv_pmos w=16u l=4u ng=4

.options method=gear
.nodeset v(x1.ng)=0.88 v(x1.nd)=1.9 v(x1.pb)=1.85 v(x1.pc)=1.5 v(x1.ngd)=0.86 v(x1.nc)=0.8 v(x1.st)=0.05 v(x1.nx)=0.7 v(io)=1.7
.control
set num_threads=1
* 1. from PD falling
op
let pd_na = -i(vdd) * 1e9
set pdv = $&pd_na
tran 0.2n 400n
meas tran ifin avg i(vm) from=380n to=400n
let err = abs(i(vm) / ifin - 1)
meas tran tlast when err=5e-4 fall=LAST
let settle_ns = (tlast - 10n) * 1e9
let iout_ua = ifin * 1e6
set settlev = $&settle_ns
set ioutv = $&iout_ua
set ifinv = $&ifin
* the DC solution with PD low, against the settled current of part 1
alterparam pdhigh = 0
reset
op
let dc_vs_settled_pct = (i(vm) / $ifinv - 1) * 100
set dcv = $&dc_vs_settled_pct
* 2. from a VDD ramp of 10 us, PD low
alterparam vstart = 0
alterparam tramp = 10u
reset
tran 5n 10.4u
meas tran iramp avg i(vm) from=10.38u to=10.4u
let errr = abs(i(vm) / iramp - 1)
meas tran tlastr when errr=5e-4 fall=LAST
let ramp_settle_ns = (tlastr - 10u) * 1e9
if ramp_settle_ns < 0
  let ramp_settle_ns = 0
end
let ramp_vs_pd_pct = (iramp / $ifinv - 1) * 100
let pd_na = $pdv
let settle_ns = $settlev
let iout_ua = $ioutv
let dc_vs_settled_pct = $dcv
echo "pd_na = $&pd_na"
echo "settle_ns = $&settle_ns"
echo "iout_ua = $&iout_ua"
echo "ramp_settle_ns = $&ramp_settle_ns"
echo "ramp_vs_pd_pct = $&ramp_vs_pd_pct"
echo "dc_vs_settled_pct = $&dc_vs_settled_pct"
.endc
.end
