* prim_cmirror: NMOS cascode current mirror, 1:1, each device 2 units of
* 2 fingers (w=1u per finger, l=1u); bottom gates tied to IN
.subckt prim_cmirror IN OUT VB VSS
XMA XA IN VSS VSS sg13_lv_nmos w=4u l=1u ng=4 m=1
XMB XB IN VSS VSS sg13_lv_nmos w=4u l=1u ng=4 m=1
XMC IN VB XA VSS sg13_lv_nmos w=4u l=1u ng=4 m=1
XMD OUT VB XB VSS sg13_lv_nmos w=4u l=1u ng=4 m=1
.ends
