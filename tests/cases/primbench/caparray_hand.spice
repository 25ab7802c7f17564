* caparray_hand.spice    Ideal capacitor array of known values
.subckt caparray sump sumn c1p c1n c2p c2n vss
C1P  sump c1p  909.6f
C2P  sump c2p  1819.2f
C1N  sumn c1n  910.5f
C2N  sumn c2n  1818.4f
* wiring that the readings must take in
CW1  c2p  sump 0.8f
* wiring that they must leave out
CW2  c1p  sumn 0.5f
CW3  c2n  sump 0.7f
CS1  sump vss  120f
CS2  sumn vss  130f
CB1  c1p  vss  300f
CB2  c2n  vss  600f
.ends caparray
