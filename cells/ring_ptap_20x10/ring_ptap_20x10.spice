* ring_ptap_20x10: a closed ptap guard ring on VSS (a wire) around its probe device, one sg13_hv_nmos of
* W = 2 um, L = 1 um with gate and source on VSS and the drain on D; its body is the ring's net.
* Written apart from the layout (not extracted from it).
.subckt ring_ptap_20x10 D VSS
XMP D VSS VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
.ends ring_ptap_20x10
