* prim_diffpair: PMOS common-centroid differential pair (ABBA, 2 units of
* 2 fingers each side, w=2u per finger), dummies tied to the well B
.subckt prim_diffpair DA DB GA GB S B
XMA DA GA S B sg13_lv_pmos w=8u l=0.5u ng=4 m=1
XMB DB GB S B sg13_lv_pmos w=8u l=0.5u ng=4 m=1
.ends
