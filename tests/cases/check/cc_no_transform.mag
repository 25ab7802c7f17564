magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
use cc_unit A_1
timestamp 1
box 0 0 100 100
use cc_unit B_2
timestamp 1
transform 1 0 400 0 1 0
box 0 0 100 100
<< end >>
