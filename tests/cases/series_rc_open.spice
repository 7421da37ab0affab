* open structure of series_rc: the well's capacitance to VSS alone
.subckt series_rc C0 C1 VSS
cwell C1 VSS 50f
.ends series_rc
