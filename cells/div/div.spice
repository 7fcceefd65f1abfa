* div: the capacitive divider with reset and SLT2 (docs/div.md); written apart from the layout
* The sense amplifier's input is not built yet: XMSA, an sg13_hv_pmos gate of W 2 um, L 1 um held in
* inversion (source, drain and body on VDD), stands in for it on the tap until the sense amplifier
* replaces it.
.subckt div BL RD2 BLDIS BO VDD VSS
* RD2 buffered onto SLT2's gate
XMAP R2B RD2 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMAN R2B RD2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMBP G2 R2B VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMBN G2 R2B VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
* BLDIS buffered onto the resets' gate GR, and GD for the dummy, which turns on as GR falls
XMCP GRB BLDIS VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMCN GRB BLDIS VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMDP GR GRB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMDN GR GRB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMEP GD GR VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMEN GD GR VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
* SLT2 from BL to the divider input DIN
XMS BL G2 DIN VSS sg13_hv_nmos w=4u l=0.45u ng=2
* resets: DIN and the tap to VSS; the tap's switch has a dummy of half its channel
XMRD DIN GR VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMRT BO GR VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMRX BO GD BO VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
* the sense amplifier's input, stood in for
XMSA VDD BO VDD VDD sg13_hv_pmos w=2u l=1u ng=1
* C_t from DIN to the tap and C_b from the tap to VSS, four units of 7 um x 7 um each, top plates on
* the tap; the replica CR on the input side centres the tap's other capacitance
XCT BO DIN cap_cmim w=7u l=7u m=4
XCB BO VSS cap_cmim w=7u l=7u m=4
XCR BO DIN cap_cmim w=2.345u l=2.345u m=1
.ends div
