* cap_2x8: two cap_cmim groups A and B, each 8 units of 7 um x 7 um (74.6 fF a unit, 597 fF a group),
* common centroid, bottom plates joined on BOT. Written apart from the layout (not extracted from it); top plate first.
* The layout's 26 dummy units (the ring and the column between the two B columns) have their top
* plate on BOT; netgen drops them as shorted devices, so they are not listed here.
.subckt cap_2x8 A B BOT
XCA A BOT cap_cmim w=7u l=7u m=8
XCB B BOT cap_cmim w=7u l=7u m=8
.ends cap_2x8
