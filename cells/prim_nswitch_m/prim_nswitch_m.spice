*------------------------------------------------------------------------------
* prim_nswitch_m.spice    Medium NMOS switch with dummies
*------------------------------------------------------------------------------
.subckt prim_nswitch_m a b clk clkb vss
XM  a clk  b vss sg13_lv_nmos w=10u l=0.13u ng=4 m=1
XDA a clkb a vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1
XDB b clkb b vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1
.ends
