v {xschem version=3.4.7 file_version=1.2
*------------------------------------------------------------------------------
* ota.sch    Folded-cascode Miller OTA with common-mode feedback
*------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Bias} 100 -700 0 0 0.4 0.4 {}
T {First stage} 1000 -700 0 0 0.4 0.4 {}
T {Common-mode feedback} 1940 -700 0 0 0.4 0.4 {}
T {Second stage} 2500 -700 0 0 0.4 0.4 {}
N 100 -30 120 -30 {}
N 260 -30 280 -30 {}
N 460 -30 480 -30 {}
N 640 -30 660 -30 {}
N 820 -30 840 -30 {}
N 240 -530 260 -530 {}
N 440 -530 460 -530 {}
N 640 -530 660 -530 {}
N 820 -530 840 -530 {}
N 160 -30 190 -30 {}
N 190 -30 220 -30 {}
N 190 -80 190 -30 {}
N 120 -80 190 -80 {}
N 120 -80 120 -60 {}
N 120 -120 120 -80 {}
N 60 -120 120 -120 {}
N 400 -30 420 -30 {}
N 300 -530 330 -530 {}
N 330 -530 330 -470 {}
N 260 -470 330 -470 {}
N 260 -500 260 -470 {}
N 260 -470 260 -300 {}
N 260 -300 260 -60 {}
N 260 -300 300 -300 {}
N 580 -530 600 -530 {}
N 760 -530 780 -530 {}
N 500 -530 520 -530 {}
N 520 -530 520 -470 {}
N 460 -470 520 -470 {}
N 460 -500 460 -470 {}
N 460 -470 460 -300 {}
N 460 -300 460 -60 {}
N 460 -300 500 -300 {}
N 640 -500 640 -250 {}
N 640 -250 640 -100 {}
N 640 -100 640 -60 {}
N 580 -30 600 -30 {}
N 580 -100 580 -30 {}
N 580 -100 640 -100 {}
N 640 -250 680 -250 {}
N 820 -500 820 -200 {}
N 820 -200 820 -100 {}
N 820 -100 820 -60 {}
N 760 -30 780 -30 {}
N 760 -100 760 -30 {}
N 760 -100 820 -100 {}
N 820 -200 860 -200 {}
N 1410 -530 1430 -530 {}
N 1280 -400 1300 -400 {}
N 1520 -400 1540 -400 {}
N 1060 -530 1080 -530 {}
N 1060 -400 1080 -400 {}
N 1740 -530 1760 -530 {}
N 1740 -400 1760 -400 {}
N 1060 -200 1080 -200 {}
N 1060 -30 1080 -30 {}
N 1740 -200 1760 -200 {}
N 1740 -30 1760 -30 {}
N 1350 -530 1370 -530 {}
N 1000 -530 1020 -530 {}
N 1800 -530 1820 -530 {}
N 1000 -400 1020 -400 {}
N 1800 -400 1820 -400 {}
N 1000 -200 1020 -200 {}
N 1800 -200 1820 -200 {}
N 1000 -30 1020 -30 {}
N 1800 -30 1820 -30 {}
N 1410 -500 1410 -460 {}
N 1280 -460 1410 -460 {}
N 1410 -460 1540 -460 {}
N 1280 -460 1280 -430 {}
N 1540 -460 1540 -430 {}
N 1220 -400 1240 -400 {}
N 1580 -400 1600 -400 {}
N 1060 -500 1060 -430 {}
N 1760 -500 1760 -430 {}
N 1060 -370 1060 -300 {}
N 1060 -300 1060 -230 {}
N 1060 -300 1100 -300 {}
N 1060 -170 1060 -110 {}
N 1060 -110 1060 -60 {}
N 1280 -370 1280 -110 {}
N 1060 -110 1280 -110 {}
N 1760 -370 1760 -300 {}
N 1760 -300 1760 -230 {}
N 1720 -300 1760 -300 {}
N 1760 -170 1760 -110 {}
N 1760 -110 1760 -60 {}
N 1540 -370 1540 -110 {}
N 1540 -110 1760 -110 {}
N 2000 -530 2020 -530 {}
N 2200 -530 2220 -530 {}
N 2420 -530 2440 -530 {}
N 2090 -30 2110 -30 {}
N 2420 -30 2440 -30 {}
N 1940 -530 1960 -530 {}
N 2260 -530 2280 -530 {}
N 2000 -500 2000 -470 {}
N 2000 -470 2110 -470 {}
N 2110 -470 2220 -470 {}
N 2220 -500 2220 -470 {}
N 2110 -470 2110 -90 {}
N 2110 -90 2110 -60 {}
N 2150 -30 2180 -30 {}
N 2180 -30 2380 -30 {}
N 2180 -90 2180 -30 {}
N 2110 -90 2180 -90 {}
N 2360 -530 2380 -530 {}
N 2360 -530 2360 -470 {}
N 2360 -470 2420 -470 {}
N 2420 -500 2420 -470 {}
N 2420 -470 2420 -300 {}
N 2420 -300 2420 -60 {}
N 2420 -300 2460 -300 {}
N 2660 -530 2680 -530 {}
N 2660 -30 2680 -30 {}
N 2600 -530 2620 -530 {}
N 2660 -500 2660 -280 {}
N 2660 -280 2660 -220 {}
N 2660 -220 2660 -60 {}
N 2660 -280 2720 -280 {}
N 2540 -350 2540 -310 {}
N 2540 -250 2540 -220 {}
N 2540 -220 2660 -220 {}
N 2540 -430 2540 -410 {}
N 2500 -430 2540 -430 {}
N 2960 -530 2980 -530 {}
N 2960 -30 2980 -30 {}
N 2900 -530 2920 -530 {}
N 2960 -500 2960 -280 {}
N 2960 -280 2960 -220 {}
N 2960 -220 2960 -60 {}
N 2960 -280 3020 -280 {}
N 2840 -350 2840 -310 {}
N 2840 -250 2840 -220 {}
N 2840 -220 2960 -220 {}
N 2840 -430 2840 -410 {}
N 2800 -430 2840 -430 {}
N 2600 -30 2620 -30 {}
N 2900 -30 2920 -30 {}
N 40 -560 2960 -560 {}
N 40 0 2960 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -30 0 1 {name=XB1
l="tcleval([ota::size XB1 l]u)"
w="tcleval([ota::size XB1 w]u)"
ng="tcleval([ota::size XB1 nf])"
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -30 0 0 {name=XB2
l="tcleval([ota::size XB2 l]u)"
w="tcleval([ota::size XB2 w]u)"
ng="tcleval([ota::size XB2 nf])"
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -530 0 1 {name=XB3
l="tcleval([ota::size XB3 l]u)"
w="tcleval([ota::size XB3 w]u)"
ng="tcleval([ota::size XB3 nf])"
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -30 0 0 {name=XB4
l="tcleval([ota::size XB4 l]u)"
w="tcleval([ota::size XB4 w]u)"
ng="tcleval([ota::size XB4 nf])"
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -530 0 1 {name=XB5
l="tcleval([ota::size XB5 l]u)"
w="tcleval([ota::size XB5 w]u)"
ng="tcleval([ota::size XB5 nf])"
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -530 0 0 {name=XB6
l="tcleval([ota::size XB6 l]u)"
w="tcleval([ota::size XB6 w]u)"
ng="tcleval([ota::size XB6 nf])"
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -30 0 0 {name=XB7
l="tcleval([ota::size XB7 l]u)"
w="tcleval([ota::size XB7 w]u)"
ng="tcleval([ota::size XB7 nf])"
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -530 0 0 {name=XB9
l="tcleval([ota::size XB9 l]u)"
w="tcleval([ota::size XB9 w]u)"
ng="tcleval([ota::size XB9 nf])"
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -30 0 0 {name=XB8
l="tcleval([ota::size XB8 l]u)"
w="tcleval([ota::size XB8 w]u)"
ng="tcleval([ota::size XB8 nf])"
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {lab_pin.sym} 100 -30 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -30 2 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 -30 2 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -30 2 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 -530 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -530 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 -530 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 -530 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {ipin.sym} 60 -120 0 0 {name=p10 lab=ibias}
C {lab_pin.sym} 400 -30 0 0 {name=l11 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 300 -300 2 0 {name=l12 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 -530 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 760 -530 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 500 -300 2 0 {name=l15 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 680 -250 2 0 {name=l16 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 860 -200 2 0 {name=l17 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1390 -530 0 0 {name=XT
l="tcleval([ota::size XT l]u)"
w="tcleval([ota::size XT w]u)"
ng="tcleval([ota::size XT nf])"
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -400 0 0 {name=XIP
l="tcleval([ota::size XIP l]u)"
w="tcleval([ota::size XIP w]u)"
ng="tcleval([ota::size XIP nf])"
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -400 0 1 {name=XIN
l="tcleval([ota::size XIN l]u)"
w="tcleval([ota::size XIN w]u)"
ng="tcleval([ota::size XIN nf])"
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -530 0 0 {name=XPSP
l="tcleval([ota::size XPSP l]u)"
w="tcleval([ota::size XPSP w]u)"
ng="tcleval([ota::size XPSP nf])"
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -400 0 0 {name=XPCP
l="tcleval([ota::size XPCP l]u)"
w="tcleval([ota::size XPCP w]u)"
ng="tcleval([ota::size XPCP nf])"
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -200 0 0 {name=XNCP
l="tcleval([ota::size XNCP l]u)"
w="tcleval([ota::size XNCP w]u)"
ng="tcleval([ota::size XNCP nf])"
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -30 0 0 {name=XKP
l="tcleval([ota::size XKP l]u)"
w="tcleval([ota::size XKP w]u)"
ng="tcleval([ota::size XKP nf])"
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -530 0 1 {name=XPSN
l="tcleval([ota::size XPSN l]u)"
w="tcleval([ota::size XPSN w]u)"
ng="tcleval([ota::size XPSN nf])"
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -400 0 1 {name=XPCN
l="tcleval([ota::size XPCN l]u)"
w="tcleval([ota::size XPCN w]u)"
ng="tcleval([ota::size XPCN nf])"
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -200 0 1 {name=XNCN
l="tcleval([ota::size XNCN l]u)"
w="tcleval([ota::size XNCN w]u)"
ng="tcleval([ota::size XNCN nf])"
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -30 0 1 {name=XKN
l="tcleval([ota::size XKN l]u)"
w="tcleval([ota::size XKN w]u)"
ng="tcleval([ota::size XKN nf])"
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {lab_pin.sym} 1430 -530 2 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -400 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -400 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -530 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -400 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 -530 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 -400 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -200 2 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 -30 2 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 -200 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 -30 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1350 -530 0 0 {name=l29 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1000 -530 0 0 {name=l30 sig_type=std_logic lab=vcm1}
C {lab_pin.sym} 1820 -530 2 0 {name=l31 sig_type=std_logic lab=vcm1}
C {lab_pin.sym} 1000 -400 0 0 {name=l32 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1820 -400 2 0 {name=l33 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1000 -200 0 0 {name=l34 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1820 -200 2 0 {name=l35 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1000 -30 0 0 {name=l36 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 -30 2 0 {name=l37 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 1410 -480 0 1 {name=l38 sig_type=std_logic lab=tail}
C {ipin.sym} 1220 -400 0 0 {name=p39 lab=inp}
C {ipin.sym} 1600 -400 2 0 {name=p40 lab=inn}
C {lab_wire.sym} 1060 -470 0 0 {name=l41 sig_type=std_logic lab=pp}
C {lab_wire.sym} 1760 -470 0 1 {name=l42 sig_type=std_logic lab=pn}
C {lab_pin.sym} 1100 -300 2 0 {name=l43 sig_type=std_logic lab=o1p}
C {lab_wire.sym} 1280 -140 0 0 {name=l44 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1720 -300 0 0 {name=l45 sig_type=std_logic lab=o1n}
C {lab_wire.sym} 1540 -140 0 1 {name=l46 sig_type=std_logic lab=fn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -530 0 0 {name=XSP
l="tcleval([ota::size XSP l]u)"
w="tcleval([ota::size XSP w]u)"
ng="tcleval([ota::size XSP nf])"
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -530 0 1 {name=XSN
l="tcleval([ota::size XSN l]u)"
w="tcleval([ota::size XSN w]u)"
ng="tcleval([ota::size XSN nf])"
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2130 -30 0 1 {name=XMA
l="tcleval([ota::size XMA l]u)"
w="tcleval([ota::size XMA w]u)"
ng="tcleval([ota::size XMA nf])"
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -30 0 0 {name=XMB
l="tcleval([ota::size XMB l]u)"
w="tcleval([ota::size XMB w]u)"
ng="tcleval([ota::size XMB nf])"
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -530 0 0 {name=XMP
l="tcleval([ota::size XMP l]u)"
w="tcleval([ota::size XMP w]u)"
ng="tcleval([ota::size XMP nf])"
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {lab_pin.sym} 2020 -530 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 -530 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2440 -530 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2090 -30 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 -30 2 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 -530 0 0 {name=l52 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 2280 -530 2 0 {name=l53 sig_type=std_logic lab=o1n}
C {lab_wire.sym} 2110 -300 0 0 {name=l54 sig_type=std_logic lab=cma}
C {lab_pin.sym} 2460 -300 2 0 {name=l55 sig_type=std_logic lab=vcm1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -530 0 0 {name=X2P
l="tcleval([ota::size X2P l]u)"
w="tcleval([ota::size X2P w]u)"
ng="tcleval([ota::size X2P nf])"
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 -30 0 0 {name=X3P
l="tcleval([ota::size X3P l]u)"
w="tcleval([ota::size X3P w]u)"
ng="tcleval([ota::size X3P nf])"
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {sg13g2_pr/cap_cmim.sym} 2540 -380 0 0 {name=XCCP
model=cap_cmim
w="tcleval([ota::size XCCP w]e-6)"
l="tcleval([ota::size XCCP l]e-6)"
m=1
spiceprefix=""
}
C {sg13g2_pr/rppd.sym} 2540 -280 0 0 {name=XRZP
w="tcleval([ota::size XRZP w]u)"
l="tcleval([ota::size XRZP l]u)"
model=rppd
body=vss
spiceprefix=""
b=0
m=1
}
C {lab_pin.sym} 2680 -530 2 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 -30 2 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 -530 0 0 {name=l58 sig_type=std_logic lab=o1p}
C {opin.sym} 2720 -280 0 0 {name=p59 lab=outp}
C {lab_wire.sym} 2540 -330 0 0 {name=l60 sig_type=std_logic lab=zp}
C {lab_pin.sym} 2500 -430 0 0 {name=l61 sig_type=std_logic lab=o1p}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 -530 0 0 {name=X2N
l="tcleval([ota::size X2N l]u)"
w="tcleval([ota::size X2N w]u)"
ng="tcleval([ota::size X2N nf])"
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 -30 0 0 {name=X3N
l="tcleval([ota::size X3N l]u)"
w="tcleval([ota::size X3N w]u)"
ng="tcleval([ota::size X3N nf])"
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {sg13g2_pr/cap_cmim.sym} 2840 -380 0 0 {name=XCCN
model=cap_cmim
w="tcleval([ota::size XCCN w]e-6)"
l="tcleval([ota::size XCCN l]e-6)"
m=1
spiceprefix=""
}
C {sg13g2_pr/rppd.sym} 2840 -280 0 0 {name=XRZN
w="tcleval([ota::size XRZN w]u)"
l="tcleval([ota::size XRZN l]u)"
model=rppd
body=vss
spiceprefix=""
b=0
m=1
}
C {lab_pin.sym} 2980 -530 2 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -30 2 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 -530 0 0 {name=l64 sig_type=std_logic lab=o1n}
C {opin.sym} 3020 -280 0 0 {name=p65 lab=outn}
C {lab_wire.sym} 2840 -330 0 0 {name=l66 sig_type=std_logic lab=zn}
C {lab_pin.sym} 2800 -430 0 0 {name=l67 sig_type=std_logic lab=o1n}
C {ipin.sym} 2600 -30 0 0 {name=p68 lab=ctrl}
C {lab_pin.sym} 2900 -30 0 0 {name=l69 sig_type=std_logic lab=ctrl}
C {iopin.sym} 40 -560 2 0 {name=p70 lab=vdd}
C {iopin.sym} 40 0 2 0 {name=p71 lab=vss}
