* slant_iso_dnw_tk as an extraction that lost the deep n-well's port
.subckt slant_iso_dnw_tk SRC RCV VSS
Cw0 RCV VSS 1.6e-14
.ends slant_iso_dnw_tk
