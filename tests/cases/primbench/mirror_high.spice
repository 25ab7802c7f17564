* mirror_high.spice    Mirror of current gain 1.0101
.subckt prim_cmirror IN OUT VB VSS
VSENSE IN  sense 0
RIN    sense VSS 40k
FOUT   OUT VSS VSENSE 1.0101
.ends prim_cmirror
