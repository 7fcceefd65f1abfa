* logic_n4: nmos logic row, a 3-input NAND's pull-down stack and an inverter's. Written apart from the layout.
.subckt logic_n4 A B C Y Z VSS
XMA Y A n1 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMB n1 B n2 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMC n2 C VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMI Z Y VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
.ends logic_n4
