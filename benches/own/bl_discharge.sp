* bl_discharge: peak cell current when a word line rises on a bitline left floating high
*
* Review case C3 (second review of the plan, case 3): if the word line falls before the read current
* stops, I2 charges the bitline and divider (about 0.3 pF) for the rest of the latch phase and BL is
* left floating high; the next word line then discharges it through its cell. Hand figure of the case:
* 192 uA x 3 ns / 0.3 pF = 1.92 V, then 1.92 V / (1220 + 917 ohm) = 0.90 mA through the cell.
* Cell: low-state MTJ (R_L 1220 ohm, dR_Lmax 10 ohm, the larger current) over the access sg13_hv_nmos of
* beta_sweep_nmos.sp (W = 1.655 um, L = 0.45 um), word line 0 -> 3.3 V in 100 ps at 1 ns; mos_tt, 27 C.
* Two bitlines: bl_f starts at 1.92 V (left floating), bl_d at 0 V (discharged to VSS first, the fix).
* The run starts from these initial conditions (uic), so the cell's inner node charges through the MTJ
* in the first 0.1 ns; the figures are taken from 0.9 ns on, after that and before the word line.
* Load the kit's OSDI (psp103) and build/osdi/mtj.osdi first (python3 -m kulref.sweep writes the
* .spiceinit into its run folder).
*
* Prints: vbl0_v (bitline at 0.9 ns, V), peak_float_ua, peak_dis_ua (largest cell current, uA),
*         hand_ua (the case's resistive estimate), imax_ua (the read-disturb limit),
*         nflipped (MTJ instances whose state flipped; a low cell is not disturbed by a read current).

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.param imax=200u wacc=1.655u lacc=0.45u vwl=3.3 cbl=0.3p vbl0=1.92 drl=10
.temp 27

* the cells under test
.model mtjl mtj state0=0 rh=2500 rl=1220 drh=600 drl={drl} imax={imax}
VSF bl_f cf 0
NF cf tf mtjl
XF tf wl 0 0 sg13_hv_nmos w={wacc} l={lacc} ng=1 m=1
VSD bl_d cd 0
ND cd td mtjl
XD td wl 0 0 sg13_hv_nmos w={wacc} l={lacc} ng=1 m=1

* the bitlines: 0.3 pF each, one left floating at vbl0, one discharged; the 0 V sources VSF and VSD
* in series with each cell carry its current
CF bl_f 0 {cbl}
CD bl_d 0 {cbl}
.ic v(bl_f)={vbl0} v(bl_d)=0

* stimulus: the next word line
Vwl wl 0 PWL(0 0 1n 0 1.1n {vwl} 20n {vwl})

.control
save all @nf[flipped] @nd[flipped]
tran 5p 20n uic
meas tran vbl0_v find v(bl_f) at=0.9n
meas tran peak_float_a max i(vsf) from=0.9n to=20n
meas tran peak_dis_a max i(vsd) from=0.9n to=20n
meas tran fl_f max @nf[flipped]
meas tran fl_d max @nd[flipped]
let peak_float_ua = peak_float_a * 1e6
let peak_dis_ua = peak_dis_a * 1e6
let hand_ua = vbl0_v / (1220 + 917) * 1e6
let imax_ua = 200
let nflipped = fl_f + fl_d
echo "vbl0_v = $&vbl0_v"
echo "peak_float_ua = $&peak_float_ua"
echo "peak_dis_ua = $&peak_dis_ua"
echo "hand_ua = $&hand_ua"
echo "imax_ua = $&imax_ua"
echo "nflipped = $&nflipped"
.endc
.end
