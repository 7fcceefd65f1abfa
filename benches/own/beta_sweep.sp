* beta_sweep: equal-margin beta of the nondestructive self-reference read, MTJ model, R_T = 917 ohm
*
* The sense margins of "A Nondestructive Self-Reference Scheme for Spin-Transfer Torque Random Access
* Memory (STT-RAM)", Section III-B (Eq. 10), found by simulation instead of by the equation:
*   SM1 = I1 (R_H1 + R_T) - alpha I2 (R_H2 + R_T)     SM0 = alpha I2 (R_L2 + R_T) - I1 (R_L1 + R_T)
* Four read branches (high and low cell, each at I1 and at I2), each an ideal current source into
* models/mtj.va in series with R_T. I2 = I_max = 200 uA; I1 = I2 / beta. beta is the DC value of
* Vbeta, swept from 2.000 in steps of 1e-4 (3000 points, the last 2.2999); meas finds SM1 = SM0.
* Device table: the design's cell, paper's Table I (rh 2500, rl 1220, drh 600, drl 10 ohm, imax 200 uA),
* alpha 0.5; drl = 100 ohm is the pessimistic case (tests/test_sweep.py runs both).
* No MOS device: temperature and corner do not enter. Load build/osdi/mtj.osdi first
* (python3 -m kulref.sweep writes a .spiceinit with the osdi line into its run folder).
*
* Prints: beta_equal (-), sm1_mv = sm0_mv at beta_equal (mV), i1_ua at beta_equal (uA; = 200 / beta),
*         nflipped (MTJ instances whose state flipped anywhere in the sweep; must be 0).

.param imax=200u rt=917 alpha=0.5 drl=10

* the cells under test
.model mtjh mtj state0=1 rh=2500 rl=1220 drh=600 drl={drl} imax={imax}
.model mtjl mtj state0=0 rh=2500 rl=1220 drh=600 drl={drl} imax={imax}
NH1 h1 th1 mtjh
RH1 th1 0 {rt}
NH2 h2 th2 mtjh
RH2 th2 0 {rt}
NL1 l1 tl1 mtjl
RL1 tl1 0 {rt}
NL2 l2 tl2 mtjl
RL2 tl2 0 {rt}

* stimulus: I2 fixed, I1 = I2 / beta (current p -> n, the read direction); max() keeps I1
* finite while Newton starts from v(beta) = 0; it is inactive for beta >= 1
Vbeta beta 0 2.15
IH2 0 h2 DC {imax}
IL2 0 l2 DC {imax}
BH1 0 h1 I = {imax} / max(v(beta), 1)
BL1 0 l1 I = {imax} / max(v(beta), 1)

* the two margins (alpha is the divider ratio)
Bsm1 sm1 0 V = v(h1) - {alpha} * v(h2)
Bsm0 sm0 0 V = {alpha} * v(l2) - v(l1)

.control
set num_threads=1
save all @nh1[flipped] @nh2[flipped] @nl1[flipped] @nl2[flipped]
dc Vbeta 2.0 2.3 1e-4
let dsm = v(sm1) - v(sm0)
meas dc beta_equal when dsm=0
meas dc sm1_v find v(sm1) when dsm=0
meas dc sm0_v find v(sm0) when dsm=0
let sm1_mv = sm1_v * 1e3
let sm0_mv = sm0_v * 1e3
let i1_ua = 200 / beta_equal
let nflipped = vecmax(@nh1[flipped]) + vecmax(@nh2[flipped]) + vecmax(@nl1[flipped]) + vecmax(@nl2[flipped])
echo "beta_equal = $&beta_equal"
echo "sm1_mv = $&sm1_mv"
echo "sm0_mv = $&sm0_mv"
echo "i1_ua = $&i1_ua"
echo "nflipped = $&nflipped"
.endc
.end
