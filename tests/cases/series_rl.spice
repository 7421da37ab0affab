* a series R-L between the ports, whose Im(Z) is inductive at every frequency
.subckt series_rc C0 C1 VSS
rs C0 mid 5
ls mid C1 1n
cwell C1 VSS 50f
.ends series_rc
