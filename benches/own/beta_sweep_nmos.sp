* beta_sweep_nmos: equal-margin beta with the real access transistor in place of R_T = 917 ohm
*
* As beta_sweep.sp ("A Nondestructive Self-Reference Scheme for Spin-Transfer Torque Random Access
* Memory (STT-RAM)", Section III-B, Eq. 10), with R_T = V_DS / I of an sg13_hv_nmos, which rises with
* the read current (the paper writes it R_T1 at I1 and R_T2 at I2, Section II-C, Eq. 4).
* Access device: sg13_hv_nmos W = 1.655 um, L = 0.45 um, ng = 1, m = 1; gate (word line) at 3.3 V,
* source and body at 0 V; mos_tt, 27 C. W sized for R_T = 917 ohm at I = I2 = 200 uA by an op of
* the device alone at tt, 27 C over W = 1.55 to 1.70 um (1.65 um: 920.5 ohm, 1.66 um: 914.4 ohm);
* 1.655 um, on the 5 nm grid, gives 917.46 ohm (printed as rt_i2).
* The four 917 ohm branches of beta_sweep.sp are repeated here (r*) so that the deck prints how far
* the transistor moves beta_equal and the margins. beta swept from 2.000 in steps of 1e-4 (3000 points).
* Load the kit's OSDI (psp103) and build/osdi/mtj.osdi first (python3 -m kulref.sweep writes the
* .spiceinit into its run folder).
*
* Prints: beta_equal (-), sm1_mv, sm0_mv (mV), rt_i1, rt_i2 (ohm, at I1 = I2/beta_equal and at I2),
*         dbeta_pct (% against 917 ohm), dsm1_mv, dsm0_mv (mV against 917 ohm), beta_equal_917,
*         nflipped (MTJ instances whose state flipped anywhere in the sweep; must be 0).

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.param imax=200u rt=917 alpha=0.5 wacc=1.655u lacc=0.45u vwl=3.3 drl=10
.temp 27

* the cells under test: MTJ over the access transistor
.model mtjh mtj state0=1 rh=2500 rl=1220 drh=600 drl={drl} imax={imax}
.model mtjl mtj state0=0 rh=2500 rl=1220 drh=600 drl={drl} imax={imax}
NH1 h1 th1 mtjh
XH1 th1 wl 0 0 sg13_hv_nmos w={wacc} l={lacc} ng=1 m=1
NH2 h2 th2 mtjh
XH2 th2 wl 0 0 sg13_hv_nmos w={wacc} l={lacc} ng=1 m=1
NL1 l1 tl1 mtjl
XL1 tl1 wl 0 0 sg13_hv_nmos w={wacc} l={lacc} ng=1 m=1
NL2 l2 tl2 mtjl
XL2 tl2 wl 0 0 sg13_hv_nmos w={wacc} l={lacc} ng=1 m=1

* the same cells over R_T = 917 ohm (reference)
NRH1 rh1 rth1 mtjh
RRH1 rth1 0 {rt}
NRH2 rh2 rth2 mtjh
RRH2 rth2 0 {rt}
NRL1 rl1 rtl1 mtjl
RRL1 rtl1 0 {rt}
NRL2 rl2 rtl2 mtjl
RRL2 rtl2 0 {rt}

* stimulus: word line, I2 fixed, I1 = I2 / beta; max() keeps I1 finite while Newton
* starts from v(beta) = 0 (without it the operating point fails); it is inactive for beta >= 1
Vwl wl 0 {vwl}
Vbeta beta 0 2.15
IH2 0 h2 DC {imax}
IL2 0 l2 DC {imax}
BH1 0 h1 I = {imax} / max(v(beta), 1)
BL1 0 l1 I = {imax} / max(v(beta), 1)
IRH2 0 rh2 DC {imax}
IRL2 0 rl2 DC {imax}
BRH1 0 rh1 I = {imax} / max(v(beta), 1)
BRL1 0 rl1 I = {imax} / max(v(beta), 1)

* margins and the access device's resistance
Bsm1 sm1 0 V = v(h1) - {alpha} * v(h2)
Bsm0 sm0 0 V = {alpha} * v(l2) - v(l1)
Brsm1 rsm1 0 V = v(rh1) - {alpha} * v(rh2)
Brsm0 rsm0 0 V = {alpha} * v(rl2) - v(rl1)
Brt1 rt1 0 V = v(th1) * v(beta) / {imax}
Brt2 rt2 0 V = v(th2) / {imax}

.control
set num_threads=1
save all @nh1[flipped] @nh2[flipped] @nl1[flipped] @nl2[flipped]
dc Vbeta 2.0 2.3 1e-4
let dsm = v(sm1) - v(sm0)
let rdsm = v(rsm1) - v(rsm0)
meas dc beta_equal when dsm=0
meas dc sm1_v find v(sm1) when dsm=0
meas dc sm0_v find v(sm0) when dsm=0
meas dc rt_i1 find v(rt1) when dsm=0
meas dc rt_i2 find v(rt2) when dsm=0
meas dc beta_equal_917 when rdsm=0
meas dc rsm1_v find v(rsm1) when rdsm=0
meas dc rsm0_v find v(rsm0) when rdsm=0
let sm1_mv = sm1_v * 1e3
let sm0_mv = sm0_v * 1e3
let dbeta_pct = (beta_equal / beta_equal_917 - 1) * 100
let dsm1_mv = (sm1_v - rsm1_v) * 1e3
let dsm0_mv = (sm0_v - rsm0_v) * 1e3
let nflipped = vecmax(@nh1[flipped]) + vecmax(@nh2[flipped]) + vecmax(@nl1[flipped]) + vecmax(@nl2[flipped])
echo "beta_equal = $&beta_equal"
echo "sm1_mv = $&sm1_mv"
echo "sm0_mv = $&sm0_mv"
echo "rt_i1 = $&rt_i1"
echo "rt_i2 = $&rt_i2"
echo "beta_equal_917 = $&beta_equal_917"
echo "dbeta_pct = $&dbeta_pct"
echo "dsm1_mv = $&dsm1_mv"
echo "dsm0_mv = $&dsm0_mv"
echo "nflipped = $&nflipped"
.endc
.end
