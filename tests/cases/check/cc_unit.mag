magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< nmos >>
rect 0 0 100 100
<< metal1 >>
rect 0 0 100 100
<< end >>
