* cap: capacitance of the cap_cmim unit arrays and the ratio of cap_2x8's two groups, AC at 1 MHz
* Each group's port carries 1 V AC in turn, every other port (the other group, BOT) at 0 V; the group's
* capacitance is C = -Im(I) / (2 pi f) of the current into its source, at f = 1 MHz, in fF: the MIM
* units and whatever wiring of the group's net the extraction gives to the rest of the cell.
* cap2_ratio_error_pct = (C_A / C_B - 1) x 100, both groups of one instance (one mismatch sample).
* signoff supplies the models, the corner and one mismatch sample per run.

.include ../cells/cap_2x8/cap_2x8.spice
.include ../cells/cap_300f/cap_300f.spice

.param sa=1 sb=0

* cap_2x8: A, B on their sources, BOT on ground
X2 a2 b2 0 cap_2x8
Va2 a2 0 dc 0 ac {sa}
Vb2 b2 0 dc 0 ac {sb}

* cap_300f: C on its source, BOT on ground
X300 c300 0 cap_300f
Vc300 c300 0 dc 0 ac 1

.control
ac lin 1 1meg 1meg
let cap2_ca_ff = -imag(i(Va2)) / (2 * pi * 1e6) * 1e15
let cap300_c_ff = -imag(i(Vc300)) / (2 * pi * 1e6) * 1e15
alterparam sa = 0
alterparam sb = 1
reset
ac lin 1 1meg 1meg
let cap2_cb_ff = -imag(i(Vb2)) / (2 * pi * 1e6) * 1e15
let cap2_ratio_error_pct = (ac1.cap2_ca_ff / cap2_cb_ff - 1) * 100
echo "cap2_ca_ff = $&ac1.cap2_ca_ff"
echo "cap2_cb_ff = $&cap2_cb_ff"
echo "cap2_ratio_error_pct = $&cap2_ratio_error_pct"
echo "cap300_c_ff = $&ac1.cap300_c_ff"
.endc
.end
