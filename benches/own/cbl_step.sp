* cbl_step: the bitline capacitance from a current step, against the AC figure over the same interval
*
* Architecture section 6.8: the AC figure of cbl_ac.sp (C = -Im(I) / (2 pi 10 MHz)) is held against
* the charge a transient puts on the bitline: a 10 uA step into the 127 unselected cells (as in
* cbl_ac.sp: one access device of m = 127 under one MTJ of scale 1/127), C = I (t_b - t_a) / (V_b - V_a)
* between V_a = 0.35 V and V_b = 0.40 V (about V_BL1 of the slowest cell at slow_hot). The AC figure
* over the same interval is the mean of C(V) at 11 biases 0.35 to 0.40 V (trapezoid), on a second
* copy of the bitline held by its own source. The leakage at 0.4 V (0.7 nA) is under 1e-4 of the step.
* Corner: slow_hot (mos_ss, 125 C; word lines at 0 V, so VDD does not enter).
*
* Prints: c_step_f, c_ac_f (F), t_a_s, t_b_s (s), dc_pct (step against AC, %).

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.temp 125
.param istep=10u va=0.35 vb=0.40

* the bitline under the step, and its copy for the AC figure
.model mtju mtj state0=1 rh=2500 rl=1220 drh=600 drl=10 imax=200u scale={1/127}
NS bls us mtju
XS us 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=127
NA bla ua mtju
XA ua 0 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=127

* stimulus: the step starts from 0.30 V (held there by .ic for the op, then released)
Istep 0 bls PWL(0 0 0.1n 0 0.11n {istep})
.ic v(bls)=0.30
Vbla bla 0 DC 0.35 AC 1

.control
set num_threads=1
setplot const
let csum = 0
let k = 0
while k < 11
  setplot const
  let vk = 0.35 + k * 0.005
  alter vbla dc=$&vk
  ac lin 1 10meg 10meg
  let ck = -imag(i(vbla)) / (2 * pi * 1e7)
  set cks = "$&ck"
  setplot const
  let ckc = $cks
  if k = 0 | k = 10
    let csum = csum + ckc / 2
  else
    let csum = csum + ckc
  end
  let k = k + 1
end
let c_ac_f = csum / 10
tran 0.1p 2n 0 1p
meas tran t_a_s when v(bls)=0.35 cross=1
meas tran t_b_s when v(bls)=0.40 cross=1
let c_step_f = 10e-6 * (t_b_s - t_a_s) / 0.05
let cac = const.c_ac_f
let dc_pct = (c_step_f / cac - 1) * 100
echo "t_a_s = $&t_a_s"
echo "t_b_s = $&t_b_s"
echo "c_step_f = $&c_step_f"
echo "c_ac_f = $&cac"
echo "dc_pct = $&dc_pct"
.endc
.end
