* ring_ntap_20x10: a closed ntap guard ring on VDD (a wire) around its probe device, one sg13_hv_pmos of
* W = 2 um, L = 1 um with gate and source on VDD and the drain on D; its body is the ring's net.
* Written apart from the layout (not extracted from it).
.subckt ring_ntap_20x10 D VDD
XMP D VDD VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
.ends ring_ntap_20x10
