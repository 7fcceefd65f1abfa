* iref_hand: the reference's operating point at tt, 27 C, 3.3 V, code 16, for the hand check of its output
*
* tests/test_iref.py predicts IOUT by hand from V(NG) alone: I_R = V(NG) / R, with R the sum of the two
* rhigh and eight rppd units from the kit's sheet resistances and end resistances (resistors_mod.lib);
* IOUT = I_R x (10/16 + 16/88): MP1 : MP2 = 2 : 8 gives MN1's 4 units I_R / 4, so the base's 10 units carry
* 10/16 I_R; MP3 (4 units against MP2's 8) feeds I_R / 2 into the 44 units of MDD, and at code 16 the bits
* hold 16 of them. The simulation's IOUT must lie within 5 % of that: a factor of 2 in any ratio, or a
* resistor unit left out, shows.
* Prints: vng_v, vnx_v, iout_ua.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../../cells/iref/iref.spice

.param vdd=3.3
Vdd vdd 0 {vdd}
Vpd pd 0 pwl(0 {vdd} 10n {vdd} 11n 0)
X1 io pd 0 0 0 0 vdd vdd 0 iref
Vm vdd vin 0
XL io io vin vdd sg13_hv_pmos w=16u l=4u ng=4

.options method=gear
.control
set num_threads=1
tran 0.5n 200n
meas tran vng_v avg v(x1.ng) from=180n to=200n
meas tran vnx_v avg v(x1.nx) from=180n to=200n
meas tran iout avg i(vm) from=180n to=200n
let iout_ua = iout * 1e6
echo "vng_v = $&vng_v"
echo "vnx_v = $&vnx_v"
echo "iout_ua = $&iout_ua"
.endc
.end
