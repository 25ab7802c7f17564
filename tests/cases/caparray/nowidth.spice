* nowidth: a unit without w
.subckt small t a b vss
XA_0 t a cap_cmim w=10u l=10u
XA_1 t a cap_cmim l=10u
XB_0 t b cap_cmim w=10u l=10u
XB_1 t b cap_cmim w=10u l=10u
XB_2 t b cap_cmim w=10u l=10u
XB_3 t b cap_cmim w=10u l=10u
XDUMMY_0 vss vss cap_cmim w=10u l=10u
XDUMMY_1 vss vss cap_cmim w=10u l=10u
.ends
