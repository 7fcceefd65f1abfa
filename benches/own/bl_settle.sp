* bl_settle: read 1 and read 2 of the slowest cell on the bitline, transient, against the settling ODE
*
* Architecture section 6.8, later review D3. The network of kulref/analysis/bitline.py's settling ODE,
* with the kit's devices: the selected cell is the MTJ model (high state, whole-cell scale s, p to BL)
* over the access sg13_hv_nmos (W 1.655 um, L 0.45 um, word line at VDD); the 127 unselected cells
* as in cbl_ac.sp (one access device of m = 127 under one MTJ of scale 1/127, word line at 0 V); SLT1
* a top switch (sg13_hv_nmos W wtop, L 0.45 um) from BL to C1's top plate and a bottom-plate switch
* (W wbot) from C1's bottom plate to VSS, both gates at VDD; SLT2 an sg13_hv_nmos of W wtop from BL to
* the divider's bitline load cdiv (a capacitor, the series value of the divider's two groups). The
* wire and the read source's output capacitance are one capacitor each read (cx1 = wire + I1 group at
* V_BL1, cx2 = wire + I2 group at V_BL2), the ODE's constants. Currents from ideal sources.
* Read 1 (bitline bl1): BL and C1 discharged; I1 = I2 / beta steps on at t0 (10 ps edge); C1's voltage
*   v(t1p, t1n) settles to its final value.
* Read 2 (bitline bl2): the op with I1 on puts BL at V_BL1; the divider load held at 0 V for the op
*   (.ic) and released; at t0 I1 steps to I2 and SLT2's gate rises (10 ps edges); v(dv) settles.
* The settling time is the last crossing of 0.1 % below the value at 60 ns, counted from t0 + 5 ps;
* the largest excursion above the final value is printed too (an RC network does not overshoot).
* kulref/analysis/bitline.py rewrites the corner lines (.lib, .temp, vdd) and the .param values
* (settle_deck: cx1 and cx2 from cbl_ac.sp and the LEF's wire); the values below are round figures
* near the slow_hot check's, so that the deck also runs as it stands.
*
* Prints: t1_ns, t2_ns (settling time to 0.1 %, ns), v1_v, v2_v (final values, V),
*         over1_pct, over2_pct (largest excursion above the final value, % of it), nflipped.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.temp 125
.param vdd=3.0
.param i2=200u beta=2.13 s=1.15 c1=200f cdiv=170f cx1=45f cx2=70f wtop=4u wbot=1u t0=0.2n
.param i1={i2/beta}
.csparam t0m={t0+5p}

* the selected cells (high state, scale s) and the unselected cells of each bitline
.model mtjh mtj state0=1 rh=2500 rl=1220 drh=600 drl=10 imax=200u scale={s}
.model mtju mtj state0=1 rh=2500 rl=1220 drh=600 drl=10 imax=200u scale={1/127}
N1 bl1 a1 mtjh
XA1 a1 wl 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NU1 bl1 u1 mtju
XU1 u1 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=127
CX1 bl1 0 {cx1}
N2 bl2 a2 mtjh
XA2 a2 wl 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NU2 bl2 u2 mtju
XU2 u2 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=127
CX2 bl2 0 {cx2}

* read 1: SLT1 (top and bottom-plate switches) and C1
XT1 bl1 wl t1p 0 sg13_hv_nmos w={wtop} l=0.45u ng=1 m=1
C1 t1p t1n {c1}
XB1 t1n wl 0 0 sg13_hv_nmos w={wbot} l=0.45u ng=1 m=1

* read 2: SLT2 and the divider's bitline load
XS2 bl2 g2 dv 0 sg13_hv_nmos w={wtop} l=0.45u ng=1 m=1
CDV dv 0 {cdiv}
.ic v(dv)=0

* stimulus: word line at VDD, the read currents, SLT2's gate
Vwl wl 0 {vdd}
Ir1 0 bl1 PWL(0 0 {t0} 0 {t0+10p} {i1})
Ir2 0 bl2 PWL(0 {i1} {t0} {i1} {t0+10p} {i2})
Vg2 g2 0 PWL(0 0 {t0} 0 {t0+10p} {vdd})

.control
set num_threads=1
save all @n1[flipped] @n2[flipped]
tran 1p 60n 0 4p
let vc1 = v(t1p) - v(t1n)
let vdv = v(dv)
meas tran v1_v find vc1 at=60n
meas tran v2_v find vdv at=60n
let lvl1 = v1_v * 0.999
let lvl2 = v2_v * 0.999
meas tran tx1 when vc1=$&lvl1 cross=last
meas tran tx2 when vdv=$&lvl2 cross=last
meas tran vmax1 max vc1
meas tran vmax2 max vdv
meas tran fl1 max @n1[flipped]
meas tran fl2 max @n2[flipped]
let t1_ns = (tx1 - t0m) * 1e9
let t2_ns = (tx2 - t0m) * 1e9
let over1_pct = (vmax1 / v1_v - 1) * 100
let over2_pct = (vmax2 / v2_v - 1) * 100
let nflipped = fl1 + fl2
echo "t1_ns = $&t1_ns"
echo "t2_ns = $&t2_ns"
echo "v1_v = $&v1_v"
echo "v2_v = $&v2_v"
echo "over1_pct = $&over1_pct"
echo "over2_pct = $&over2_pct"
echo "nflipped = $&nflipped"
.endc
.end
