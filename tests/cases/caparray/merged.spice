* merged: two units of group B merged into one 10 x 20 um device
.subckt small t a b vss
XA_0 t a cap_cmim w=10u l=10u
XA_1 t a cap_cmim w=10u l=10u
XB_0 t b cap_cmim w=10u l=20u
XB_2 t b cap_cmim w=10u l=10u
XB_3 t b cap_cmim w=10u l=10u
XDUMMY_0 vss vss cap_cmim w=10u l=10u
XDUMMY_1 vss vss cap_cmim w=10u l=10u
.ends
