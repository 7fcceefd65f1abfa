* mirror_28x13: ratioed PMOS current mirror in the read source's proportion, sg13_hv_pmos units
* W = 4 um, L = 4 um, ng = 1. Written apart from the layout (not extracted from it).
* IN: diode-connected input, 4 units. O2: 28 units (I2). O1: 13 units (I1). I2/I1 = 28/13 = 2.1538.
* The n-well is VDD. Dummies (gate, source, drain on VDD) are dropped by netgen and not listed.
.subckt mirror_28x13 IN O2 O1 VDD
XMIN IN IN VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=4
XMO2 O2 IN VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=28
XMO1 O1 IN VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=13
.ends mirror_28x13
