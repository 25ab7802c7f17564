*------------------------------------------------------------------------------
* prim_capres.spice    Miller branch, MIM capacitor in series with rppd
*------------------------------------------------------------------------------
.subckt prim_capres A B
XC1 A X cap_cmim w=10u l=10u m=1
XR1 X B rppd w=1u l=4u m=1
.ends
