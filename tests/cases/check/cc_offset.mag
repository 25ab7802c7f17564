magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< nmos >>
rect 10 10 30 30
<< metal1 >>
rect 0 0 100 100
<< end >>
