* mirror: current ratio of the two common-centroid PMOS mirrors, DC, outputs held at stated voltages
* The 28:13 mirror's outputs sit at a read bitline's level (0.6 V, about I2 (R_H2 + R_T) at tt); each output's
* current is read in the source that holds it. ratio_error_pct = (I_out/I_in ratio measured) / (drawn
* ratio) - 1, in %. signoff supplies the models, the corner and one mismatch sample per run.

.include ../cells/mirror_28x13/mirror_28x13.spice
.include ../cells/mirror_1x2/mirror_1x2.spice

.param vdd=3.3 vout=0.6
Vdd vdd 0 {vdd}

* 28:13 mirror: 4 input units at 6.86 uA each (I2 = 192 uA, 0.96 I_max, out of 28 units)
Iin28 in28 0 27.43u
X28 in28 o2 o1 vdd mirror_28x13
Vo2 o2 0 {vout}
Vo1 o1 0 {vout}

* 1:2 mirror: 10 uA into its single input unit; the output held at the input's own voltage, so that
* the figure is the matching alone (channel-length modulation would add a systematic +1 % at 0.6 V)
Iin12 in12 0 10u
X12 in12 out12 vdd mirror_1x2
Eout12 out12 0 in12 0 1

.control
op
let i2_ua = i(Vo2) * 1e6
let i1_ua = i(Vo1) * 1e6
let iout12_ua = i(Eout12) * 1e6
let ratio28_error_pct = (i2_ua / i1_ua / (28 / 13) - 1) * 100
let ratio12_error_pct = (iout12_ua / 10 / 2 - 1) * 100
let vsg28_v = v(vdd) - v(in28)
let vsg12_v = v(vdd) - v(in12)
echo "i2_ua = $&i2_ua"
echo "i1_ua = $&i1_ua"
echo "iout12_ua = $&iout12_ua"
echo "vsg28_v = $&vsg28_v"
echo "vsg12_v = $&vsg12_v"
echo "ratio28_error_pct = $&ratio28_error_pct"
echo "ratio12_error_pct = $&ratio12_error_pct"
.endc
.end
