magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
use cc_gate A_1
timestamp 1
transform 1 0 0 0 1 0
box 0 0 100 140
use cc_gate B_2
timestamp 1
transform 1 0 400 0 -1 100
box 0 0 100 140
use cc_gate B_3
timestamp 1
transform 1 0 600 0 -1 100
box 0 0 100 140
use cc_gate A_4
timestamp 1
transform 1 0 1000 0 1 0
box 0 0 100 140
<< end >>
