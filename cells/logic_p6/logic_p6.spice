* logic_p6: pmos logic row, a 3-input NAND's pull-ups, a four-finger driver and a long weak pull-up.
* Written apart from the layout.
.subckt logic_p6 A B C Y Z EN W VDD
XMA Y A VDD VDD sg13_hv_pmos w=4u l=0.5u ng=2
XMB Y B VDD VDD sg13_hv_pmos w=4u l=0.5u ng=2
XMC Y C VDD VDD sg13_hv_pmos w=4u l=0.5u ng=2
XMD Z Y VDD VDD sg13_hv_pmos w=8u l=0.5u ng=4
XME W Z VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMF W EN VDD VDD sg13_hv_pmos w=0.3u l=4u ng=1
.ends logic_p6
