magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< nmos >>
rect 180 0 220 200
<< ndiff >>
rect 0 0 180 200
rect 220 0 400 200
<< end >>
