magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
use cc_big A_0
timestamp 1
transform 1 0 0 0 1 0
box 0 0 200 200
use cc_big A_1
timestamp 1
transform 1 0 1000 0 1 0
box 0 0 200 200
use cc_unit B_0
timestamp 1
transform 1 0 300 0 1 0
box 0 0 100 100
use cc_unit B_1
timestamp 1
transform 1 0 300 0 1 100
box 0 0 100 100
use cc_unit B_2
timestamp 1
transform 1 0 800 0 1 0
box 0 0 100 100
use cc_unit B_3
timestamp 1
transform 1 0 800 0 1 100
box 0 0 100 100
use cc_unit C_0
timestamp 1
transform 1 0 550 0 1 300
box 0 0 100 100
use cc_unit C_1
timestamp 1
transform 1 0 550 0 1 -194
box 0 0 100 100
<< end >>
