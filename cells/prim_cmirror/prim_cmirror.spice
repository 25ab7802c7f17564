*------------------------------------------------------------------------------
* prim_cmirror.spice    1:1 NMOS cascode current mirror
*------------------------------------------------------------------------------
.subckt prim_cmirror IN OUT VB VSS
* Each device is two layout units of two 1 um fingers
XMA XA IN VSS VSS sg13_lv_nmos w=4u l=1u ng=4 m=1
XMB XB IN VSS VSS sg13_lv_nmos w=4u l=1u ng=4 m=1
XMC IN VB XA VSS sg13_lv_nmos w=4u l=1u ng=4 m=1
XMD OUT VB XB VSS sg13_lv_nmos w=4u l=1u ng=4 m=1
.ends
