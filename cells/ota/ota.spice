* ota.spice    OTA reference netlist (sizes as in sizes.tcl)
.subckt ota vdd vss inp inn outp outn ctrl ibias
XB1  ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XB2  vbp ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XB3  vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XB4  vbpc vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XRB  vbpc vss vss rppd w=0.5u l=20u m=1 b=0
XB6  vbnc vbp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XB7  vbnc vbnc vss vss sg13_lv_nmos w=1u l=6u ng=1 m=1
XT   tail vbp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=12 m=1
XIP  dp inp tail vdd sg13_lv_pmos w=24u l=0.25u ng=6 m=1
XIN  dn inn tail vdd sg13_lv_pmos w=24u l=0.25u ng=6 m=1
XCP  o1p vbpc dp vdd sg13_lv_pmos w=24u l=0.25u ng=6 m=1
XCN  o1n vbpc dn vdd sg13_lv_pmos w=24u l=0.25u ng=6 m=1
XNCP o1p vbnc sp vss sg13_lv_nmos w=16u l=0.5u ng=4 m=1
XNCN o1n vbnc sn vss sg13_lv_nmos w=16u l=0.5u ng=4 m=1
XNLP sp vbnl vss vss sg13_lv_nmos w=16u l=2u ng=4 m=1
XNLN sn vbnl vss vss sg13_lv_nmos w=16u l=2u ng=4 m=1
XSP  cms o1p vss vss sg13_lv_nmos w=1u l=0.25u ng=1 m=1
XSN  cms o1n vss vss sg13_lv_nmos w=1u l=0.25u ng=1 m=1
XM1  cms cms vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XM2  vbnl cms vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XMC  vbnl vbnc cmx vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XMD  cmx vbnl vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
X2P  outp o1p vss vss sg13_lv_nmos w=72u l=0.25u ng=18 m=1
X2N  outn o1n vss vss sg13_lv_nmos w=72u l=0.25u ng=18 m=1
X3P  outp ctrl vdd vdd sg13_lv_pmos w=144u l=0.6u ng=36 m=1
X3N  outn ctrl vdd vdd sg13_lv_pmos w=144u l=0.6u ng=36 m=1
XCCP o1p zp cap_cmim w=12u l=12u m=1
XCCN o1n zn cap_cmim w=12u l=12u m=1
XRZP zp outp vss rppd w=1u l=5u m=1 b=0
XRZN zn outn vss rppd w=1u l=5u m=1 b=0
.ends
