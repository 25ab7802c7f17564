magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
rect 0 0 100 100
<< psubdiff >>
rect 0 0 1000 60
<< end >>
