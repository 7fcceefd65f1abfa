* rcs: the switched read-current source with iref; written apart from the layout (docs/rcs.md)
.subckt rcs BL PD RD1 RD2 BSEL0 BSEL1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
* the reference: sinks IOUT at D
X1 D PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS iref
* control: PDB; BSEL decoded to AS, BS, CS
XIPP PDB PD VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XIPN PDB PD VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
* make-before-break for each output's PMOS pair (gates low = on), RD straight into the first gate
XB1P1 b1p RD1 VDD VDD sg13_hv_pmos w=8u l=0.5u ng=2
XB1P2 b1p PDB VDD VDD sg13_hv_pmos w=8u l=0.5u ng=2
XB1P3 BK1 DK1 b1p VDD sg13_hv_pmos w=8u l=0.5u ng=2
XB1N1 BK1 RD1 b1n VSS sg13_hv_nmos w=8u l=0.5u ng=4
XB1N2 b1n PDB VSS VSS sg13_hv_nmos w=8u l=0.5u ng=4
XB1N3 BK1 DK1 VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
XK1IP BK1B BK1 VDD VDD sg13_hv_pmos w=8u l=0.5u ng=2
XK1IN BK1B BK1 VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
XK1P1 DK1B RD1 VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XK1P2 DK1B PDB VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XK1P3 DK1B BK1B VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XK1N1 DK1B BK1B k1n VSS sg13_hv_nmos w=8u l=0.5u ng=4
XK1N2 k1n RD1 k1m VSS sg13_hv_nmos w=8u l=0.5u ng=4
XK1N3 k1m PDB VSS VSS sg13_hv_nmos w=8u l=0.5u ng=4
XK1OP DK1 DK1B VDD VDD sg13_hv_pmos w=8u l=0.5u ng=2
XK1ON DK1 DK1B VSS VSS sg13_hv_nmos w=4u l=0.5u ng=2
XB2P1 b2p RD2 VDD VDD sg13_hv_pmos w=8u l=0.5u ng=2
XB2P2 b2p PDB VDD VDD sg13_hv_pmos w=8u l=0.5u ng=2
XB2P3 BK2 DK2 b2p VDD sg13_hv_pmos w=8u l=0.5u ng=2
XB2N1 BK2 RD2 b2n VSS sg13_hv_nmos w=8u l=0.5u ng=4
XB2N2 b2n PDB VSS VSS sg13_hv_nmos w=8u l=0.5u ng=4
XB2N3 BK2 DK2 VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
XK2IP BK2B BK2 VDD VDD sg13_hv_pmos w=8u l=0.5u ng=2
XK2IN BK2B BK2 VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
XK2P1 DK2B RD2 VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XK2P2 DK2B PDB VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XK2P3 DK2B BK2B VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XK2N1 DK2B BK2B k2n VSS sg13_hv_nmos w=8u l=0.5u ng=4
XK2N2 k2n RD2 k2m VSS sg13_hv_nmos w=8u l=0.5u ng=4
XK2N3 k2m PDB VSS VSS sg13_hv_nmos w=8u l=0.5u ng=4
XK2OP DK2 DK2B VDD VDD sg13_hv_pmos w=8u l=0.5u ng=2
XK2ON DK2 DK2B VSS VSS sg13_hv_nmos w=4u l=0.5u ng=2
* ASB = NOR(BSEL0, BSEL1), CSB = NAND(BSEL0, BSEL1), BSB = not BSEL1
XAP1 ap BSEL0 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XAP2 ASB BSEL1 ap VDD sg13_hv_pmos w=2u l=0.5u ng=1
XAN1 ASB BSEL0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XAN2 ASB BSEL1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XAIP AS ASB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XAIN AS ASB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XBIP BSB BSEL1 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XBIN BSB BSEL1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XBOP BS BSB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XBON BS BSB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XCP1 CSB BSEL0 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XCP2 CSB BSEL1 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XCN1 CSB BSEL0 cn VSS sg13_hv_nmos w=1u l=0.5u ng=1
XCN2 cn BSEL1 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XCIP CS CSB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XCIN CS CSB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
* mirror units (W 4 um, L 4 um): MI 4, M2 28, M1 13, MF1 1
XMI MIS PG VDD VDD sg13_hv_pmos w=16u l=4u ng=4
XM2 M2S PG VDD VDD sg13_hv_pmos w=112u l=4u ng=28
XM1 M1S PG VDD VDD sg13_hv_pmos w=52u l=4u ng=13
XMF1 MFS PG VDD VDD sg13_hv_pmos w=4u l=4u ng=1
* cascodes on PC (W 4 um, L 1 um a unit)
XCI D PC MIS VDD sg13_hv_pmos w=16u l=1u ng=4
XC2 X2 PC M2S VDD sg13_hv_pmos w=112u l=1u ng=28
XC1 X1 PC M1S VDD sg13_hv_pmos w=52u l=1u ng=13
* the splitter: sixteen devices of W 1 um, L 4 um on MF1's drain: 6 to I1, 2 to SA, 1 to SB, 1 to SC, 6 to VSS
XSP1 X1 PC MFS VDD sg13_hv_pmos w=1u l=4u ng=1 m=6
XSPA SA PC MFS VDD sg13_hv_pmos w=1u l=4u ng=1 m=2
XSPB SB PC MFS VDD sg13_hv_pmos w=1u l=4u ng=1
XSPC SC PC MFS VDD sg13_hv_pmos w=1u l=4u ng=1
XSPD VSS PC MFS VDD sg13_hv_pmos w=1u l=4u ng=1 m=6
* BSEL steering of the splitter groups
XSA1 X1 AS SA VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XSA0 VSS ASB SA VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XSB1 X1 BS SB VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XSB0 VSS BSB SB VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XSC1 X1 CS SC VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XSC0 VSS CSB SC VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
* output steering, PMOS pairs in saturation: X2 to BL (gate BK2, low while RD2 is high) or to VSS (gate DK2);
* X1 to BL (BK1) or to VSS (DK1)
XS2 BL BK2 X2 VDD sg13_hv_pmos w=32u l=0.5u ng=8
XD2 VSS DK2 X2 VDD sg13_hv_pmos w=32u l=0.5u ng=8
XS1 BL BK1 X1 VDD sg13_hv_pmos w=16u l=0.5u ng=4
XD1 VSS DK1 X1 VDD sg13_hv_pmos w=16u l=0.5u ng=4
* the gate-line loop: CD on D, NMOS follower MA with RA (4 rhigh units), PMOS follower MF (its n-well on PG), its cut-off MFS, pull-up MU
XCD VSS D VSS VSS sg13_hv_nmos w=10u l=5u ng=2
XMA VDD D A VSS sg13_hv_nmos w=20u l=1u ng=4
XRA1 A ra1 VSS rhigh w=1u l=10u
XRA2 ra1 ra2 VSS rhigh w=1u l=10u
XRA3 ra2 ra3 VSS rhigh w=1u l=10u
XRA4 ra3 VSS VSS rhigh w=1u l=10u
XMF FD A PG PG sg13_hv_pmos w=40u l=0.5u ng=8
XMFS FD PDB VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1
XMU PG PG VDD VDD sg13_hv_pmos w=16u l=1u ng=4
* the cascode bias: PC = 5/8 V(PG), 8 rhigh units, cut in power-down by MBS
XRB1 PG rb1 VSS rhigh w=1u l=10u
XRB2 rb1 rb2 VSS rhigh w=1u l=10u
XRB3 rb2 PC VSS rhigh w=1u l=10u
XRB4 PC rb4 VSS rhigh w=1u l=10u
XRB5 rb4 rb5 VSS rhigh w=1u l=10u
XRB6 rb5 rb6 VSS rhigh w=1u l=10u
XRB7 rb6 rb7 VSS rhigh w=1u l=10u
XRB8 rb7 PBS VSS rhigh w=1u l=10u
XMBS PBS PDB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
* power-down: PG to VDD, D to VSS
XPD1 PG PDB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XPD2 D PD VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
.ends rcs
