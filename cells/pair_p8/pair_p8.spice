* pair_p8: ABBA matched pair, sg13_hv_pmos, A and B each 4 units of W = 2.0 um, L = 1.0 um, ng = 1.
* Written apart from the layout (not extracted from it). Common source S; the body is the ring's net VDD.
* The layout's dummy units have gate, source and drain on VDD; netgen drops them, so they are
* not listed here.
.subckt pair_p8 DA GA DB GB S VDD
XMA DA GA S VDD sg13_hv_pmos w=2.0u l=1.0u ng=1 m=4
XMB DB GB S VDD sg13_hv_pmos w=2.0u l=1.0u ng=1 m=4
.ends pair_p8
