* compensated_string: the compensated rhigh string's tap 12 ns after a step, three designs, schematic
*
* Why the paired string (rstring_rhigh16c) misses its 12 ns ratio: the rhigh bodies' own capacitance
* to the substrate (the model's ca, cp: about 47 fF at each inner node for 2.3 um x 180 um units) is a
* shunt at every node of the capacitive ladder that the paired cap_cmim units form. A uniform ladder of
* 16 series capacitors C with a shunt c at each inner node gives a tap ratio error of -79 % at
* c/C = 0.08, -25 % at 0.01, -3.1 % at 0.001 and -0.32 % at 1e-4 (nodal solution, docs/primitives.md).
* This deck simulates three designs with the kit's models at tt, 27 C, no mismatch, from the same
* step (0 to 1 V in 100 ps at 1 ns), read 12 ns after it:
*   a  the drawn cell's units: rhigh 2.3 um x 180 um, cap_cmim 1.7 um x 178.1 um (454 fF)
*   b  ten times the capacitance: cap_cmim 17 um x 178.1 um (4.5 pF a unit)
*   c  the same resistance in a narrow body: rhigh 0.5 um x 39 um, cap_cmim 1.7 um x 178.1 um
* Run: cd build/own && ngspice -b ../../benches/own/compensated_string.sp (with the kit's .spiceinit
* beside it and PDK=ihp-sg13g2); python3 -m kulref.sweep runs it as `cstring`.
* Prints: a_12ns_pct, b_12ns_pct, c_12ns_pct (tap ratio error against 0.5 at 12 ns, %),
*         a_dc_pct, b_dc_pct, c_dc_pct (the same at DC, %).

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27

.subckt sa TOP TAP BOT VSS
XR1 TOP n1 VSS rhigh w=2.3u l=180u
XC1 n1 TOP cap_cmim w=1.7u l=178.1u
XR2 n1 n2 VSS rhigh w=2.3u l=180u
XC2 n2 n1 cap_cmim w=1.7u l=178.1u
XR3 n2 n3 VSS rhigh w=2.3u l=180u
XC3 n3 n2 cap_cmim w=1.7u l=178.1u
XR4 n3 n4 VSS rhigh w=2.3u l=180u
XC4 n4 n3 cap_cmim w=1.7u l=178.1u
XR5 n4 n5 VSS rhigh w=2.3u l=180u
XC5 n5 n4 cap_cmim w=1.7u l=178.1u
XR6 n5 n6 VSS rhigh w=2.3u l=180u
XC6 n6 n5 cap_cmim w=1.7u l=178.1u
XR7 n6 n7 VSS rhigh w=2.3u l=180u
XC7 n7 n6 cap_cmim w=1.7u l=178.1u
XR8 n7 TAP VSS rhigh w=2.3u l=180u
XC8 TAP n7 cap_cmim w=1.7u l=178.1u
XR9 TAP n9 VSS rhigh w=2.3u l=180u
XC9 n9 TAP cap_cmim w=1.7u l=178.1u
XR10 n9 n10 VSS rhigh w=2.3u l=180u
XC10 n10 n9 cap_cmim w=1.7u l=178.1u
XR11 n10 n11 VSS rhigh w=2.3u l=180u
XC11 n11 n10 cap_cmim w=1.7u l=178.1u
XR12 n11 n12 VSS rhigh w=2.3u l=180u
XC12 n12 n11 cap_cmim w=1.7u l=178.1u
XR13 n12 n13 VSS rhigh w=2.3u l=180u
XC13 n13 n12 cap_cmim w=1.7u l=178.1u
XR14 n13 n14 VSS rhigh w=2.3u l=180u
XC14 n14 n13 cap_cmim w=1.7u l=178.1u
XR15 n14 n15 VSS rhigh w=2.3u l=180u
XC15 n15 n14 cap_cmim w=1.7u l=178.1u
XR16 n15 BOT VSS rhigh w=2.3u l=180u
XC16 BOT n15 cap_cmim w=1.7u l=178.1u
.ends sa
.subckt sb TOP TAP BOT VSS
XR1 TOP n1 VSS rhigh w=2.3u l=180u
XC1 n1 TOP cap_cmim w=17u l=178.1u
XR2 n1 n2 VSS rhigh w=2.3u l=180u
XC2 n2 n1 cap_cmim w=17u l=178.1u
XR3 n2 n3 VSS rhigh w=2.3u l=180u
XC3 n3 n2 cap_cmim w=17u l=178.1u
XR4 n3 n4 VSS rhigh w=2.3u l=180u
XC4 n4 n3 cap_cmim w=17u l=178.1u
XR5 n4 n5 VSS rhigh w=2.3u l=180u
XC5 n5 n4 cap_cmim w=17u l=178.1u
XR6 n5 n6 VSS rhigh w=2.3u l=180u
XC6 n6 n5 cap_cmim w=17u l=178.1u
XR7 n6 n7 VSS rhigh w=2.3u l=180u
XC7 n7 n6 cap_cmim w=17u l=178.1u
XR8 n7 TAP VSS rhigh w=2.3u l=180u
XC8 TAP n7 cap_cmim w=17u l=178.1u
XR9 TAP n9 VSS rhigh w=2.3u l=180u
XC9 n9 TAP cap_cmim w=17u l=178.1u
XR10 n9 n10 VSS rhigh w=2.3u l=180u
XC10 n10 n9 cap_cmim w=17u l=178.1u
XR11 n10 n11 VSS rhigh w=2.3u l=180u
XC11 n11 n10 cap_cmim w=17u l=178.1u
XR12 n11 n12 VSS rhigh w=2.3u l=180u
XC12 n12 n11 cap_cmim w=17u l=178.1u
XR13 n12 n13 VSS rhigh w=2.3u l=180u
XC13 n13 n12 cap_cmim w=17u l=178.1u
XR14 n13 n14 VSS rhigh w=2.3u l=180u
XC14 n14 n13 cap_cmim w=17u l=178.1u
XR15 n14 n15 VSS rhigh w=2.3u l=180u
XC15 n15 n14 cap_cmim w=17u l=178.1u
XR16 n15 BOT VSS rhigh w=2.3u l=180u
XC16 BOT n15 cap_cmim w=17u l=178.1u
.ends sb
.subckt sc TOP TAP BOT VSS
XR1 TOP n1 VSS rhigh w=0.5u l=39u
XC1 n1 TOP cap_cmim w=1.7u l=178.1u
XR2 n1 n2 VSS rhigh w=0.5u l=39u
XC2 n2 n1 cap_cmim w=1.7u l=178.1u
XR3 n2 n3 VSS rhigh w=0.5u l=39u
XC3 n3 n2 cap_cmim w=1.7u l=178.1u
XR4 n3 n4 VSS rhigh w=0.5u l=39u
XC4 n4 n3 cap_cmim w=1.7u l=178.1u
XR5 n4 n5 VSS rhigh w=0.5u l=39u
XC5 n5 n4 cap_cmim w=1.7u l=178.1u
XR6 n5 n6 VSS rhigh w=0.5u l=39u
XC6 n6 n5 cap_cmim w=1.7u l=178.1u
XR7 n6 n7 VSS rhigh w=0.5u l=39u
XC7 n7 n6 cap_cmim w=1.7u l=178.1u
XR8 n7 TAP VSS rhigh w=0.5u l=39u
XC8 TAP n7 cap_cmim w=1.7u l=178.1u
XR9 TAP n9 VSS rhigh w=0.5u l=39u
XC9 n9 TAP cap_cmim w=1.7u l=178.1u
XR10 n9 n10 VSS rhigh w=0.5u l=39u
XC10 n10 n9 cap_cmim w=1.7u l=178.1u
XR11 n10 n11 VSS rhigh w=0.5u l=39u
XC11 n11 n10 cap_cmim w=1.7u l=178.1u
XR12 n11 n12 VSS rhigh w=0.5u l=39u
XC12 n12 n11 cap_cmim w=1.7u l=178.1u
XR13 n12 n13 VSS rhigh w=0.5u l=39u
XC13 n13 n12 cap_cmim w=1.7u l=178.1u
XR14 n13 n14 VSS rhigh w=0.5u l=39u
XC14 n14 n13 cap_cmim w=1.7u l=178.1u
XR15 n14 n15 VSS rhigh w=0.5u l=39u
XC15 n15 n14 cap_cmim w=1.7u l=178.1u
XR16 n15 BOT VSS rhigh w=0.5u l=39u
XC16 BOT n15 cap_cmim w=1.7u l=178.1u
.ends sc

Vt top 0 DC 1 PWL(0 0 1n 0 1.1n 1)
XA top ta 0 0 sa
XB top tb 0 0 sb
XC top tc 0 0 sc

.control
op
let a_dc_pct = (v(ta) / 0.5 - 1) * 100
let b_dc_pct = (v(tb) / 0.5 - 1) * 100
let c_dc_pct = (v(tc) / 0.5 - 1) * 100
tran 10p 13n 0 20p
meas tran va find v(ta) at=13n
meas tran vb find v(tb) at=13n
meas tran vc find v(tc) at=13n
let a_12ns_pct = (va / 0.5 - 1) * 100
let b_12ns_pct = (vb / 0.5 - 1) * 100
let c_12ns_pct = (vc / 0.5 - 1) * 100
echo "a_12ns_pct = $&a_12ns_pct"
echo "b_12ns_pct = $&b_12ns_pct"
echo "c_12ns_pct = $&c_12ns_pct"
echo "a_dc_pct = $&op1.a_dc_pct"
echo "b_dc_pct = $&op1.b_dc_pct"
echo "c_dc_pct = $&op1.c_dc_pct"
.endc
.end
