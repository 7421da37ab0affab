* series_rc with C0 and C1 swapped, so that port 1 lands on the side that carries the well's capacitance
.subckt series_rc C0 C1 VSS
rs C1 mid 5
cs mid C0 1p
cwell C0 VSS 50f
.ends series_rc
