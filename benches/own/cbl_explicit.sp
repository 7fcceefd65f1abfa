* cbl_explicit: 127 explicit unselected cells against the one m = 127 instance of cbl_ac.sp
*
* Architecture section 8.3 allows the unselected cells as one kit device of m = N once a test shows it
* loads the bitline as the N explicit ones do; tests/test_bitline.py runs this deck and holds the two
* against each other (capacitance within 0.1 %, leakage within 1 %).
* Corner: slow_hot (mos_ss, 125 C; the word lines are at 0 V, so VDD does not enter), the corner of
* the settling check and the one with the largest leakage.
* Explicit bitline bl_e: 127 cells, each an MTJ (high, scale 1, p to BL) over an sg13_hv_nmos access
* device (W 1.655 um, L 0.45 um, ng 1), word line, source line and body at 0 V. Lumped bitline bl_l:
* one MTJ of scale 1/127 over one access device of m = 127, as in cbl_ac.sp.
* Each bitline is held by its own 1 V AC source at the DC bias; C = -Im(I) / (2 pi 10 MHz); the DC
* current of the same source is the leakage. Biases 0, 0.4 and 0.8 V.
*
* Prints: ce_f_K, cl_f_K (explicit and lumped C, F), ie_a_K, il_a_K (leakage, A), K = 0, 1, 2 for the
*         biases 0, 0.4, 0.8 V. (kulref/analysis/bitline.py counts the XE lines: 127.)

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.temp 125

