* string: tap ratio of the resistor strings against 0.5, DC, and of the compensated string 12 ns after a step
* 1 V across each string (TOP at 1 V, BOT and the ring at 0 V); ratio_error_pct = (V(TAP) / V(TOP)
* / 0.5 - 1) x 100; r_mohm and r_kohm the string's whole resistance. The compensated string
* (rstring_rhigh16c) is stepped from 0 to 1 V in 100 ps at 1 ns, as the bitline steps at the second
* read; its tap ratio error is printed 12 ns after the step (the second read's length, architecture
* section 6.5) and at DC, and rhighc_ratio_error_pct is the larger of the two in size (as the read
* path's divider bench prints alpha_error_pct). signoff supplies the models, the corner and one
* mismatch sample per run.

.include ../cells/rstring_rhigh16/rstring_rhigh16.spice
.include ../cells/rstring_rppd16/rstring_rppd16.spice
.include ../cells/rstring_rhigh16c/rstring_rhigh16c.spice

Vh toph 0 1
XH toph taph 0 0 rstring_rhigh16
Vp topp 0 1
XP topp tapp 0 0 rstring_rppd16
Vc topc 0 DC 1 PWL(0 0 1n 0 1.1n 1)
XC topc tapc 0 0 rstring_rhigh16c

.control
op
let rhigh_ratio_error_pct = (v(taph) / v(toph) / 0.5 - 1) * 100
let rppd_ratio_error_pct = (v(tapp) / v(topp) / 0.5 - 1) * 100
let rhigh_r_mohm = -1 / i(Vh) / 1e6
let rppd_r_kohm = -1 / i(Vp) / 1e3
let rhighc_dc_pct = (v(tapc) / v(topc) / 0.5 - 1) * 100
let rhighc_r_mohm = -1 / i(Vc) / 1e6
echo "rhigh_ratio_error_pct = $&rhigh_ratio_error_pct"
echo "rppd_ratio_error_pct = $&rppd_ratio_error_pct"
echo "rhigh_r_mohm = $&rhigh_r_mohm"
echo "rppd_r_kohm = $&rppd_r_kohm"
echo "rhighc_dc_pct = $&rhighc_dc_pct"
echo "rhighc_r_mohm = $&rhighc_r_mohm"
tran 10p 13n 0 20p
meas tran vtap12 find v(tapc) at=13n
meas tran vtop12 find v(topc) at=13n
let rhighc_12ns_pct = (vtap12 / vtop12 / 0.5 - 1) * 100
let rhighc_ratio_error_pct = op1.rhighc_dc_pct
if abs(rhighc_12ns_pct) > abs(op1.rhighc_dc_pct)
  let rhighc_ratio_error_pct = rhighc_12ns_pct
end
echo "rhighc_12ns_pct = $&rhighc_12ns_pct"
echo "rhighc_ratio_error_pct = $&rhighc_ratio_error_pct"
.endc
.end
