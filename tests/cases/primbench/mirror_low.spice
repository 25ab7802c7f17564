* mirror_high.spice    Mirror of current gain 0.9899
.subckt prim_cmirror IN OUT VB VSS
VSENSE IN  sense 0
RIN    sense VSS 40k
FOUT   OUT VSS VSENSE 0.9899
.ends prim_cmirror
