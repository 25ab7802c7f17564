magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< nmos >>
rect 40 0 60 100
<< ndiff >>
rect 0 0 40 100
rect 60 0 100 100
<< metal1 >>
rect 0 100 100 140
<< end >>
