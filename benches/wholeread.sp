* wholeread: six whole reads on rcs, sh and div, each from power-down; the margin at LAT (docs/wholeread.md)

.include ../cells/iref/iref.spice
.include ../cells/rcs/rcs.spice
.include ../cells/sh/sh.spice
.include ../cells/div/div.spice

* bsel: the BSEL code of the band (0 to 3); the trim is found at 27 C, 3.3 V in the run and held
.param vdd=3.3 bsel=3
* a read as the sequencer will drive it, in ns from the read's start; PD falls 100 ns before it
.param tpd=1n t0=101n trel={t0+1n} twl={t0+3n} trd1={t0+5n} ts1={t0+26n} trd2={t0+29n} tlat={t0+38n}
.param tr=0.3n
Vdd vdd 0 {vdd}

* ---- logic inputs: each a waveform and a DC offset in series (the trim's solutions move the offset),
* then 300 ohm into the pin ----
Vpdw pdw 0 pwl(0 {vdd} {tpd} {vdd} {tpd+tr} 0)
Vpdo pdo pdw 0
Rpd pdo pd 300
Vbdw bdw 0 pwl(0 {vdd} {trel} {vdd} {trel+tr} 0)
Vbdo bdo bdw 0
Rbd bdo bldis 300
Vr1w r1w 0 pwl(0 0 {trd1} 0 {trd1+tr} {vdd} {trd2} {vdd} {trd2+tr} 0)
Rr1 r1w rd1 300
Vr2w r2w 0 pwl(0 0 {trd2} 0 {trd2+tr} {vdd})
Vr2o r2o r2w 0
Rr2 r2o rd2 300
Vs1w s1w 0 pwl(0 {vdd} {ts1} {vdd} {ts1+tr} 0)
Rs1 s1w s1 300
Vwlw wlw 0 pwl(0 0 {twl} 0 {twl+tr} {vdd})
* breakpoints every 50 ps (zero-amplitude pulses' corners) from S1 falling to the bottom-plate switch's
* closing after RD2, where the hold error is made; elsewhere the solver's own steps, 0.2 ns at most
Vbpa tpa 0 pulse(0 0 {ts1-0.1n} 50p 50p 50p 200p 22)
Vbpb tpb 0 pulse(0 0 {trd2-0.1n} 50p 50p 50p 200p 16)
* BSEL held; the trim's five bits from CODE (0 to 31 V), at VDD or 0 V
Vbs0 bsel0 0 {vdd * (bsel - 2 * floor(bsel / 2))}
Vbs1 bsel1 0 {vdd * floor(bsel / 2)}
Vcode code 0 16
BT0 trim0 0 V = v(vdd) * (floor(v(code) + 0.5) - 2 * floor((floor(v(code) + 0.5)) / 2))
BT1 trim1 0 V = v(vdd) * (floor((floor(v(code) + 0.5)) / 2) - 2 * floor((floor(v(code) + 0.5)) / 4))
BT2 trim2 0 V = v(vdd) * (floor((floor(v(code) + 0.5)) / 4) - 2 * floor((floor(v(code) + 0.5)) / 8))
BT3 trim3 0 V = v(vdd) * (floor((floor(v(code) + 0.5)) / 8) - 2 * floor((floor(v(code) + 0.5)) / 16))
BT4 trim4 0 V = v(vdd) * floor((floor(v(code) + 0.5)) / 16)

* ---- the blocks at BL's near end ----
X1 bl pd rd1 rd2 bsel0 bsel1 trim0 trim1 trim2 trim3 trim4 vdd 0 rcs
X2 bl s1 rd2 c1 vdd 0 sh
X3 bl rd2 bldis bo vdd 0 div
XMD bl bldis 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
* the trim's hold of BL at 0.55 V: open (1 Tohm) in the reads
Rtr bl blt 1e12
Vtr blt 0 0.55

* ---- the bitline: Metal2, 23.8 fF and 128 ohm in four sections; 128 cells of models/mtj.va, each on
* its access device (W 1.655 um, L 0.45 um); the six read here at the far end, the other 122 as four
* groups of m unselected cells (one MTJ scaled to m cells in parallel) ----
Rw1 bl w1 32
Rw2 w1 w2 32
Rw3 w2 w3 32
Rw4 w3 w4 32
Cw0 bl 0 2.975f
Cw1 w1 0 5.95f
Cw2 w2 0 5.95f
Cw3 w3 0 5.95f
Cw4 w4 0 2.975f
.model mtju31 mtj state0=0 rh=2500 rl=1220 drh=600 drl=10 imax={31*200u} ic={31*500u} scale={1/31}
.model mtju30 mtj state0=0 rh=2500 rl=1220 drh=600 drl=10 imax={30*200u} ic={30*500u} scale={1/30}
NU1 w1 u1 mtju31
XU1 u1 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=31
NU2 w2 u2 mtju30
XU2 u2 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=30
NU3 w3 u3 mtju31
XU3 u3 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=31
NU4 w4 u4 mtju30
XU4 u4 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=30
* the six cells: low and high at s 0.85, 1.00 and 1.15; read k has sel k at 1, the others at 0
.model mtjl085 mtj state0=0 rh=2500 rl=1220 drh=600 drl=10 imax=200u scale=0.85
.model mtjl100 mtj state0=0 rh=2500 rl=1220 drh=600 drl=10 imax=200u scale=1.00
.model mtjl115 mtj state0=0 rh=2500 rl=1220 drh=600 drl=10 imax=200u scale=1.15
.model mtjh085 mtj state0=1 rh=2500 rl=1220 drh=600 drl=10 imax=200u scale=0.85
.model mtjh100 mtj state0=1 rh=2500 rl=1220 drh=600 drl=10 imax=200u scale=1.00
.model mtjh115 mtj state0=1 rh=2500 rl=1220 drh=600 drl=10 imax=200u scale=1.15
N1 w4 d1 mtjl085
N2 w4 d2 mtjl100
N3 w4 d3 mtjl115
N4 w4 d4 mtjh085
N5 w4 d5 mtjh100
N6 w4 d6 mtjh115
XA1 d1 wl1 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1
XA2 d2 wl2 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1
XA3 d3 wl3 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1
XA4 d4 wl4 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1
XA5 d5 wl5 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1
XA6 d6 wl6 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1
Vsel1 sel1 0 1
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vsel5 sel5 0 0
Vsel6 sel6 0 0
Bwl1 wl1 0 V = v(wlw) * v(sel1)
Bwl2 wl2 0 V = v(wlw) * v(sel2)
Bwl3 wl3 0 V = v(wlw) * v(sel3)
Bwl4 wl4 0 V = v(wlw) * v(sel4)
Bwl5 wl5 0 V = v(wlw) * v(sel5)
Bwl6 wl6 0 V = v(wlw) * v(sel6)

.csparam vdd={vdd} bsel={bsel} tpd={tpd} ts1={ts1} tlat={tlat} tend={tlat+1n}
.options method=gear reltol=1e-4 itl1=300 itl2=300
.control
set num_threads=1
* the corner, as signoff set it (its .temp line and the supply's value)
set tc = $temp
let vcorner = @vdd[dc]
set vc = $&vcorner

* 1. the trim at 27 C, 3.3 V: PD low, RD2 high, BLDIS low, BL held at 0.55 V; I2 (the source's current
* into BL) rises with the code. Code 16 first; the code estimated from it (one code is about I2(16) / 71)
* is solved; from there the walk goes one code at a time towards 192 uA until two neighbouring codes
* bracket it or the range ends, and the code nearest 192 uA is held. Each op makes a new plot, so what
* carries from one solution to the next is held in variables (set).
* (the waveforms stand at their time-0 values, set by the corner's supply: PD and BLDIS at VDD, RD2 at 0)
let vlow = -$vc
alter vdd dc = 3.3
option temp=27
alter vpdo dc = $&vlow
alter vbdo dc = $&vlow
alter vr2o dc = 3.3
alter rtr r = 1m
alter vcode dc = 16
op
let ik = i(vtr)
set kbest = 16
set ibest = $&ik
set nsol = 1
let e = 16 + floor((192e-6 - ik) / (ik / 71) + 0.5)
if e < 0
  let e = 0
end
if e > 31
  let e = 31
end
set k = $&e
if e <> 16
  alter vcode dc = $k
  op
  let ik = i(vtr)
  set nsol = 2
  let dk = abs(ik - 192e-6) - abs($ibest - 192e-6)
  if dk < 0
    set kbest = $k
    set ibest = $&ik
  end
end
set step = -1
if ik < 192e-6
  set step = 1
end
let kn = $k + ($step)
set k = $&kn
set more = 1
if kn > 31
  set more = 0
end
if kn < 0
  set more = 0
end
while $more > 0
  alter vcode dc = $k
  op
  let ik = i(vtr)
  let n = $nsol + 1
  set nsol = $&n
  let dk = abs(ik - 192e-6) - abs($ibest - 192e-6)
  if dk < 0
    set kbest = $k
    set ibest = $&ik
  end
  let past = (ik - 192e-6) * ($step)
  let kn = $k + ($step)
  set k = $&kn
  if past >= 0
    set more = 0
  end
  if kn > 31
    set more = 0
  end
  if kn < 0
    set more = 0
  end
end
alter vcode dc = $kbest
alter vpdo dc = 0
alter vbdo dc = 0
alter vr2o dc = 0
alter rtr r = 1e12
alter vdd dc = $vc
option temp=$tc

* 2. the six reads, each from power-down: the margin at LAT towards the right answer (low: V_BO - V_C1;
* high: V_C1 - V_BO) and the hold error (V_C1 at LAT less V_BL as S1 falls)
save v(bl) v(c1) v(bo)
* the cells by index, 1 to 3 low and 4 to 6 high (the loop's list may be cut to some of them)
set names = ( l085 l100 l115 h085 h100 h115 )
set mmin = 1e9
foreach ks 1 2 3 4 5 6
  set cellname = $names[$ks]
  alter vsel1 dc = 0
  alter vsel2 dc = 0
  alter vsel3 dc = 0
  alter vsel4 dc = 0
  alter vsel5 dc = 0
  alter vsel6 dc = 0
  alter vsel$ks dc = 1
  tran 50p $&tend 0 0.2n
  meas tran vbl_s1 find v(bl) at=$&ts1
  meas tran vc1_lat find v(c1) at=$&tlat
  meas tran vbo_lat find v(bo) at=$&tlat
  meas tran vbl_lat find v(bl) at=$&tlat
  let m = (vbo_lat - vc1_lat) * 1e3
  if $ks > 3
    let m = -m
  end
  let h = (vc1_lat - vbl_s1) * 1e3
  echo "margin_{$cellname}_mv = $&m"
  echo "hold_{$cellname}_mv = $&h"
  echo "vbl1_{$cellname}_v = $&vbl_s1"
  echo "vbl2_{$cellname}_v = $&vbl_lat"
  if m < $mmin
    set mmin = $&m
  end
end
echo "trim_code = $kbest"
let iu = $ibest * 1e6
echo "trim_i2_ua = $&iu"
echo "trim_solutions = $nsol"
echo "margin_min_mv = $mmin"
.endc
.end
