* sh_candidates: the hold error of five forms of SLT1 on one bitline each, ideal gate drives
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3 r1=4.07k r2=3.76k ts=17n cu=11.4u

* one bitline a candidate: I1, then I2 from ts + 2 ns; the cell's resistance steps with it
.subckt bitline bl sel
I1 0 bl pwl(0 0 4n 0 4.1n 93.9u {ts+2n} 93.9u {ts+2.1n} 200u)
Bc bl 0 i=v(bl)/(r1+(r2-r1)*v(sel))
Cbl bl 0 196f
.ends

* a: one 4 um switch
Xba bla sel bitline
XMa bla ga xa 0 sg13_hv_nmos w=4u l=0.45u ng=2
XCa xa 0 cap_cmim w={cu} l={cu}
Cpa xa 0 10f

* b: the 4 um switch and a 2 um dummy on the hold node
Xbb blb sel bitline
XMb blb ga xb 0 sg13_hv_nmos w=4u l=0.45u ng=2
XDb xb gd xb 0 sg13_hv_nmos w=2u l=0.45u ng=1
XCb xb 0 cap_cmim w={cu} l={cu}
Cpb xb 0 10f

* c: a 1 um bottom-plate switch opens first, the bottom plate left floating
Xbc blc sel bitline
XMc blc gt xc 0 sg13_hv_nmos w=4u l=0.45u ng=2
XCc xc bc cap_cmim w={cu} l={cu}
XBc bc gb 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
Cpc xc 0 10f
Cbc bc 0 5f

* d: as c, the bottom-plate switch closing again 1 ns after the top switch opens
Xbd bld sel bitline
XMd bld gt xd 0 sg13_hv_nmos w=4u l=0.45u ng=2
XCd xd bd cap_cmim w={cu} l={cu}
XBd bd gbr 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
Cpd xd 0 10f
Cbd bd 0 5f

* e: one 1 um switch
Xbe ble sel bitline
XMe ble ga xe 0 sg13_hv_nmos w=1u l=0.45u ng=1
XCe xe 0 cap_cmim w={cu} l={cu}
Cpe xe 0 10f

* gate drives, 0.1 ns edges
Vsel sel 0 pwl(0 0 {ts+2n} 0 {ts+2.1n} 1)
Vga ga 0 pwl(0 {vdd} {ts} {vdd} {ts+0.1n} 0)
Vgd gd 0 pwl(0 0 {ts+0.1n} 0 {ts+0.2n} {vdd})
Vgb gb 0 pwl(0 {vdd} {ts} {vdd} {ts+0.1n} 0)
Vgt gt 0 pwl(0 {vdd} {ts+1n} {vdd} {ts+1.1n} 0)
Vgbr gbr 0 pwl(0 {vdd} {ts} {vdd} {ts+0.1n} 0 {ts+2n} 0 {ts+2.1n} {vdd})

.control
set num_threads=1
tran 5p 30n
foreach c a b c d e
  meas tran bl_$c find v(bl$c) at=17n
  meas tran x_$c find v(x$c) at=28n
end
let hold_a_mv = (x_a - bl_a) * 1e3
let hold_b_mv = (x_b - bl_b) * 1e3
let hold_c_mv = (x_c - bl_c) * 1e3
let hold_d_mv = (x_d - bl_d) * 1e3
let hold_e_mv = (x_e - bl_e) * 1e3
echo "vbl_s1_v = $&bl_a"
echo "hold_a_mv = $&hold_a_mv"
echo "hold_b_mv = $&hold_b_mv"
echo "hold_c_mv = $&hold_c_mv"
echo "hold_d_mv = $&hold_d_mv"
echo "hold_e_mv = $&hold_e_mv"
.endc
.end
