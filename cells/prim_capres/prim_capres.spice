* prim_capres: MIM capacitor (10 x 10 um) in series with an rppd resistor
* (w=1u, l=4u): the Miller branch of the OTA
.subckt prim_capres A B
XC1 A X cap_cmim w=10u l=10u m=1
XR1 X B rppd w=1u l=4u m=1
.ends
