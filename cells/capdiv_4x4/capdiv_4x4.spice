* capdiv_4x4: groups T and B of 4 cap_cmim units each (7 um x 7 um), top plates on the tap BO
* Written apart from the layout. Each group's bottom plates are its own port; the 20 dummy units have
* both plates on BOT and netgen drops them as shorted devices, so they are not listed.
.subckt capdiv_4x4 T B BO BOT
XCT BO T cap_cmim w=7u l=7u m=4
XCB BO B cap_cmim w=7u l=7u m=4
.ends capdiv_4x4
