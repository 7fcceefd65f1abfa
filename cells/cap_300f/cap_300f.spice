* cap_300f: the hold capacitor C1, one cap_cmim group C of 4 units of 7 um x 7 um (74.6 fF a unit,
* 298.5 fF in all), bottom plates on BOT. Written apart from the layout (not extracted from it); top plate first.
* The layout's 12 dummy units (the ring) have their top plate on BOT; netgen drops them as shorted
* devices, so they are not listed here.
.subckt cap_300f C BOT
XC1 C BOT cap_cmim w=7u l=7u m=4
.ends cap_300f
