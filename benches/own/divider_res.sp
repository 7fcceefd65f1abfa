* divider_res: an rppd string of 16 units straight on the bitline in read 2, two cells, schematic

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27
.param vdd=3.3
.param rch=3.76k rcl=1.95k i1=93.9u i2=200u cbl=196f cwn=6.18f
.param trd1=4n trd2=19n tlat=28n tedge=100p
.csparam trd2={trd2} tlat={tlat} i2={i2} rch={rch} rcl={rcl}

* high cell: bitline, SLT2, the string (its wiring spread over the nodes), the stand-in on the tap
Rh blh 0 {rch}
Cblh blh 0 {cbl}
XS2h blh s2 dh 0 sg13_hv_nmos w=4u l=0.45u
XRh1 dh h1 0 rppd w=2u l=20u
XRh2 h1 h2 0 rppd w=2u l=20u
XRh3 h2 h3 0 rppd w=2u l=20u
XRh4 h3 h4 0 rppd w=2u l=20u
XRh5 h4 h5 0 rppd w=2u l=20u
XRh6 h5 h6 0 rppd w=2u l=20u
XRh7 h6 h7 0 rppd w=2u l=20u
XRh8 h7 th 0 rppd w=2u l=20u
XRh9 th h9 0 rppd w=2u l=20u
XRh10 h9 h10 0 rppd w=2u l=20u
XRh11 h10 h11 0 rppd w=2u l=20u
XRh12 h11 h12 0 rppd w=2u l=20u
XRh13 h12 h13 0 rppd w=2u l=20u
XRh14 h13 h14 0 rppd w=2u l=20u
XRh15 h14 h15 0 rppd w=2u l=20u
XRh16 h15 0 0 rppd w=2u l=20u
CWh0 dh 0 {cwn}
CWh1 h1 0 {cwn}
CWh2 h2 0 {cwn}
CWh3 h3 0 {cwn}
CWh4 h4 0 {cwn}
CWh5 h5 0 {cwn}
CWh6 h6 0 {cwn}
CWh7 h7 0 {cwn}
CWh8 th 0 {cwn}
CWh9 h9 0 {cwn}
CWh10 h10 0 {cwn}
CWh11 h11 0 {cwn}
CWh12 h12 0 {cwn}
CWh13 h13 0 {cwn}
CWh14 h14 0 {cwn}
CWh15 h15 0 {cwn}
XSAh vdd th vdd vdd sg13_hv_pmos w=2u l=1u
Irh 0 blh PWL(0 0 {trd1} 0 {trd1+10p} {i1} {trd2} {i1} {trd2+10p} {i2})

* low cell: the same string
Rl bll 0 {rcl}
Cbll bll 0 {cbl}
XS2l bll s2 dl 0 sg13_hv_nmos w=4u l=0.45u
XRl1 dl l1 0 rppd w=2u l=20u
XRl2 l1 l2 0 rppd w=2u l=20u
XRl3 l2 l3 0 rppd w=2u l=20u
XRl4 l3 l4 0 rppd w=2u l=20u
XRl5 l4 l5 0 rppd w=2u l=20u
XRl6 l5 l6 0 rppd w=2u l=20u
XRl7 l6 l7 0 rppd w=2u l=20u
XRl8 l7 tl 0 rppd w=2u l=20u
XRl9 tl l9 0 rppd w=2u l=20u
XRl10 l9 l10 0 rppd w=2u l=20u
XRl11 l10 l11 0 rppd w=2u l=20u
XRl12 l11 l12 0 rppd w=2u l=20u
XRl13 l12 l13 0 rppd w=2u l=20u
XRl14 l13 l14 0 rppd w=2u l=20u
XRl15 l14 l15 0 rppd w=2u l=20u
XRl16 l15 0 0 rppd w=2u l=20u
CWl0 dl 0 {cwn}
CWl1 l1 0 {cwn}
CWl2 l2 0 {cwn}
CWl3 l3 0 {cwn}
CWl4 l4 0 {cwn}
CWl5 l5 0 {cwn}
CWl6 l6 0 {cwn}
CWl7 l7 0 {cwn}
CWl8 tl 0 {cwn}
CWl9 l9 0 {cwn}
CWl10 l10 0 {cwn}
CWl11 l11 0 {cwn}
CWl12 l12 0 {cwn}
CWl13 l13 0 {cwn}
CWl14 l14 0 {cwn}
CWl15 l15 0 {cwn}
XSAl vdd tl vdd vdd sg13_hv_pmos w=2u l=1u
Irl 0 bll PWL(0 0 {trd1} 0 {trd1+10p} {i1} {trd2} {i1} {trd2+10p} {i2})

* the string alone, 1 V across
Vr rt 0 1
XRr1 rt r1 0 rppd w=2u l=20u
XRr2 r1 r2 0 rppd w=2u l=20u
XRr3 r2 r3 0 rppd w=2u l=20u
XRr4 r3 r4 0 rppd w=2u l=20u
XRr5 r4 r5 0 rppd w=2u l=20u
XRr6 r5 r6 0 rppd w=2u l=20u
XRr7 r6 r7 0 rppd w=2u l=20u
XRr8 r7 rm 0 rppd w=2u l=20u
XRr9 rm r9 0 rppd w=2u l=20u
XRr10 r9 r10 0 rppd w=2u l=20u
XRr11 r10 r11 0 rppd w=2u l=20u
XRr12 r11 r12 0 rppd w=2u l=20u
XRr13 r12 r13 0 rppd w=2u l=20u
XRr14 r13 r14 0 rppd w=2u l=20u
XRr15 r14 r15 0 rppd w=2u l=20u
XRr16 r15 0 0 rppd w=2u l=20u

* stimulus
Vdd vdd 0 {vdd}
Vs2 s2 0 PWL(0 0 {trd2} 0 {trd2+tedge} {vdd})

.control
set num_threads=1
op
let rd = 1 / abs(i(vr))
echo "rstring_ohm = $&rd"
tran 2p 60n 0 5p
meas tran vth_l find v(th) at=$&tlat
meas tran vtl_l find v(tl) at=$&tlat
meas tran vdh_l find v(dh) at=$&tlat
meas tran vdl_l find v(dl) at=$&tlat
meas tran vth_f find v(th) at=60n
meas tran vbh_f find v(blh) at=60n
meas tran vbl_f find v(bll) at=60n
let lvl = vth_f * 0.999
meas tran tx when v(th)=$&lvl cross=last
let load_h_pct = (vbh_f / (i2 * rch) - 1) * 100
let load_l_pct = (vbl_f / (i2 * rcl) - 1) * 100
let ratio_h = vth_l / vdh_l
let alpha_h = vth_l / (i2 * rch)
let alpha_l = vtl_l / (i2 * rcl)
let t2_ns = (tx - trd2) * 1e9
echo "load_h_pct = $&load_h_pct"
echo "load_l_pct = $&load_l_pct"
echo "ratio_h = $&ratio_h"
echo "alpha_h = $&alpha_h"
echo "alpha_l = $&alpha_l"
echo "vdin_lat_v = $&vdh_l"
echo "t2_ns = $&t2_ns"
.endc
.end
