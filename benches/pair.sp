* pair: delta Vgs of the ABBA matched pairs at equal drain current, DC
* Each device is diode-connected (gate on drain) and fed the same current, the common source on the
* supply rail and the body on the ring's net; dvgs_mv = Vgs(A) - Vgs(B) (magnitudes for the PMOS pair).
* Currents: 2 uA per square of total W/L, the same density in every cell. gmid (1/V) is the device's
* gm/Id from a second operating point at 1 % more current in both devices (a check on the limits'
* derivation in signoff/primitives.toml). signoff supplies the models, the corner and one mismatch
* sample per run.

.include ../cells/pair_n1/pair_n1.spice
.include ../cells/pair_n8/pair_n8.spice
.include ../cells/pair_n64/pair_n64.spice
.include ../cells/pair_p8/pair_p8.spice

.param vdd=3.3 k=1
Vdd vdd 0 {vdd}

* NMOS pairs: W/L of each device 4 (pair_n1), 8 (pair_n8), 16 (pair_n64)
Ia1 0 a1 {8u*k}
Ib1 0 b1 {8u*k}
X1 a1 a1 b1 b1 0 0 pair_n1
Ia8 0 a8 {16u*k}
Ib8 0 b8 {16u*k}
X8 a8 a8 b8 b8 0 0 pair_n8
Ia64 0 a64 {32u*k}
Ib64 0 b64 {32u*k}
X64 a64 a64 b64 b64 0 0 pair_n64

* PMOS pair: W/L 8, source and n-well on VDD, currents drawn to ground
Iap ap 0 {16u*k}
Ibp bp 0 {16u*k}
XP ap ap bp bp vdd vdd pair_p8

.control
op
let n1_dvgs_mv = (v(a1) - v(b1)) * 1e3
let n8_dvgs_mv = (v(a8) - v(b8)) * 1e3
let n64_dvgs_mv = (v(a64) - v(b64)) * 1e3
let p8_dvgs_mv = (v(bp) - v(ap)) * 1e3
let n1_vgs = v(a1)
let n8_vgs = v(a8)
let n64_vgs = v(a64)
let p8_vgs = v(vdd) - v(ap)
echo "n1_dvgs_mv = $&n1_dvgs_mv"
echo "n8_dvgs_mv = $&n8_dvgs_mv"
echo "n64_dvgs_mv = $&n64_dvgs_mv"
echo "p8_dvgs_mv = $&p8_dvgs_mv"
echo "n1_vgs = $&n1_vgs"
echo "n8_vgs = $&n8_vgs"
echo "n64_vgs = $&n64_vgs"
echo "p8_vgs = $&p8_vgs"
alterparam k = 1.01
reset
op
let n1_gmid = 0.01 / (v(a1) - op1.n1_vgs) / 1.005
let n8_gmid = 0.01 / (v(a8) - op1.n8_vgs) / 1.005
let n64_gmid = 0.01 / (v(a64) - op1.n64_vgs) / 1.005
let p8_gmid = 0.01 / (v(vdd) - v(ap) - op1.p8_vgs) / 1.005
echo "n1_gmid = $&n1_gmid"
echo "n8_gmid = $&n8_gmid"
echo "n64_gmid = $&n64_gmid"
echo "p8_gmid = $&p8_gmid"
.endc
.end
