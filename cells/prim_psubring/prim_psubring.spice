*------------------------------------------------------------------------------
* prim_psubring.spice    Substrate guard ring around one nMOS
*------------------------------------------------------------------------------
.subckt prim_psubring D G S B
XM1 D G S B sg13_lv_nmos w=2u l=0.5u ng=2 m=1
.ends
