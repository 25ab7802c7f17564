* prim_nwring: n-well guard ring (B) around one pMOS of 2 fingers
.subckt prim_nwring D G S B
XM1 D G S B sg13_lv_pmos w=2u l=0.5u ng=2 m=1
.ends
