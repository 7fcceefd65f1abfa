* rcs_dc.inc: the read source's DC network and its trim, shared by benches/ratio.sp, benches/i2window.sp and benches/betaedge.sp
* (each includes it after the cells; signoff writes it into the run's deck).
*
* The bench's state Q selects the read: Q = 0 reads I2 (RD2 high, BL at 0.55 V), Q = 1 to 4 reads I1 (RD1
* high, BL at 0.30 V) with BSEL code Q - 1; CODE is the trim code as a voltage (0 to 31 V); Vm carries the
* source's output current. The control block below runs first in each bench: it reads the corner (tc, vc),
* trims at 27 C and 3.3 V (best, the code held; itrimv, its I2 in A; nsol, the DC solutions it took) and
* leaves the code on CODE.
.param vdd=3.3
Vdd vdd 0 {vdd}
Vpd pd 0 0
* the bench's state Q as a voltage (bench elements): Q = 0 reads I2 (RD2 high, BL at 0.55 V); Q = 1 to 4
* reads I1 (RD1 high, BL at 0.30 V) with BSEL code Q - 1
Vq q 0 0
Brd1 rd1 0 V = v(vdd) * (v(q) > 0.5 ? 1 : 0)
Brd2 rd2 0 V = v(vdd) * (v(q) > 0.5 ? 0 : 1)
Bbs0 bsel0 0 V = v(vdd) * (v(q) > 0.5 ? (floor(v(q) + 0.5) - 1) - 2 * floor((floor(v(q) + 0.5) - 1) / 2) : 0)
Bbs1 bsel1 0 V = v(vdd) * (v(q) > 0.5 ? floor((floor(v(q) + 0.5) - 1) / 2) : 0)
* the trim code as a voltage (0 to 31 V) and its five bits at VDD or 0 V (bench elements)
Vcode code 0 16
BT0 trim0 0 V = v(vdd) * (floor(v(code) + 0.5) - 2 * floor((floor(v(code) + 0.5)) / 2))
BT1 trim1 0 V = v(vdd) * (floor((floor(v(code) + 0.5)) / 2) - 2 * floor((floor(v(code) + 0.5)) / 4))
BT2 trim2 0 V = v(vdd) * (floor((floor(v(code) + 0.5)) / 4) - 2 * floor((floor(v(code) + 0.5)) / 8))
BT3 trim3 0 V = v(vdd) * (floor((floor(v(code) + 0.5)) / 8) - 2 * floor((floor(v(code) + 0.5)) / 16))
BT4 trim4 0 V = v(vdd) * floor((floor(v(code) + 0.5)) / 16)
X1 bl pd rd1 rd2 bsel0 bsel1 trim0 trim1 trim2 trim3 trim4 vdd 0 rcs
* the bitline, held at the read's voltage; i(vm) is the source's output current
Vm bl blv 0
Bbl blv 0 V = v(q) > 0.5 ? 0.30 : 0.55

* A sweep's point gets as many Newton iterations as an op (itl2), because a point that runs out is solved
* again from the .nodeset.
.options method=gear reltol=1e-4 itl1=300 itl2=300
* a starting point for the DC solver near the operating point (tt, 27 C, 3.3 V): the analog nodes, and the
* logic as most steps leave it (RD2 high, RD1 low, BSEL 0); the trim bits' logic, which changes from step
* to step, gets no guess (a wrong one costs more iterations than none). On the extracted netlist a solution
* takes about 35 Newton iterations from here. rcsstart starts its DC solution from the same point (row
* rcs_dc_state).
.nodeset v(x1.x1.ng)=0.88 v(x1.x1.nd)=1.89 v(x1.x1.pb)=2.16 v(x1.x1.pc)=1.89 v(x1.x1.ngd)=0.86 v(x1.x1.nc)=0.84 v(x1.x1.st)=0.02 v(x1.x1.nx)=0.70 v(x1.pg)=1.94 v(x1.pc)=1.22 v(x1.d)=2.01 v(x1.a)=1.04 v(x1.mis)=2.52 v(x1.m2s)=2.52 v(x1.m1s)=2.52 v(x1.mfs)=2.54 v(x1.x2)=1.64 v(x1.x1)=1.64 v(x1.pdb)=3.3 v(x1.bk1)=3.3 v(x1.bk1b)=0 v(x1.dk1b)=3.3 v(x1.dk1)=0 v(x1.bk2)=0 v(x1.bk2b)=3.3 v(x1.dk2b)=0 v(x1.dk2)=3.3 v(x1.asb)=3.3 v(x1.as)=0 v(x1.bsb)=3.3 v(x1.bs)=0 v(x1.csb)=3.3 v(x1.cs)=0 v(x1.fd)=0.01 v(x1.pbs)=0.01 v(x1.x1.pdb)=3.3 v(x1.x1.ps1)=3.09 v(x1.x1.ps2)=3.09 v(x1.x1.ps3)=3.09 v(x1.x1.kx)=3.3 v(x1.sa)=0 v(x1.sb)=0 v(x1.sc)=0

.control
set num_threads=1
* the corner, as signoff set it (its .temp line and the supply's value)
set tc = $temp
let vcorner = @vdd[dc]
set vc = $&vcorner
* the trim at 27 C, 3.3 V, I2 (Q = 0): code 16 first; one code is about I2(16) / 71 (IOUT = I_R x
* (10/16 + code / 88) in iref), so the code is estimated from it and solved; if that code lies within 0.4 %
* of 192 uA (less than half the least step of the reference's trim, 0.94 % in the 200 samples of the .ci/run of 2531fd0) it is
* held; else the walk goes on towards 192 uA one code at a time until two neighbouring codes bracket it, or
* the range ends, and the nearer of the two is held. A walk onto code 16 takes its current from the first
* solution instead of solving it again.
alter vdd dc = 3.3
option temp=27
alter vcode dc = 16
op
let ik = i(vm)
set ikv = $&ik
set i16v = $ikv
set kplot = $curplot
set p16 = $curplot
set nsol = 1
let e = 31
if ik > 0
  let e = 16 + floor((192e-6 - ik) / (ik / 71) + 0.5)
end
if e < 0
  let e = 0
end
if e > 31
  let e = 31
end
set kv = $&e
if $kv <> 16
  alter vcode dc = $kv
  op
  let ik = i(vm)
  set ikv = $&ik
  set kplot = $curplot
  set nsol = 2
end
set best = $kv
set itrimv = $ikv
set trimplot = $kplot
set dir = 1
if $ikv > 192e-6
  set dir = -1
end
set nv = 0
if abs($ikv / 192e-6 - 1) < 0.004
  set nv = 32
end
while $nv < 32
  let kn = $kv + $dir
  if kn < 0
    break
  end
  if kn > 31
    break
  end
  set knv = $&kn
  set iknv = $i16v
  set knplot = $p16
  if $knv <> 16
    alter vcode dc = $knv
    op
    let ik = i(vm)
    set iknv = $&ik
    set knplot = $curplot
    let ns = $nsol + 1
    set nsol = $&ns
  end
  if ($ikv - 192e-6) * ($iknv - 192e-6) <= 0
    if abs($iknv / 192e-6 - 1) < abs($ikv / 192e-6 - 1)
      set best = $knv
      set itrimv = $iknv
      set trimplot = $knplot
    end
    break
  end
  set kv = $knv
  set ikv = $iknv
  set kplot = $knplot
  set best = $knv
  set itrimv = $iknv
  set trimplot = $knplot
  let nn = $nv + 1
  set nv = $&nn
end
alter vcode dc = $best
.endc
