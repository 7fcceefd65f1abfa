* cbl_ac: bitline capacitance of the 127 unselected cells, and the read source's output capacitance
*
* Architecture sections 6.8 and 6.1, later review D3. kulref/analysis/bitline.py runs this deck once
* for each corner of the specification (it rewrites the .lib corner, .temp and vdd lines: tt = mos_tt,
* 27 C, 3.3 V; slow_hot = mos_ss, 125 C, 3.0 V; fast_cold = mos_ff, -40 C, 3.6 V).
*
* Unselected cells: an MTJ (p to BL) over an sg13_hv_nmos access device (W 1.655 um, L 0.45 um, ng 1),
* word line (gate), source line and body at 0 V. The 127 cells are one instance of m = 127 in series
* with one MTJ of scale 1/127 (the 127 MTJs in parallel); tests/test_bitline.py holds this against 127
* explicit cells (benches/own/cbl_explicit.sp). The MTJ is high (state0 = 1); at 10 MHz its
* 2500/127 ohm in series changes C by under 1e-5.
* Read source: the mirror's PMOS units (sg13_hv_pmos W 4 um, L 4 um, ng 1), source and body at VDD, the
* gates at the bias of a diode-connected unit carrying 192 uA / 28 (the mirror's reference), found by
* an op first and then held by an ideal source (AC ground); drains of the I2 group (m = 28) and the I1
* group (m = 13) at the bitline voltage.
* Each capacitance is C = -Im(I) / (2 pi f) of the 1 V AC source that holds the node, f = 10 MHz,
* at DC biases 0 to 0.8 V in 25 mV steps (33 points; every read of the design lies inside).
*
* Prints: vg_v (PMOS gate bias, V), iunit_ua (the reference unit's current, uA), then one line
*         `cac VBIAS_V CBL_F CI2_F CI1_F II2_A` a bias point (II2: the I2 group's drain current at that
*         drain voltage), then cac_points = 33.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27
.param vdd=3.3 iunit={192u/28}

* the unselected cells: 127 in one instance
.model mtju mtj state0=1 rh=2500 rl=1220 drh=600 drl=10 imax=200u scale={1/127}
NU bl ui mtju
XU ui 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=127

* the read source's groups and their reference unit
Vdd vdd 0 {vdd}
Iref gr 0 {iunit}
XR gr gr vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
Vg g 0 1.5
X2 d2 g vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=28
X1 d1 g vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=13

* stimulus: each node held at the bias by a source with 1 V AC (separate networks, ground shared)
Vbl bl 0 DC 0 AC 1
Vd2 d2 0 DC 0 AC 1
Vd1 d1 0 DC 0 AC 1

.control
set num_threads=1
op
let vgr = v(gr)
let iu = @iref[dc] * 1e6
echo "vg_v = $&vgr"
echo "iunit_ua = $&iu"
alter vg dc=$&vgr
setplot const
let npts = 0
let k = 0
while k < 33
  setplot const
  let vb = k * 0.025
  set vbs = "$&vb"
  alter vbl dc=$&vb
  alter vd1 dc=$&vb
  alter vd2 dc=$&vb
  op
  let id2 = i(vd2)
  set id2s = "$&id2"
  ac lin 1 10meg 10meg
  let cb = -imag(i(vbl)) / (2 * pi * 1e7)
  let c2 = -imag(i(vd2)) / (2 * pi * 1e7)
  let c1 = -imag(i(vd1)) / (2 * pi * 1e7)
  echo "cac $vbs $&cb $&c2 $&c1 $id2s"
  setplot const
  let npts = npts + 1
  let k = k + 1
end
echo "cac_points = $&npts"
.endc
.end
