* a known series R-C between the ports, with 50 fF from the well side to VSS as a bank's well has
.subckt series_rc C0 C1 VSS
rs C0 mid 5
cs mid C1 1p
cwell C1 VSS 50f
.ends series_rc
