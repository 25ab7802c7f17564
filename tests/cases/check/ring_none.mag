magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< nmos >>
rect 480 300 520 500
<< ndiff >>
rect 300 300 480 500
rect 520 300 700 500
<< end >>
