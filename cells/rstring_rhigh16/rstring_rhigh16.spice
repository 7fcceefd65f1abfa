* rstring_rhigh16: 16 rhigh units of W = 2.3 um, L = 180.0 um in series, tapped at the half (node 8).
* Written apart from the layout (not extracted from it). The body terminal is VSS (the ring). The layout's two
* end dummies have both ends on VSS; netgen drops them, so they are not listed here.
.subckt rstring_rhigh16 TOP TAP BOT VSS
XR1 TOP n1 VSS rhigh w=2.3u l=180.0u
XR2 n1 n2 VSS rhigh w=2.3u l=180.0u
XR3 n2 n3 VSS rhigh w=2.3u l=180.0u
XR4 n3 n4 VSS rhigh w=2.3u l=180.0u
XR5 n4 n5 VSS rhigh w=2.3u l=180.0u
XR6 n5 n6 VSS rhigh w=2.3u l=180.0u
XR7 n6 n7 VSS rhigh w=2.3u l=180.0u
XR8 n7 TAP VSS rhigh w=2.3u l=180.0u
XR9 TAP n9 VSS rhigh w=2.3u l=180.0u
XR10 n9 n10 VSS rhigh w=2.3u l=180.0u
XR11 n10 n11 VSS rhigh w=2.3u l=180.0u
XR12 n11 n12 VSS rhigh w=2.3u l=180.0u
XR13 n12 n13 VSS rhigh w=2.3u l=180.0u
XR14 n13 n14 VSS rhigh w=2.3u l=180.0u
XR15 n14 n15 VSS rhigh w=2.3u l=180.0u
XR16 n15 BOT VSS rhigh w=2.3u l=180.0u
.ends rstring_rhigh16
