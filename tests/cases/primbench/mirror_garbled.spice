* mirror_garbled.spice    Mirror with a MOS card cut short
.subckt prim_cmirror IN OUT VB VSS
XMA XA  IN  VSS VSS sg13_lv_nmos w=4u l=1u ng=4 m=1
XMB XB  IN  VSS VSS sg13_lv_nmos w=4u l=1u ng=4 m=1
XMC IN  VB  XA
XMD OUT VB  XB  VSS sg13_lv_nmos w=4u l=1u ng=4 m=1
.ends prim_cmirror
