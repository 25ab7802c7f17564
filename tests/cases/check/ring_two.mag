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
rect 950 50 990 750
<< nmos >>
rect 480 300 520 500
<< ndiff >>
rect 300 300 480 500
rect 520 300 700 500
<< nwell >>
rect 1340 -60 2460 860
<< nsubdiff >>
rect 1400 0 2400 60
rect 1400 740 2400 800
rect 1400 60 1460 740
rect 2340 60 2400 740
<< nsubdiffcont >>
rect 1500 20 2300 40
rect 1500 760 2300 780
<< metal1 >>
rect 1410 750 2390 790
rect 1410 50 1450 750
rect 1410 10 2390 50
rect 2350 50 2390 750
<< pmos >>
rect 1880 300 1920 500
<< pdiff >>
rect 1700 300 1880 500
rect 1920 300 2100 500
<< end >>
