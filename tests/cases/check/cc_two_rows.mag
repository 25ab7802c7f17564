magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
use cc_unit DUMMY_0
timestamp 1
transform 1 0 -200 0 1 0
box 0 0 100 100
use cc_unit A_1
timestamp 1
transform 1 0 0 0 1 0
box 0 0 100 100
use cc_unit B_2
timestamp 1
transform 1 0 200 0 1 0
box 0 0 100 100
use cc_unit B_3
timestamp 1
transform 1 0 400 0 1 0
box 0 0 100 100
use cc_unit A_4
timestamp 1
transform 1 0 600 0 1 0
box 0 0 100 100
use cc_unit DUMMY_5
timestamp 1
transform 1 0 800 0 1 0
box 0 0 100 100
use cc_unit DUMMY_6
timestamp 1
transform 1 0 -200 0 1 300
box 0 0 100 100
use cc_unit AC_7
timestamp 1
transform 1 0 0 0 1 300
box 0 0 100 100
use cc_unit BC_8
timestamp 1
transform 1 0 200 0 1 300
box 0 0 100 100
use cc_unit BC_9
timestamp 1
transform 1 0 400 0 1 300
box 0 0 100 100
use cc_unit AC_10
timestamp 1
transform 1 0 600 0 1 300
box 0 0 100 100
use cc_unit DUMMY_11
timestamp 1
transform 1 0 800 0 1 300
box 0 0 100 100
<< end >>
