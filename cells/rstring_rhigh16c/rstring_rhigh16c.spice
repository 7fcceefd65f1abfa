* rstring_rhigh16c: rstring_rhigh16 (16 rhigh units of W = 2.3 um, L = 180 um in series, tapped at
* node 8) with a cap_cmim of W = 1.7 um, L = 178.1 um in parallel with each unit, its top plate on the
* unit's upper end. Written apart from the layout (not extracted from it). The body terminal is VSS (the ring). The
* layout's two end dummies (resistor and capacitor) have both ends on VSS; netgen drops them.
.subckt rstring_rhigh16c TOP TAP BOT VSS
XR1 TOP n1 VSS rhigh w=2.3u l=180.0u
XC1 n1 TOP cap_cmim w=1.7u l=178.1u
XR2 n1 n2 VSS rhigh w=2.3u l=180.0u
XC2 n1 n2 cap_cmim w=1.7u l=178.1u
XR3 n2 n3 VSS rhigh w=2.3u l=180.0u
XC3 n3 n2 cap_cmim w=1.7u l=178.1u
XR4 n3 n4 VSS rhigh w=2.3u l=180.0u
XC4 n3 n4 cap_cmim w=1.7u l=178.1u
XR5 n4 n5 VSS rhigh w=2.3u l=180.0u
XC5 n5 n4 cap_cmim w=1.7u l=178.1u
XR6 n5 n6 VSS rhigh w=2.3u l=180.0u
XC6 n5 n6 cap_cmim w=1.7u l=178.1u
XR7 n6 n7 VSS rhigh w=2.3u l=180.0u
XC7 n7 n6 cap_cmim w=1.7u l=178.1u
XR8 n7 TAP VSS rhigh w=2.3u l=180.0u
XC8 n7 TAP cap_cmim w=1.7u l=178.1u
XR9 TAP n9 VSS rhigh w=2.3u l=180.0u
XC9 n9 TAP cap_cmim w=1.7u l=178.1u
XR10 n9 n10 VSS rhigh w=2.3u l=180.0u
XC10 n9 n10 cap_cmim w=1.7u l=178.1u
XR11 n10 n11 VSS rhigh w=2.3u l=180.0u
XC11 n11 n10 cap_cmim w=1.7u l=178.1u
XR12 n11 n12 VSS rhigh w=2.3u l=180.0u
XC12 n11 n12 cap_cmim w=1.7u l=178.1u
XR13 n12 n13 VSS rhigh w=2.3u l=180.0u
XC13 n13 n12 cap_cmim w=1.7u l=178.1u
XR14 n13 n14 VSS rhigh w=2.3u l=180.0u
XC14 n13 n14 cap_cmim w=1.7u l=178.1u
XR15 n14 n15 VSS rhigh w=2.3u l=180.0u
XC15 n15 n14 cap_cmim w=1.7u l=178.1u
XR16 n15 BOT VSS rhigh w=2.3u l=180.0u
XC16 n15 BOT cap_cmim w=1.7u l=178.1u
.ends rstring_rhigh16c
