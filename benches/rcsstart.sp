* rcsstart: the read source's start-up from PD falling, its first read beside a settled read, and its power-down current
*
* Architecture section 6.1 and design review R8: the customer powers the read path only for each read, so
* every read is the first after power-down; I1 and I2 must settle to 0.05 % of their final values before RD1
* of the first read, which comes 150 ns after PD falls (power-up 150 ns, then a read of about 30 ns from
* EN to DOUT, inside the 200 ns start-up row; architecture section 6.5 first put power-up at 100 ns or less,
* but the extracted reference alone takes 89 ns at slow_hot, docs/rcs.md). The trim is code 16 (TRIM4 high) and BSEL code 0 throughout.
* 1. pd_na: the whole supply current with PD high (the DC solution at time 0 of part 2's first transient), tt.
* 2. PD falls at 10 ns (to 0 V by 11 ns) with RD2 high and BL held at 0.55 V: settle_i2_ns from PD falling to
*    the last time I2 leaves 0.05 % of its final value (its mean over 560 to 600 ns). Then the same with RD1
*    high and BL at 0.30 V: settle_i1_ns. dc_vs_settled_pct: the DC solution with PD low and RD2 high, from
*    the DC benches' .nodeset (benches/rcs_dc.inc, the same line), against part 2's final I2 (the DC benches'
*    solutions are that state).
* 3. A read as the sequencer gives it, BL held at 0.55 V: PD falls at 10 ns; the first read has RD1 high
*    from 160 to 173 ns and RD2 from 175 to 185 ns; a settled read repeats it at 360 ns, with RD2 held to
*    432 ns. I1 and I2 are the means of the output current over the last 2 ns of each phase.
*    first_vs_settled_pct compares I2 / I1 of the first read with the settled read's; i1_first_pct and
*    i2_first_pct each current. rd2_settle_ns: from RD2 rising (375 ns) to the last time the output current
*    leaves 0.1 % of its final value (the mean over 405 to 415 ns): the source's own switching, with BL
*    held; how BL itself settles through the cell, with the source's output capacitance on it, is the
*    bitline budget's (architecture section 6.8). c_out_ff: that output capacitance with RD2 high, from
*    the output current while BL ramps by 0.1 V in 10 ns (420 to 430 ns): C = -(I(425 to 430 ns) - I final) / (0.01 V/ns).
* 4. PD low throughout, RD2 high, BL at 0.55 V, and VDD rising from 0 V to the corner's supply in 10 us, from
*    the discharged circuit (uic): ramp_settle_ns from the end of the ramp to the last time I2 leaves 0.05 % of
*    its final value (the mean over 10.38 to 10.40 us), 0 when it had settled before; ramp_vs_pd_pct, that
*    final value against part 2's.
*
* Prints: pd_na, settle_i2_ns, settle_i1_ns, i2_ua, dc_vs_settled_pct, beta_first, beta_settled,
* first_vs_settled_pct, i1_first_pct, i2_first_pct, rd2_settle_ns, c_out_ff, ramp_settle_ns, ramp_vs_pd_pct.

.include ../cells/iref/iref.spice
.include ../cells/rcs/rcs.spice

.param vdd=3.3
Vdd vdd 0 pwl(0 {vdd} 1 {vdd})
* PD, RD1 and RD2 as fractions of VDD; each part sets their waveforms by alter, so no reset is needed
Vpdf pdf 0 pwl(0 1 10n 1 11n 0)
Vs1 s1 0 pwl(0 0 1 0)
Vs2 s2 0 pwl(0 1 1 1)
Bpd pd 0 V = v(vdd) * v(pdf)
Brd1 rd1 0 V = v(vdd) * v(s1)
Brd2 rd2 0 V = v(vdd) * v(s2)
Btrim trim4 0 V = v(vdd)
X1 bl pd rd1 rd2 0 0 0 0 0 0 trim4 vdd 0 rcs
* the bitline, held at a read's voltage (in part 3 it ramps by 0.1 V from 420 to 430 ns); Vm carries the
* source's output current
Vm bl blm 0
Vbl blm 0 pwl(0 0.55 1 0.55)
* time points: zero-amplitude pulses, whose corners (one every quarter period) are breakpoints; each part
* sets its own (below)
Vtpa tpa 0 pulse(0 0 11n 1.25n 1.25n 1.25n 5n 35)
Vtpb tpb 0 pulse(0 0 1 1n 1n 1n 4n 1)

.options method=gear reltol=1e-4 itl1=300
.nodeset v(x1.x1.ng)=0.88 v(x1.x1.nd)=1.89 v(x1.x1.pb)=2.16 v(x1.x1.pc)=1.89 v(x1.x1.ngd)=0.86 v(x1.x1.nc)=0.84 v(x1.x1.st)=0.02 v(x1.x1.nx)=0.70 v(x1.pg)=1.94 v(x1.pc)=1.22 v(x1.d)=2.01 v(x1.a)=1.04 v(x1.mis)=2.52 v(x1.m2s)=2.52 v(x1.m1s)=2.52 v(x1.mfs)=2.54 v(x1.x2)=1.64 v(x1.x1)=1.64 v(x1.pdb)=3.3 v(x1.bk1)=3.3 v(x1.bk1b)=0 v(x1.dk1b)=3.3 v(x1.dk1)=0 v(x1.bk2)=0 v(x1.bk2b)=3.3 v(x1.dk2b)=0 v(x1.dk2)=3.3 v(x1.asb)=3.3 v(x1.as)=0 v(x1.bsb)=3.3 v(x1.bs)=0 v(x1.csb)=3.3 v(x1.cs)=0 v(x1.fd)=0.01 v(x1.pbs)=0.01 v(x1.x1.pdb)=3.3 v(x1.x1.ps1)=3.09 v(x1.x1.ps2)=3.09 v(x1.x1.ps3)=3.09 v(x1.x1.kx)=3.3 v(x1.sa)=0 v(x1.sb)=0 v(x1.sc)=0
.control
set num_threads=1

* 1. power-down current, and 2. from PD falling, I2
* Gear's damping reads a settle short once the step nears 1 ns, so Vtpa keeps the step at 0.7 ns or less
* from PD falling to 176 ns after it (past the 150 ns rows); tmax 2 ns serves the rest.
tran 0.2n 600n 0 2n
let pd_na = -i(vdd)[0] * 1e9
meas tran i2f avg i(vm) from=560n to=600n
let err = abs(i(vm) / i2f - 1)
meas tran tl2 when err=5e-4 fall=LAST
let settle_i2_ns = (tl2 - 10n) * 1e9
let i2_ua = i2f * 1e6
set part2 = $curplot

* 2. from PD falling, I1
alter vs1 pwl = [ 0 1 1 1 ]
alter vs2 pwl = [ 0 0 1 0 ]
alter vbl pwl = [ 0 0.30 1 0.30 ]
tran 0.2n 600n 0 2n
meas tran i1f avg i(vm) from=560n to=600n
let err = abs(i(vm) / i1f - 1)
meas tran tl1 when err=5e-4 fall=LAST
let settle_i1_ns = (tl1 - 10n) * 1e9
set part2i1 = $curplot

* the DC solution with PD low and RD2 high, against the settled I2
alter vpdf pwl = [ 0 0 1 0 ]
alter vs1 pwl = [ 0 0 1 0 ]
alter vs2 pwl = [ 0 1 1 1 ]
alter vbl pwl = [ 0 0.55 1 0.55 ]
op
let dc_vs_settled_pct = (i(vm) / {$part2}.i2f - 1) * 100
set dcop = $curplot
let vc = v(vdd)
set vcv = $&vc

* 3. the first read and a settled read, BL held
alter vpdf pwl = [ 0 1 10n 1 11n 0 ]
alter vs1 pwl = [ 0 0 160n 0 160.2n 1 173n 1 173.2n 0 360n 0 360.2n 1 373n 1 373.2n 0 ]
alter vs2 pwl = [ 0 0 175n 0 175.2n 1 185n 1 185.2n 0 375n 0 375.2n 1 432n 1 432.2n 0 ]
alter vbl pwl = [ 0 0.55 420n 0.55 430n 0.65 ]
* time points every 0.25 ns for 5 ns after RD2 rises, for rd2_settle_ns
alter @vtpa[pulse] = [ 0 0 375.2n 0.25n 0.25n 0.25n 1n 5 ]
tran 0.1n 432n 0 1n
meas tran i1a avg i(vm) from=171n to=173n
meas tran i2a avg i(vm) from=183n to=185n
meas tran i1b avg i(vm) from=371n to=373n
meas tran i2b avg i(vm) from=383n to=385n
meas tran i2z avg i(vm) from=405n to=415n
let errz = abs(i(vm) / i2z - 1)
meas tran tlz when errz=1e-3 fall=LAST from=375n to=415n
meas tran icr avg i(vm) from=425n to=430n
let c_out_ff = -(icr - i2z) / 1e7 * 1e15
let rd2_settle_ns = (tlz - 375n) * 1e9
if rd2_settle_ns < 0
  let rd2_settle_ns = 0
end
let beta_first = i2a / i1a
let beta_settled = i2b / i1b
let first_vs_settled_pct = (beta_first / beta_settled - 1) * 100
let i1_first_pct = (i1a / i1b - 1) * 100
let i2_first_pct = (i2a / i2b - 1) * 100
set part3 = $curplot

* 4. from a VDD ramp of 10 us, PD low, RD2 high
alter vpdf pwl = [ 0 0 1 0 ]
alter vs1 pwl = [ 0 0 1 0 ]
alter vs2 pwl = [ 0 1 1 1 ]
alter vbl pwl = [ 0 0.55 1 0.55 ]
alter vdd pwl = [ 0 0 10u $vcv ]
* time points every 2 ns for 176 ns after the ramp ends, then every 10 ns to the end
alter @vtpa[pulse] = [ 0 0 10u 2n 2n 2n 8n 22 ]
alter @vtpb[pulse] = [ 0 0 10.176u 10n 10n 10n 40n 6 ]
* The DC solution at VDD = 0 is the discharged circuit, but from the .nodeset's PD-low state the op needs
* gmin and source stepping (about 16 s); uic starts from the discharged circuit directly.
tran 5n 10.4u 0 100n uic
meas tran iramp avg i(vm) from=10.38u to=10.4u
let errr = abs(i(vm) / iramp - 1)
meas tran tlastr when errr=5e-4 fall=LAST
let ramp_settle_ns = (tlastr - 10u) * 1e9
if ramp_settle_ns < 0
  let ramp_settle_ns = 0
end
let ramp_vs_pd_pct = (iramp / {$part2}.i2f - 1) * 100

let pd_na = {$part2}.pd_na
let settle_i2_ns = {$part2}.settle_i2_ns
let settle_i1_ns = {$part2i1}.settle_i1_ns
let i2_ua = {$part2}.i2_ua
let dc_vs_settled_pct = {$dcop}.dc_vs_settled_pct
let beta_first = {$part3}.beta_first
let beta_settled = {$part3}.beta_settled
let first_vs_settled_pct = {$part3}.first_vs_settled_pct
let i1_first_pct = {$part3}.i1_first_pct
let i2_first_pct = {$part3}.i2_first_pct
let rd2_settle_ns = {$part3}.rd2_settle_ns
let c_out_ff = {$part3}.c_out_ff
echo "pd_na = $&pd_na"
echo "settle_i2_ns = $&settle_i2_ns"
echo "settle_i1_ns = $&settle_i1_ns"
echo "i2_ua = $&i2_ua"
echo "dc_vs_settled_pct = $&dc_vs_settled_pct"
echo "beta_first = $&beta_first"
echo "beta_settled = $&beta_settled"
echo "first_vs_settled_pct = $&first_vs_settled_pct"
echo "i1_first_pct = $&i1_first_pct"
echo "i2_first_pct = $&i2_first_pct"
echo "rd2_settle_ns = $&rd2_settle_ns"
echo "c_out_ff = $&c_out_ff"
echo "ramp_settle_ns = $&ramp_settle_ns"
echo "ramp_vs_pd_pct = $&ramp_vs_pd_pct"
.endc
.end
