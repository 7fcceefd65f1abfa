* pair_n8: ABBA matched pair, sg13_hv_nmos, A and B each 4 units of W = 2.0 um, L = 1.0 um, ng = 1.
* Written apart from the layout (not extracted from it). Common source S; the body is the ring's net VSS.
* The layout's dummy units have gate, source and drain on VSS; netgen drops them, so they are
* not listed here.
.subckt pair_n8 DA GA DB GB S VSS
XMA DA GA S VSS sg13_hv_nmos w=2.0u l=1.0u ng=1 m=4
XMB DB GB S VSS sg13_hv_nmos w=2.0u l=1.0u ng=1 m=4
.ends pair_n8
