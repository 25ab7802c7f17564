* unit: two groups on one top net and two dummies, every unit its own instance
.subckt small t a b vss
XA_0 t a cap_cmim w=10u l=10u m=1
XA_1 t a cap_cmim
+ w=10u l=10u
XB_0 t b cap_cmim w=10u l=10u
XB_1 t b cap_cmim w=10u l=10u
XB_2 t b cap_cmim l=10u w=10u m=1
XB_3 t b cap_cmim w=1e-05 l=10u
XDUMMY_0 vss vss cap_cmim w=10u l=10u
XDUMMY_1 vss vss cap_cmim w=10u l=10u
Cw0 t vss 1.2e-15
.ends
