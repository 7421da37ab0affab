* open structure of series_rc_parallel: the parallel capacitor and the well's capacitance to VSS
.subckt series_rc C0 C1 VSS
cpar C0 C1 0.3p
cwell C1 VSS 50f
.ends series_rc
