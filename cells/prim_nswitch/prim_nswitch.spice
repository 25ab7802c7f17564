*------------------------------------------------------------------------------
* prim_nswitch.spice    NMOS switch test cell with dummies
*------------------------------------------------------------------------------
.subckt prim_nswitch a b clk clkb vss
XM  a clk  b vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1
XDA a clkb a vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1
XDB b clkb b vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1
.ends
