* rcs_op: the read source's operating point at 3.0, 3.3 and 3.6 V (TRIM code 16, BSEL 0, RD2 high, BL at 0.55 V)
*
* For the schematic's header and the datasheet (docs/rcs.md): the loop node D (iref's output must stay
* above about 1.0 V, MI's cascode saturated), PG, PC, A, a mirror unit's drain M2S and the output node X2,
* and I2 / I(iref) (7 by design), with the corner's models. The reference is an ideal sink here, so the
* supply current leaves out iref's own. Run with `make rcs-op` (five MOS corners at 27 C).
* Prints one line per supply: vdd V: d, pg, pc, a, m2s, x2 (V), ratio (I2 / I(iref)), idd_ua (uA).

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../../cells/rcs/rcs.spice
* the reference as an ideal sink of 27.43 uA (192 uA / 7), so that I2 / I(iref) is known exactly
.subckt iref IOUT PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
Iref IOUT VSS 27.4286u
.ends iref

.param vdd=3.3
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vr2 rd2 0 {vdd}
Vt4 trim4 0 {vdd}
X1 bl pd 0 rd2 0 0 0 0 0 0 trim4 vdd 0 rcs
Vbl bl 0 0.55
.options method=gear reltol=1e-5
.nodeset v(x1.pg)=1.94 v(x1.pc)=1.22 v(x1.d)=2.01 v(x1.a)=1.04 v(x1.mis)=2.52 v(x1.m2s)=2.52 v(x1.m1s)=2.52 v(x1.mfs)=2.54 v(x1.x2)=1.64 v(x1.x1)=1.64
.control
set num_threads=1
foreach v 3.0 3.3 3.6
  alter vdd dc = $v
  alter vr2 dc = $v
  alter vt4 dc = $v
  op
  let ratio = i(vbl) / 27.4286e-6
  let idd = -i(vdd) * 1e6
  echo "vdd $v: d = $&v(x1.d) pg = $&v(x1.pg) pc = $&v(x1.pc) a = $&v(x1.a) m2s = $&v(x1.m2s) x2 = $&v(x1.x2) ratio = $&ratio idd_ua = $&idd"
end
.endc
.end
