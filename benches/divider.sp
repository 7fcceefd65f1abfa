* divider: one read through sh and div, the tap's ratio at LAT and C1's hold (docs/div.md, docs/sh.md)

.include ../cells/sh/sh.spice
.include ../cells/div/div.spice

.param vdd=3.3
* the slowest cell (architecture section 6.8) and the read currents
.param r1=4.07k r2=3.76k i1=93.9u i2=200u
* the read as the sequencer will drive it (ns): BL, C1 and the tap released at 1, the word line at 3,
* I1 at 5, S1 falls at 26, I1 gives way to I2 with RD2 at 29, LAT at 38
.param trel=1n twl=3n trd1=5n ts1=26n trd2=29n tlat=38n tr=0.1n
Vdd vdd 0 {vdd}

* controls
Vbldis bldis 0 pwl(0 {vdd} {trel} {vdd} {trel+tr} 0)
Vs1 s1 0 pwl(0 {vdd} {ts1} {vdd} {ts1+tr} 0)
Vrd2 rd2 0 pwl(0 0 {trd2} 0 {trd2+tr} {vdd})
Vwl wl 0 pwl(0 0 {twl} 0 {twl+tr} 1)
Vsel sel 0 pwl(0 0 {trd2} 0 {trd2+tr} 1)

* bitline: the read currents, the selected cell, 127 unselected access devices, the wire and the read
* source's output, and the discharge switch
I1 0 bl pwl(0 0 {trd1} 0 {trd1+tr} {i1} {trd2} {i1} {trd2+tr} {i2})
Bcell bl 0 i=v(bl)*v(wl)/(r1+(r2-r1)*v(sel))
XU bl 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=127
Cw bl 0 50f
XMD bl bldis 0 0 sg13_hv_nmos w=2u l=0.45u ng=1

* the blocks, each behind an ammeter
Vsh bl bl1 0
X1 bl1 s1 rd2 c1 vdd 0 sh
Vdv bl bl2 0
X2 bl2 rd2 bldis bo vdd 0 div

* a second divider held at read 2's operating point, for the tap's capacitances (AC)
.param vbl2=0.75
Vbla bla 0 dc {vbl2} ac {1-sbo}
Vboa boa 0 dc {vbl2/2} ac {sbo}
.param sbo=0
X3 bla vdd 0 boa vdd 0 div
* a second sh holding (S1 low, RD2 high) on the same source, C1 held at read 1's voltage: the hold
* node's leakage, its capacitance and BL's coupling onto it
.param vbl1=0.38
X5 bla 0 vdd c1h vdd 0 sh
Vc1h c1h 0 dc {vbl1} ac {sbo}
* the kit's MIM of one group alone, for the tap's non-MIM capacitance
XCREF cref 0 cap_cmim w=7u l=7u m=4
Vcref cref 0 dc 0 ac {sbo}

.csparam trd1={trd1} ts1={ts1} trd2={trd2} tlat={tlat} tend={tlat+1n} r1={r1} i1={i1}
.options method=gear reltol=1e-4
.control
set num_threads=1
tran 50p $&tend

* hold: C1 at LAT against BL as S1 falls; read 1's residue against I1 x R1
meas tran vbl_s1 find v(bl) at=$&ts1
meas tran vc1_s1 find v(c1) at=$&ts1
meas tran vc1_lat find v(c1) at=$&tlat
let hold_error_mv = (vc1_lat - vbl_s1) * 1e3
let c1_residue_pct = (vc1_s1 / (i1 * r1) - 1) * 100


* the tap's ratio at LAT, in the same read
meas tran vbo_lat find v(bo) at=$&tlat
meas tran vbl_lat find v(bl) at=$&tlat
let alpha_error_pct = (vbo_lat / vbl_lat / 0.5 - 1) * 100

* each block's load on BL: its charge over the bitline's change in each read
meas tran qsh1 integ i(Vsh) from=$&trd1 to=$&ts1
meas tran qdv1 integ i(Vdv) from=$&trd1 to=$&ts1
meas tran qdv2 integ i(Vdv) from=$&ts1 to=$&tlat
meas tran vbl_rd2 find v(bl) at=$&trd2
let load_sh1_ff = qsh1 / vbl_s1 * 1e15
let load_div1_ff = qdv1 / vbl_s1 * 1e15
let load_div2_ff = qdv2 / vbl_lat * 1e15

* the hold node's leakage at read 2's BL: the droop it gives over the hold, S1 to LAT
op
let i_hold = i(Vc1h)

* the tap's capacitances at 1 MHz: to the divider input (BL side), and in all; the MIM group's own.
* BL's coupling onto the held C1 in the same pass; C1's own capacitance in the next
ac lin 1 1meg 1meg
let c_in_ff = imag(i(Vboa)) / (2 * pi * 1e6) * 1e15
let c_bl_c1_ff = imag(i(Vc1h)) / (2 * pi * 1e6) * 1e15
alterparam sbo = 1
reset
ac lin 1 1meg 1meg
let c_tap_ff = -imag(i(Vboa)) / (2 * pi * 1e6) * 1e15
let c_mim_ff = -imag(i(Vcref)) / (2 * pi * 1e6) * 1e15
let cp_ff = c_tap_ff - ac1.c_in_ff - c_mim_ff
let c_hold_ff = -imag(i(Vc1h)) / (2 * pi * 1e6) * 1e15
let bl_coupling_pct = ac1.c_bl_c1_ff / c_hold_ff * 100
let droop_mv = op1.i_hold * (tlat - ts1) / (c_hold_ff * 1e-15) * 1e3

echo "hold_error_mv = $&tran1.hold_error_mv"
echo "c1_residue_pct = $&tran1.c1_residue_pct"
echo "droop_mv = $&droop_mv"
echo "c_hold_ff = $&c_hold_ff"
echo "bl_coupling_pct = $&bl_coupling_pct"
echo "alpha_error_pct = $&tran1.alpha_error_pct"
echo "load_sh1_ff = $&tran1.load_sh1_ff"
echo "load_div1_ff = $&tran1.load_div1_ff"
echo "load_div2_ff = $&tran1.load_div2_ff"
echo "c_in_ff = $&ac1.c_in_ff"
echo "c_tap_ff = $&c_tap_ff"
echo "cp_ff = $&cp_ff"
.endc
.end
