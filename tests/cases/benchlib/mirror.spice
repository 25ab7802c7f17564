* mirror.spice    Cascoded-diode mirror for the loop-break tests
.subckt ota vdd vss o1p o1n
XM2  vbnl cms vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XMC  vbnl vbnc cmx vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XMD  cmx vbnl vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
XNLP sp vbnl vss vss sg13_lv_nmos w=16u
+ l=2u ng=4 m=1
XNLN vss vbnl sn vss sg13_lv_nmos w=16u l=2u ng=4 m=1
XNCP o1p vbnc sp vss sg13_lv_nmos w=16u l=0.5u ng=4 m=1
Cw0 vbnl vss 1e-15
.ends ota
