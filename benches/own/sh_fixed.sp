* sh_fixed: the hold error's fixed part of sh alone: I1 into a resistor and 170 fF, 2.07 I1 from RD2 (docs/sh.md)
* scripts/sh_fixed.sh puts in the corner's .lib lines, .temp, the supply VDD and the read-1 voltage VBL1

.param vdd=3.3 vbl1=0.3 i1=93.9u r1={vbl1/i1}
Vdd vdd 0 {vdd}
Vs1 s1 0 pwl(0 {vdd} 26n {vdd} 26.1n 0)
Vrd2 rd2 0 pwl(0 0 29n 0 29.1n {vdd})
I1 0 bl pwl(0 0 5n 0 5.1n {i1} 29n {i1} 29.1n {2.07*i1})
R1 bl 0 {r1}
Cb bl 0 170f
X1 bl s1 rd2 c1 vdd 0 sh
.options method=gear reltol=1e-4
.control
set num_threads=1
tran 20p 39n
* V_C1 at LAT (38 ns) less V_BL as S1 falls; the floating island (C1's top plate) and BP just before RD2
meas tran vbl_s1 find v(bl) at=26n
meas tran vc1_lat find v(c1) at=38n
meas tran vc1_rd2 find v(c1) at=28.9n
meas tran vbp_rd2 find v(x1.bp) at=28.9n
let hold_mv = (vc1_lat - vbl_s1) * 1e3
let island_mv = (vc1_rd2 - vbl_s1) * 1e3
let bp_mv = vbp_rd2 * 1e3
echo "hold_mv = $&hold_mv"
echo "island_mv = $&island_mv"
echo "bp_mv = $&bp_mv"
.endc
.end
