* divider_charge: the charge-domain ratio at the sense amplifier's input through one read, schematic

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3
.param rcell=3.76k i1=93.9u i2=200u cbl=196f vaz=1.0
.param unit=5.72u n1=4 nh=2 waz=0.3u
.param cwire1=14.6f cwireh=7.3f ctop=6.6f cbota=3.2f cbotb=1.6f
.param trd1=4n taz=17n tslt1=17.5n tga=18n tgb=18.5n trd2=19n tlat=28n tedge=100p
.param vx=0.8
.csparam taz={taz} tslt1={tslt1} tga={tga} tgb={tgb} trd2={trd2} tlat={tlat} i1={i1} i2={i2}
.csparam rcell={rcell} vx={vx}

* bitline: the cell, its capacitance, the discharge device
Rcell bl 0 {rcell}
Cbl bl 0 {cbl}
XDIS bl bldis 0 0 sg13_hv_nmos w=1u l=0.45u

* C1 (A to X) behind SLT1, A's ground switch; the half-size capacitor (B to X) behind SLT2, B's reset
XSLT1 bl s1 a 0 sg13_hv_nmos w=4u l=0.45u
XGA a ga 0 0 sg13_hv_nmos w=1u l=0.45u
XC1 x a cap_cmim w={unit} l={unit} m={n1}
Cw1 x a {cwire1}
Cba a 0 {cbota}
Vq bl blq 0
XSLT2 blq s2 dq 0 sg13_hv_nmos w=4u l=0.45u
Vqb dq b 0
XGB b gb 0 0 sg13_hv_nmos w=1u l=0.45u
XCH x b cap_cmim w={unit} l={unit} m={nh}
Cwh x b {cwireh}
Cbb b 0 {cbotb}

* the auto-zeroed node: its switch to the trip point, the top plates' wiring, the stand-in
XAZ x az zv 0 sg13_hv_nmos w={waz} l=0.45u
Vaz zv 0 {vaz}
Ctop x 0 {ctop}
XSA vdd x vdd vdd sg13_hv_pmos w=2u l=1u

* the node's non-MIM devices again, for AC and leakage (the switch off, its far end at the trip point)
XAZc cp 0 zvc 0 sg13_hv_nmos w={waz} l=0.45u
Vazc zvc 0 {vaz}
XSAc vdd cp vdd vdd sg13_hv_pmos w=2u l=1u
Ctopc cp 0 {ctop}
Vcp cp 0 DC {vx} AC 1

* SLT2's on-resistance at V_BL2 (1 mV across)
XSLT2c ra vdd rb 0 sg13_hv_nmos w=4u l=0.45u
Vra ra 0 {i2*rcell+0.5m}
Vrb rb 0 {i2*rcell-0.5m}

* stimulus
Vdd vdd 0 {vdd}
Vbldis bldis 0 PWL(0 {vdd} {tedge} 0)
Vs1 s1 0 PWL(0 {vdd} {tslt1} {vdd} {tslt1+tedge} 0)
Vaz_g az 0 PWL(0 {vdd} {taz} {vdd} {taz+tedge} 0)
Vga ga 0 PWL(0 0 {tga} 0 {tga+tedge} {vdd})
Vgb gb 0 PWL(0 {vdd} {tgb} {vdd} {tgb+tedge} 0)
Vs2 s2 0 PWL(0 0 {trd2} 0 {trd2+tedge} {vdd})
Iread 0 bl PWL(0 0 {trd1} 0 {trd1+10p} {i1} {trd2} {i1} {trd2+10p} {i2})

.control
set num_threads=1
op
let ileak_a = i(vcp)
let vth = @n.xaz.nsg13_hv_nmos[vth]
let ron = 1m / abs(i(vrb))
echo "ileak_a = $&ileak_a"
echo "vth_az_v = $&vth"
echo "slt2_ron_ohm = $&ron"

* C_p against the node's voltage
foreach vb 0.5 0.6 0.7 0.8 0.9 1 1.1 1.2
  alter vcp dc = $vb
  ac lin 1 10meg 10meg
  let cpf = -imag(i(vcp)) / (2 * pi * 10e6)
  echo "cpv $vb $&cpf"
end
echo "cpv_points = 8"

tran 2p 60n 0 5p
let t0 = taz - 0.1n
let t1 = taz + 0.3n
let t2 = tgb - 0.05n
let t3 = trd2 - 0.05n
meas tran vx0 find v(x) at=$&t0
meas tran vx1 find v(x) at=$&t1
meas tran va1 find v(a) at=$&t1
meas tran vb1 find v(b) at=$&t1
meas tran vx2 find v(x) at=$&t2
meas tran va2 find v(a) at=$&t2
meas tran vb2 find v(b) at=$&t2
meas tran vx3 find v(x) at=$&t3
meas tran va3 find v(a) at=$&t3
meas tran vb3 find v(b) at=$&t3
meas tran vx4 find v(x) at=$&tlat
meas tran va4 find v(a) at=$&tlat
meas tran vb4 find v(b) at=$&tlat
meas tran vbf find v(b) at=60n
meas tran qb integ i(vqb) from=$&trd2 to=$&tlat
let lvl = vbf * 0.999
meas tran tx when v(b)=$&lvl cross=last
* X follows A and B: two intervals give both gains
let xa = vx2 - vx1
let aa = va2 - va1
let ba = vb2 - vb1
let xb = vx4 - vx3
let ab = va4 - va3
let bb = vb4 - vb3
let det = aa * bb - ab * ba
let g1 = (xa * bb - xb * ba) / det
let gh = (aa * xb - ab * xa) / det
let alpha = gh / g1
let inj_az_mv = (vx1 - vx0) * 1e3
let dvx_mv = (vx4 - vx0) * 1e3
let qb_fc = qb * 1e15
let t2_ns = (tx - trd2) * 1e9
echo "va1_v = $&va1"
echo "vb_rd2_v = $&vb3"
echo "vb_lat_v = $&vb4"
echo "vb_final_v = $&vbf"
echo "g1 = $&g1"
echo "gh = $&gh"
echo "alpha = $&alpha"
echo "inj_az_mv = $&inj_az_mv"
echo "dvx_mv = $&dvx_mv"
echo "qb_fc = $&qb_fc"
echo "t2_ns = $&t2_ns"
.endc
.end
