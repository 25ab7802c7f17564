magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
use cc_offset A_1
timestamp 1
transform 1 0 0 0 1 0
box 0 0 100 100
use cc_offset B_2
timestamp 1
transform 0 -1 500 1 0 0
box 0 0 100 100
use cc_offset B_3
timestamp 1
transform 0 -1 700 1 0 0
box 0 0 100 100
use cc_offset A_4
timestamp 1
transform 1 0 1000 0 1 0
box 0 0 100 100
<< end >>
