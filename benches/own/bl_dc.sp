* bl_dc: SLT1's on-resistance against width and node voltage, and the access device at low current
*
* Architecture sections 6.2 and 6.8, later review D3. kulref/analysis/bitline.py runs this deck once
* for each corner of the specification (it rewrites the .lib corner, .temp and vdd lines: tt = mos_tt,
* 27 C, 3.3 V; slow_hot = mos_ss, 125 C, 3.0 V; fast_cold = mos_ff, -40 C, 3.6 V).
*
* Switches: sg13_hv_nmos L 0.45 um, ng 1, W 0.3, 0.6, 1, 1.6, 2, 4 and 8 um, gate at VDD, body at 0 V,
* source at the node voltage VN and drain 1 mV above it (R_on = 1 mV / I), VN from 0 to 0.8 V in
* 50 mV steps (17 points): the top switch sits at V_BL, the bottom-plate switch at 0 V.
* Access device: sg13_hv_nmos W 1.655 um, L 0.45 um, ng 1, gate at VDD, source and body at 0 V, the
* current forced into the drain from 0 to 64 uA in 1 uA steps. kulref.analysis.access (rt_access.sp)
* covers 60 to 220 uA; this sweep extends the cell's I-V down to 0 for the settling from a discharged
* bitline, and overlaps it at 60, 62 and 64 uA, where the two must agree.
*
* Prints: one line `ron VN_V W_UM RON_OHM` a point (119 lines), ron_points = 119;
*         one line `iv I_A VDS_V` a point (65 lines), iv_points = 65.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27
.param vdd=3.3

* the switches under test, one a width, sources on node s, drains 1 mV above it
Vgs g 0 {vdd}
Vn s 0 0
V1 d1 s 1m
X1 d1 g s 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
V2 d2 s 1m
X2 d2 g s 0 sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
V3 d3 s 1m
X3 d3 g s 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
V4 d4 s 1m
X4 d4 g s 0 sg13_hv_nmos w=1.6u l=0.45u ng=1 m=1
V5 d5 s 1m
X5 d5 g s 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
V6 d6 s 1m
X6 d6 g s 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
V7 d7 s 1m
X7 d7 g s 0 sg13_hv_nmos w=8u l=0.45u ng=1 m=1

* the access device, word line at VDD, a current into the drain (Vm carries it)
XACC ad g 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
Vm a ad 0
Iacc 0 a DC 0

.control
set num_threads=1
compose widths values 0.3 0.6 1 1.6 2 4 8
dc Vn 0 0.8 0.05
let vn = v(s)
let npts = 0
let k = 0
while k < length(vn)
  let vk = vn[k]
  let r1 = -1e-3 / i(v1)[k]
  let r2 = -1e-3 / i(v2)[k]
  let r3 = -1e-3 / i(v3)[k]
  let r4 = -1e-3 / i(v4)[k]
  let r5 = -1e-3 / i(v5)[k]
  let r6 = -1e-3 / i(v6)[k]
  let r7 = -1e-3 / i(v7)[k]
  echo "ron $&vk 0.3 $&r1"
  echo "ron $&vk 0.6 $&r2"
  echo "ron $&vk 1 $&r3"
  echo "ron $&vk 1.6 $&r4"
  echo "ron $&vk 2 $&r5"
  echo "ron $&vk 4 $&r6"
  echo "ron $&vk 8 $&r7"
  let npts = npts + 7
  let k = k + 1
end
echo "ron_points = $&npts"
dc Iacc 0 64u 1u
let ia = i(vm)
let va = v(a)
let npts = 0
let k = 0
while k < length(ia)
  let ik = ia[k]
  let vk = va[k]
  echo "iv $&ik $&vk"
  let npts = npts + 1
  let k = k + 1
end
echo "iv_points = $&npts"
.endc
.end
