magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< psubdiff >>
rect 0 0 1000 60
rect 0 740 1000 800
rect 0 60 60 740
rect 940 60 1000 740
<< psubdiffcont >>
rect 100 20 900 40
rect 100 760 900 780
<< metal1 >>
rect 10 750 990 790
rect 10 50 50 750
rect 10 10 990 50
rect 950 50 990 380
rect 950 420 990 750
<< nmos >>
rect 480 300 520 500
<< ndiff >>
rect 300 300 480 500
rect 520 300 700 500
<< end >>
