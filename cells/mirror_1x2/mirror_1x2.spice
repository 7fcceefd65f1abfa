* mirror_1x2: 1:2 PMOS current mirror, sg13_hv_pmos units W = 2 um, L = 1 um, ng = 1.
* Written apart from the layout (not extracted from it). IN is the diode-connected input (1 unit), OUT the output
* (2 units); the n-well is VDD. The layout's four dummy units per side row and two dummy rows have
* gate, source and drain on VDD; netgen drops them, so they are not listed here.
.subckt mirror_1x2 IN OUT VDD
XMIN IN IN VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
XMOUT OUT IN VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=2
.ends mirror_1x2
