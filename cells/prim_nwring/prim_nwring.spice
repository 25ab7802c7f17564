*------------------------------------------------------------------------------
* prim_nwring.spice    N-well guard ring around one pMOS
*------------------------------------------------------------------------------
.subckt prim_nwring D G S B
XM1 D G S B sg13_lv_pmos w=2u l=0.5u ng=2 m=1
.ends
