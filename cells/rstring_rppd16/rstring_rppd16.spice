* rstring_rppd16: 16 rppd units of W = 2.0 um, L = 20.0 um in series, tapped at the half (node 8).
* Written apart from the layout (not extracted from it). The body terminal is VSS (the ring). The layout's two
* end dummies have both ends on VSS; netgen drops them, so they are not listed here.
.subckt rstring_rppd16 TOP TAP BOT VSS
XR1 TOP n1 VSS rppd w=2.0u l=20.0u
XR2 n1 n2 VSS rppd w=2.0u l=20.0u
XR3 n2 n3 VSS rppd w=2.0u l=20.0u
XR4 n3 n4 VSS rppd w=2.0u l=20.0u
XR5 n4 n5 VSS rppd w=2.0u l=20.0u
XR6 n5 n6 VSS rppd w=2.0u l=20.0u
XR7 n6 n7 VSS rppd w=2.0u l=20.0u
XR8 n7 TAP VSS rppd w=2.0u l=20.0u
XR9 TAP n9 VSS rppd w=2.0u l=20.0u
XR10 n9 n10 VSS rppd w=2.0u l=20.0u
XR11 n10 n11 VSS rppd w=2.0u l=20.0u
XR12 n11 n12 VSS rppd w=2.0u l=20.0u
XR13 n12 n13 VSS rppd w=2.0u l=20.0u
XR14 n13 n14 VSS rppd w=2.0u l=20.0u
XR15 n14 n15 VSS rppd w=2.0u l=20.0u
XR16 n15 BOT VSS rppd w=2.0u l=20.0u
.ends rstring_rppd16
