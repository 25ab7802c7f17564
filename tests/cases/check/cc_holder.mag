magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
use cc_offset G_0
timestamp 1
transform -1 0 100 0 -1 100
box 0 0 100 100
<< end >>
