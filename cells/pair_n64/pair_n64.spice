* pair_n64: ABBA matched pair, sg13_hv_nmos, A and B each 4 units of W = 8.0 um, L = 2.0 um, ng = 2.
* Written apart from the layout (not extracted from it). Common source S; the body is the ring's net VSS.
* The layout's dummy units have gate, source and drain on VSS; netgen drops them, so they are
* not listed here.
.subckt pair_n64 DA GA DB GB S VSS
XMA DA GA S VSS sg13_hv_nmos w=8.0u l=2.0u ng=2 m=4
XMB DB GB S VSS sg13_hv_nmos w=8.0u l=2.0u ng=2 m=4
.ends pair_n64
