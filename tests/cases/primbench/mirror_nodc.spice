* mirror_nodc.spice    Mirror whose input has no DC path
.subckt prim_cmirror IN OUT VB VSS
CIN IN  VSS 1p
XMB XB  IN  VSS VSS sg13_lv_nmos w=4u l=1u ng=4 m=1
XMD OUT VB  XB  VSS sg13_lv_nmos w=4u l=1u ng=4 m=1
.ends prim_cmirror
