* iref: the read current's reference, a trimmed sink; written apart from the layout (docs/iref.md)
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