* the explicit bitline
.model mtje mtj state0=1 rh=2500 rl=1220 drh=600 drl=10 imax=200u scale=1
NE1 bl_e e1 mtje
XE1 e1 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE2 bl_e e2 mtje
XE2 e2 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE3 bl_e e3 mtje
XE3 e3 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE4 bl_e e4 mtje
XE4 e4 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE5 bl_e e5 mtje
XE5 e5 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE6 bl_e e6 mtje
XE6 e6 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE7 bl_e e7 mtje
XE7 e7 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE8 bl_e e8 mtje
XE8 e8 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE9 bl_e e9 mtje
XE9 e9 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE10 bl_e e10 mtje
XE10 e10 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE11 bl_e e11 mtje
XE11 e11 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE12 bl_e e12 mtje
XE12 e12 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE13 bl_e e13 mtje
XE13 e13 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE14 bl_e e14 mtje
XE14 e14 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE15 bl_e e15 mtje
XE15 e15 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE16 bl_e e16 mtje
XE16 e16 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE17 bl_e e17 mtje
XE17 e17 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE18 bl_e e18 mtje
XE18 e18 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE19 bl_e e19 mtje
XE19 e19 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE20 bl_e e20 mtje
XE20 e20 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE21 bl_e e21 mtje
XE21 e21 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE22 bl_e e22 mtje
XE22 e22 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE23 bl_e e23 mtje
XE23 e23 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE24 bl_e e24 mtje
XE24 e24 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE25 bl_e e25 mtje
XE25 e25 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE26 bl_e e26 mtje
XE26 e26 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE27 bl_e e27 mtje
XE27 e27 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE28 bl_e e28 mtje
XE28 e28 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE29 bl_e e29 mtje
XE29 e29 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE30 bl_e e30 mtje
XE30 e30 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE31 bl_e e31 mtje
XE31 e31 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE32 bl_e e32 mtje
XE32 e32 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE33 bl_e e33 mtje
XE33 e33 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE34 bl_e e34 mtje
XE34 e34 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE35 bl_e e35 mtje
XE35 e35 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE36 bl_e e36 mtje
XE36 e36 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE37 bl_e e37 mtje
XE37 e37 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE38 bl_e e38 mtje
XE38 e38 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE39 bl_e e39 mtje
XE39 e39 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE40 bl_e e40 mtje
XE40 e40 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE41 bl_e e41 mtje
XE41 e41 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE42 bl_e e42 mtje
XE42 e42 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE43 bl_e e43 mtje
XE43 e43 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE44 bl_e e44 mtje
XE44 e44 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE45 bl_e e45 mtje
XE45 e45 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE46 bl_e e46 mtje
XE46 e46 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE47 bl_e e47 mtje
XE47 e47 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE48 bl_e e48 mtje
XE48 e48 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE49 bl_e e49 mtje
XE49 e49 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE50 bl_e e50 mtje
XE50 e50 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE51 bl_e e51 mtje
XE51 e51 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE52 bl_e e52 mtje
XE52 e52 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE53 bl_e e53 mtje
XE53 e53 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE54 bl_e e54 mtje
XE54 e54 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE55 bl_e e55 mtje
XE55 e55 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE56 bl_e e56 mtje
XE56 e56 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE57 bl_e e57 mtje
XE57 e57 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE58 bl_e e58 mtje
XE58 e58 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE59 bl_e e59 mtje
XE59 e59 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE60 bl_e e60 mtje
XE60 e60 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE61 bl_e e61 mtje
XE61 e61 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE62 bl_e e62 mtje
XE62 e62 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE63 bl_e e63 mtje
XE63 e63 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE64 bl_e e64 mtje
XE64 e64 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE65 bl_e e65 mtje
XE65 e65 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE66 bl_e e66 mtje
XE66 e66 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE67 bl_e e67 mtje
XE67 e67 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE68 bl_e e68 mtje
XE68 e68 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE69 bl_e e69 mtje
XE69 e69 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE70 bl_e e70 mtje
XE70 e70 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE71 bl_e e71 mtje
XE71 e71 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE72 bl_e e72 mtje
XE72 e72 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE73 bl_e e73 mtje
XE73 e73 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE74 bl_e e74 mtje
XE74 e74 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE75 bl_e e75 mtje
XE75 e75 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE76 bl_e e76 mtje
XE76 e76 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE77 bl_e e77 mtje
XE77 e77 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE78 bl_e e78 mtje
XE78 e78 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE79 bl_e e79 mtje
XE79 e79 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE80 bl_e e80 mtje
XE80 e80 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE81 bl_e e81 mtje
XE81 e81 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE82 bl_e e82 mtje
XE82 e82 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE83 bl_e e83 mtje
XE83 e83 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE84 bl_e e84 mtje
XE84 e84 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE85 bl_e e85 mtje
XE85 e85 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE86 bl_e e86 mtje
XE86 e86 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE87 bl_e e87 mtje
XE87 e87 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE88 bl_e e88 mtje
XE88 e88 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE89 bl_e e89 mtje
XE89 e89 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE90 bl_e e90 mtje
XE90 e90 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE91 bl_e e91 mtje
XE91 e91 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE92 bl_e e92 mtje
XE92 e92 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE93 bl_e e93 mtje
XE93 e93 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE94 bl_e e94 mtje
XE94 e94 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE95 bl_e e95 mtje
XE95 e95 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE96 bl_e e96 mtje
XE96 e96 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE97 bl_e e97 mtje
XE97 e97 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE98 bl_e e98 mtje
XE98 e98 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE99 bl_e e99 mtje
XE99 e99 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE100 bl_e e100 mtje
XE100 e100 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE101 bl_e e101 mtje
XE101 e101 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE102 bl_e e102 mtje
XE102 e102 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE103 bl_e e103 mtje
XE103 e103 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE104 bl_e e104 mtje
XE104 e104 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE105 bl_e e105 mtje
XE105 e105 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE106 bl_e e106 mtje
XE106 e106 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE107 bl_e e107 mtje
XE107 e107 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE108 bl_e e108 mtje
XE108 e108 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE109 bl_e e109 mtje
XE109 e109 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE110 bl_e e110 mtje
XE110 e110 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE111 bl_e e111 mtje
XE111 e111 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE112 bl_e e112 mtje
XE112 e112 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE113 bl_e e113 mtje
XE113 e113 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE114 bl_e e114 mtje
XE114 e114 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE115 bl_e e115 mtje
XE115 e115 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE116 bl_e e116 mtje
XE116 e116 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE117 bl_e e117 mtje
XE117 e117 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE118 bl_e e118 mtje
XE118 e118 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE119 bl_e e119 mtje
XE119 e119 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE120 bl_e e120 mtje
XE120 e120 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE121 bl_e e121 mtje
XE121 e121 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE122 bl_e e122 mtje
XE122 e122 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE123 bl_e e123 mtje
XE123 e123 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE124 bl_e e124 mtje
XE124 e124 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE125 bl_e e125 mtje
XE125 e125 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE126 bl_e e126 mtje
XE126 e126 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
NE127 bl_e e127 mtje
XE127 e127 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1

* the lumped bitline
.model mtju mtj state0=1 rh=2500 rl=1220 drh=600 drl=10 imax=200u scale={1/127}
NU bl_l ui mtju
XU ui 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=127

* stimulus
Vble bl_e 0 DC 0 AC 1
Vbll bl_l 0 DC 0 AC 1

.control
set num_threads=1
compose biases values 0 0.4 0.8
let k = 0
while k < 3
  setplot const
  let vb = biases[k]
  set ks = "$&k"
  alter vble dc=$&vb
  alter vbll dc=$&vb
  op
  let ie = -i(vble)
  let il = -i(vbll)
  echo "ie_a_$ks = $&ie"
  echo "il_a_$ks = $&il"
  ac lin 1 10meg 10meg
  let ce = -imag(i(vble)) / (2 * pi * 1e7)
  let cl = -imag(i(vbll)) / (2 * pi * 1e7)
  echo "ce_f_$ks = $&ce"
  echo "cl_f_$ks = $&cl"
  setplot const
  let k = k + 1
end
.endc
.end
