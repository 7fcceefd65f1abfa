* divider_cap: the capacitive divider with reset through one read, a resistor for the cell, schematic

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3
.param rcell=3.76k i1=93.9u i2=200u cbl=196f c1=200f
.param units=4 wrep=3.24u lrep=3.24u wrst=0.6u wdum=0.3u dummy=1 wrd=0.3u
.param cwire=14.6f ctop=6.6f cbot=3.2f
.param trd1=4n tslt1=17n trd2=19n tlat=28n tedge=100p
.param vtap=0.3
.csparam trd2={trd2} tslt1={tslt1} tlat={tlat} i2={i2} rcell={rcell} vtap={vtap}

* bitline: the cell, its capacitance, the discharge device, SLT1 and C1
Rcell bl 0 {rcell}
Cbl bl 0 {cbl}
XDIS bl bldis 0 0 sg13_hv_nmos w=1u l=0.45u
XSLT1 bl s1 c1p 0 sg13_hv_nmos w=4u l=0.45u
C1 c1p 0 {c1}

* SLT2 (Vq and Vqd count the charge at each end)
Vq bl blq 0
XSLT2 blq s2 dq 0 sg13_hv_nmos w=4u l=0.45u
Vqd dq din 0

* divider: C_t and the replica from DIN to the tap, C_b from the tap to VSS, top plates on the tap
XCT bo din cap_cmim w=7u l=7u m={units}
XCB bo 0 cap_cmim w=7u l=7u m={units}
XCR bo din cap_cmim w={wrep} l={lrep}
Cwt bo din {cwire}
Cwb bo 0 {cwire}
Ctop bo 0 {ctop}
Cbot din 0 {cbot}

* reset switches, the tap's dummy (both ends on the tap, gate on BLDIS inverted) and the sense
* amplifier's input stand-in
XRT bo bldis 0 0 sg13_hv_nmos w={wrst} l=0.45u
XDM bo bldisb bo 0 sg13_hv_nmos w={wdum} l=0.45u
XRD din bldis 0 0 sg13_hv_nmos w={wrd} l=0.45u
XSA vdd bo vdd vdd sg13_hv_pmos w=2u l=1u

* the tap's non-MIM devices again, on a node of their own for AC and leakage
XRTc cp 0 0 0 sg13_hv_nmos w={wrst} l=0.45u
XDMc cp dmg cp 0 sg13_hv_nmos w={wdum} l=0.45u
Vdmg dmg 0 {dummy*vdd}
XSAc vdd cp vdd vdd sg13_hv_pmos w=2u l=1u
Ctopc cp 0 {ctop}
Vcp cp 0 DC {vtap} AC 1

* SLT2's on-resistance at V_BL2 (1 mV across)
XSLT2c ra vdd rb 0 sg13_hv_nmos w=4u l=0.45u
Vra ra 0 {i2*rcell+0.5m}
Vrb rb 0 {i2*rcell-0.5m}

* stimulus
Vdd vdd 0 {vdd}
Vbldis bldis 0 PWL(0 {vdd} {tedge} 0)
Vbldisb bldisb 0 PWL(0 0 {tedge} {dummy*vdd})
Vs1 s1 0 PWL(0 {vdd} {tslt1} {vdd} {tslt1+tedge} 0)
Vs2 s2 0 PWL(0 0 {trd2} 0 {trd2+tedge} {vdd})
Iread 0 bl PWL(0 0 {trd1} 0 {trd1+10p} {i1} {trd2} {i1} {trd2+10p} {i2})

.control
set num_threads=1
op
let ileak_a = -i(vcp)
let ron = 1m / abs(i(vrb))
let vth = @n.xrt.nsg13_hv_nmos[vth]
echo "ileak_a = $&ileak_a"
echo "slt2_ron_ohm = $&ron"
echo "vth_rst_v = $&vth"

* C_p against the tap's voltage
foreach vb 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45
  alter vcp dc = $vb
  ac lin 1 10meg 10meg
  let cpf = -imag(i(vcp)) / (2 * pi * 10e6)
  echo "cpv $vb $&cpf"
end
echo "cpv_points = 10"
alter vcp dc = $&vtap
ac lin 1 10meg 10meg
let cp_f = -imag(i(vcp)) / (2 * pi * 10e6)
echo "cp_f = $&cp_f"

tran 2p 60n 0 5p
let tb = trd2 - 0.1n
meas tran vbo_a find v(bo) at=$&tb
meas tran vdin_a find v(din) at=$&tb
meas tran vbo_l find v(bo) at=$&tlat
meas tran vdin_l find v(din) at=$&tlat
meas tran vbl_l find v(bl) at=$&tlat
meas tran vdin_f find v(din) at=60n
meas tran vbl1 find v(bl) at=$&tslt1
meas tran vbo_0 find v(bo) at=3n
meas tran qslt2 integ i(vq) from=$&trd2 to=$&tlat
meas tran qdin integ i(vqd) from=$&trd2 to=$&tlat
let lvl = vdin_f * 0.999
meas tran tx when v(din)=$&lvl cross=last
let alpha_inc = (vbo_l - vbo_a) / (vdin_l - vdin_a)
let alpha_lat = vbo_l / vdin_l
let alpha_bl = vbo_l / (i2 * rcell)
let inj_mv = (vbo_a - alpha_inc * vdin_a) * 1e3
let inj0_mv = vbo_0 * 1e3
let qslt2_fc = qslt2 * 1e15
let qdin_fc = qdin * 1e15
let t2_ns = (tx - trd2) * 1e9
echo "vbl1_v = $&vbl1"
echo "vdin_rd2_v = $&vdin_a"
echo "vdin_lat_v = $&vdin_l"
echo "vbl_lat_v = $&vbl_l"
echo "vdin_final_v = $&vdin_f"
echo "vbo_lat_v = $&vbo_l"
echo "alpha_inc = $&alpha_inc"
echo "alpha_lat = $&alpha_lat"
echo "alpha_bl = $&alpha_bl"
echo "inj_mv = $&inj_mv"
echo "inj0_mv = $&inj0_mv"
echo "qslt2_fc = $&qslt2_fc"
echo "qdin_fc = $&qdin_fc"
echo "t2_ns = $&t2_ns"
.endc
.end
