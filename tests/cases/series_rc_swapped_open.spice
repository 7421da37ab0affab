* open structure of series_rc_swapped
.subckt series_rc C0 C1 VSS
cwell C0 VSS 50f
.ends series_rc
