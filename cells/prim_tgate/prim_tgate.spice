*------------------------------------------------------------------------------
* prim_tgate.spice    Transmission-gate switch test cell
*------------------------------------------------------------------------------
.subckt prim_tgate a b clk clkb vdd vss
XMN a clk  b vss sg13_lv_nmos w=100u l=0.13u ng=20 m=1
XMP a clkb b vdd sg13_lv_pmos w=160u l=0.13u ng=32 m=1
.ends
