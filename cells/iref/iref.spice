* iref: the read current's reference, a trimmed sink of 27.43 uA into the read source's input (I2 = 7 x IOUT = 192 uA).
* Written apart from the layout (not extracted from it).
*
* Topology and why (architecture section 6.1; the read path needs I2 within 184 to 200 uA after one trim at
* 27 C, 3.3 V):
* - A Vgs/R reference. MN1's gate-source voltage stands across R = RH (rhigh) + RP (rppd), held there by the
*   follower MN2; the PMOS mirror MP2 : MP1 = 8 : 2 returns I_R / 4 to MN1, which closes the loop. MN1 runs near
*   its zero-temperature-coefficient point, where Vgs1 falls slowly with temperature; R falls with it by the
*   mix of rhigh (tc1 -2300 ppm/K) and rppd (tc1 +170 ppm/K). The rhigh share (2 units of 2 um x 3.5 um,
*   about 20 % of R) was set by simulation for the least drift over -40 to 125 C at five MOS corners.
* - Supply rejection: both PMOS groups are cascoded (MP2C, MP1C, MP3C); the cascode gate PC lies one
*   resistor drop (RB, about 0.35 V) below PB, so the cascode bias needs no branch of its own and follows
*   PB at once. MN1's drain is held at Vgs1 + Vgs2 by the loop.
* - Output and trim: a base of 10 units beside MN1 (4 units of W 1 um, L 2 um) on NG carries 10/16 I_R; MP3
*   (4 units) gives I_R / 2 into the diode MDD (44 units of W 0.4 um, L 4 um) on NGD, whose units the trim
*   bits switch: bit k is 2^k units, so one code step is I_R / 88. IOUT = I_R x (10/16 + code / 88)
*   through the cascode MNC (gate on ND): 0.807 I_R at code 16; the codes span -22.5 % to +21.1 % of code
*   16 in steps of 1.41 % of it, at most 1.82 % of the value stepped from (docs/iref.md: 5 bits cannot
*   give both -30 % to +40 % and steps of 2 % or less). A bit's units have their gates on NGD (bit on) or
*   on VSS (bit off): no switch carries the current.
* - Start-up: ST is held at VDD through power-down (MPST), so that when PD falls MST (its drain on VDD
*   through MPX, which PD opens) lifts ND at once; ND turns on MN2 and the mirror follows. Once NG passes
*   the threshold of MNS, MNS pulls ST low against the weak MPS and the start-up is off.
* - Power-down (PD high): PB to VDD, NG, ND and NGD to VSS, ST to VDD with MST's drain open (MPX off), MPS
*   off: no path from VDD to VSS; every output unit's gate is at VSS and IOUT is open.
* BSEL does not step the reference: its drift from 27 C at 3.3 V, code 16, no mismatch, is -2.1 % to
* +0.4 % over -40 to 125 C at the five MOS corners (docs/iref.md), inside the window with the trim's half
* step, so no band step is used.
.subckt iref IOUT PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
* inverters: PD and the trim bits
XMIP PDB PD VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMIN PDB PD VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMTP0 T0B TRIM0 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMTN0 T0B TRIM0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMTP1 T1B TRIM1 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMTN1 T1B TRIM1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMTP2 T2B TRIM2 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMTN2 T2B TRIM2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMTP3 T3B TRIM3 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMTN3 T3B TRIM3 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMTP4 T4B TRIM4 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMTN4 T4B TRIM4 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
* PMOS mirror, units of W 3 um, L 2 um: MP2 (8 units), MP1 (2), MP3 (4), each with its cascode of the same units
XMP2 PS2 PB VDD VDD sg13_hv_pmos w=24u l=2u ng=8
XMP2C PB PC PS2 VDD sg13_hv_pmos w=24u l=2u ng=8
XMP1 PS1 PB VDD VDD sg13_hv_pmos w=6u l=2u ng=2
XMP1C ND PC PS1 VDD sg13_hv_pmos w=6u l=2u ng=2
XMP3 PS3 PB VDD VDD sg13_hv_pmos w=12u l=2u ng=4
XMP3C NGD PC PS3 VDD sg13_hv_pmos w=12u l=2u ng=4
* core: MN1 (4 units of W 1 um, L 2 um), follower MN2, RB (cascode bias), R = RH + RP
XMN1 ND NG VSS VSS sg13_hv_nmos w=4u l=2u ng=4
XMN2 PC ND NG VSS sg13_hv_nmos w=16u l=1u ng=8
XRB1 PB rb1 VSS rppd w=1u l=9.4u
XRB2 rb1 rb2 VSS rppd w=1u l=9.4u
XRB3 rb2 PC VSS rppd w=1u l=9.4u
XRH1 NG rh1 VSS rhigh w=2u l=3.5u
XRH2 rh1 NX VSS rhigh w=2u l=3.5u
XRP1 NX rp1 VSS rppd w=1u l=9.4u
XRP2 rp1 rp2 VSS rppd w=1u l=9.4u
XRP3 rp2 rp3 VSS rppd w=1u l=9.4u
XRP4 rp3 rp4 VSS rppd w=1u l=9.4u
XRP5 rp4 rp5 VSS rppd w=1u l=9.4u
XRP6 rp5 rp6 VSS rppd w=1u l=9.4u
XRP7 rp6 rp7 VSS rppd w=1u l=9.4u
XRP8 rp7 VSS VSS rppd w=1u l=9.4u
* start-up
XMPS ST PD VDD VDD sg13_hv_pmos w=0.3u l=4u ng=1
XMNS ST NG VSS VSS sg13_hv_nmos w=12u l=1u ng=6
XMST ND ST KX VSS sg13_hv_nmos w=6u l=1u ng=3
XMSTD NGD ST KX VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMPX KX PD VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMPST ST PDB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
* power-down
XMPD1 PB PDB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMND1 NG PD VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMND2 ND PD VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMND4 NGD PD VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
* output: base (10 units beside MN1), the diode MDD and the bits (units of W 0.4 um, L 4 um), the cascode MNC
XMB NC NG VSS VSS sg13_hv_nmos w=10u l=2u ng=10
XMDD NGD NGD VSS VSS sg13_hv_nmos w=17.6u l=4u ng=44
XMB0 NC G0 VSS VSS sg13_hv_nmos w=0.4u l=4u ng=1
XMB1 NC G1 VSS VSS sg13_hv_nmos w=0.8u l=4u ng=2
XMB2 NC G2 VSS VSS sg13_hv_nmos w=1.6u l=4u ng=4
XMB3 NC G3 VSS VSS sg13_hv_nmos w=3.2u l=4u ng=8
XMB4 NC G4 VSS VSS sg13_hv_nmos w=6.4u l=4u ng=16
XMNC IOUT ND NC VSS sg13_hv_nmos w=8u l=1u ng=4
* trim switches: bit k's gates to NGD (TRIMk high) or to VSS (TRIMk low)
XMS0 G0 TRIM0 NGD VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMS1 G1 TRIM1 NGD VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMS2 G2 TRIM2 NGD VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMS3 G3 TRIM3 NGD VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMS4 G4 TRIM4 NGD VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMR0 G0 T0B VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMR1 G1 T1B VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMR2 G2 T2B VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMR3 G3 T3B VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMR4 G4 T4B VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
.ends iref
