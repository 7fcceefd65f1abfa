* sh: the sample switch SLT1 and the hold capacitor C1 (docs/sh.md); written apart from the layout
* The sense amplifier's input is not built yet: XMSA, an sg13_hv_pmos gate of W 2 um, L 1 um held in
* inversion (source, drain and body on VDD), stands in for it on C1 until the sense amplifier replaces it.
.subckt sh BL S1 RD2 C1 VDD VSS
* S1 buffered; the top switch's gate falls slowly through a weak pull-down
XMI1P S1B S1 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMI1N S1B S1 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMGTP GT S1B VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMGTN GT S1B VSS VSS sg13_hv_nmos w=0.6u l=2u ng=1
* the bottom-plate switch's gate: S1 or RD2 delayed, so it opens first and closes again after RD2,
* with the top switch open by then at every corner
XMR1P R2B RD2 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMR1N R2B RD2 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMR2P R2D R2B VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMR2N R2D R2B VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMOP1 o1 S1 VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMOP2 NB R2D o1 VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMON1 NB S1 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMON2 NB R2D VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMGBP GB NB VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMGBN GB NB VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
* GB's load, its output GBD driving nothing: its input and Miller capacitance slow GB's last 0.2 V
XMDP GBD GB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMDN GBD GB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
* switches: the top switch from BL to C1, the bottom-plate switch from C1's bottom plate to VSS
XMT BL GT C1 VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB BP GB VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
* the sense amplifier's input, stood in for
XMSA VDD C1 VDD VDD sg13_hv_pmos w=2u l=1u ng=1
* C1: four units of 7 um x 7 um, top plates on C1
XC1 C1 BP cap_cmim w=7u l=7u m=4
.ends sh
