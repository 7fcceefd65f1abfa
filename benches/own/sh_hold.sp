* sh_hold: the hold error of cells/sh on an ideal bitline at one corner, the gate edges beside it
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3 r1=4.07k r2=3.76k ts=17n
.include ../../cells/sh/sh.spice

Vdd vdd 0 {vdd}
I1 0 bl pwl(0 0 4n 0 4.1n 93.9u {ts+3n} 93.9u {ts+3.1n} 200u)
Bc bl 0 i=v(bl)/(r1+(r2-r1)*v(rd2)/vdd)
Cbl bl 0 196f
X1 bl s1 rd2 c1 vdd 0 sh
Vs1 s1 0 pwl(0 {vdd} {ts} {vdd} {ts+0.1n} 0)
Vrd2 rd2 0 pwl(0 0 {ts+3n} 0 {ts+3.1n} {vdd})

.control
set num_threads=1
tran 5p 30n
meas tran vbl_s1 find v(bl) at=17n
meas tran vc1_lat find v(c1) at=28n
meas tran t_gb when v(x1.gb)=1.5 fall=1
meas tran t_gt when v(x1.gt)=1.2 fall=1
meas tran t_gbr when v(x1.gb)=1.5 rise=1
let hold_error_mv = (vc1_lat - vbl_s1) * 1e3
let gb_off_ns = (t_gb - 17e-9) * 1e9
let gt_off_ns = (t_gt - 17e-9) * 1e9
let gb_on_ns = (t_gbr - 17e-9) * 1e9
echo "hold_error_mv = $&hold_error_mv"
echo "gb_off_ns = $&gb_off_ns"
echo "gt_off_ns = $&gt_off_ns"
echo "gb_on_ns = $&gb_on_ns"
.endc
.end
