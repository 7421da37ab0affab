* series_rc with 0.3 pF in parallel between the ports, which the open subtraction must remove
.subckt series_rc C0 C1 VSS
rs C0 mid 5
cs mid C1 1p
cpar C0 C1 0.3p
cwell C1 VSS 50f
.ends series_rc
