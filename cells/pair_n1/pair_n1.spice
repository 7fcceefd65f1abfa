* pair_n1: ABBA matched pair, sg13_hv_nmos, A and B each 2 units of W = 1.0 um, L = 0.5 um, ng = 1.
* Written apart from the layout (not extracted from it). Common source S; the body is the ring's net VSS.
* The layout's dummy units have gate, source and drain on VSS; netgen drops them, so they are
* not listed here.
.subckt pair_n1 DA GA DB GB S VSS
XMA DA GA S VSS sg13_hv_nmos w=1.0u l=0.5u ng=1 m=2
XMB DB GB S VSS sg13_hv_nmos w=1.0u l=0.5u ng=1 m=2
.ends pair_n1
