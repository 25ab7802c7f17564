v {xschem version=3.4.7 file_version=1.2
*------------------------------------------------------------------------------
* integrator.sch    Fully differential SC integrator, first MASH stage
*------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Ports} -1640 -660 0 0 0.4 0.4 {}
T {Input and reference switches} -640 -780 0 0 0.4 0.4 {}
T {n-wells of xsip, xsin, xs0p and xs0n on vcm} -640 -810 0 0 0.25 0.25 {}
T {Top-plate switches} -640 -180 0 0 0.4 0.4 {}
T {OTA} -60 -140 0 0 0.4 0.4 {}
T {C1 and C2 array} -60 -540 0 0 0.4 0.4 {}
T {Clock generator and decoder} -1200 -420 0 0 0.4 0.4 {}
T {Common-mode feedback} 520 -160 0 0 0.4 0.4 {}
C {iopin.sym} -1600 -600 0 0 {name=p0 lab=vdd}
C {iopin.sym} -1600 -560 0 0 {name=p1 lab=vss}
C {ipin.sym} -1600 -520 0 0 {name=p2 lab=inp}
C {ipin.sym} -1600 -480 0 0 {name=p3 lab=inn}
C {opin.sym} -1600 -440 0 0 {name=p4 lab=outp}
C {opin.sym} -1600 -400 0 0 {name=p5 lab=outn}
C {ipin.sym} -1600 -360 0 0 {name=p6 lab=clk}
C {opin.sym} -1600 -320 0 0 {name=p7 lab=phi1}
C {opin.sym} -1600 -280 0 0 {name=p8 lab=phi2}
C {ipin.sym} -1600 -240 0 0 {name=p9 lab=dacp}
C {ipin.sym} -1600 -200 0 0 {name=p10 lab=dacn}
C {ipin.sym} -1600 -160 0 0 {name=p11 lab=vcm}
C {ipin.sym} -1600 -120 0 0 {name=p12 lab=vcmi}
C {ipin.sym} -1600 -80 0 0 {name=p13 lab=vrefp}
C {ipin.sym} -1600 -40 0 0 {name=p14 lab=vrefn}
C {ipin.sym} -1600 0 0 0 {name=p15 lab=ibias}
C {ota/ota.sym} 0 0 0 0 {name=xota}
C {lab_pin.sym} -20 -100 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l17 lab=vss}
C {lab_pin.sym} -80 -40 0 0 {name=l18 lab=sumn}
C {lab_pin.sym} -80 40 0 0 {name=l19 lab=sump}
C {lab_pin.sym} 100 -20 0 1 {name=l20 lab=outp}
C {lab_pin.sym} 100 20 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 20 100 0 1 {name=l22 lab=ctrl}
C {lab_pin.sym} 20 -100 0 1 {name=l23 lab=ibias}
C {caparray/caparray.sym} 0 -400 0 0 {name=xcap}
C {lab_pin.sym} -30 -300 0 0 {name=l24 lab=sump}
C {lab_pin.sym} 30 -300 0 1 {name=l25 lab=sumn}
C {lab_pin.sym} -50 -300 0 0 {name=l26 lab=t1p}
C {lab_pin.sym} 50 -300 0 1 {name=l27 lab=t1n}
C {lab_pin.sym} -100 -440 0 0 {name=l28 lab=c1p}
C {lab_pin.sym} 100 -440 0 1 {name=l29 lab=c1n}
C {lab_pin.sym} -100 -360 0 0 {name=l30 lab=outp}
C {lab_pin.sym} 100 -360 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 0 -500 0 0 {name=l32 lab=vss}
C {clkgen/clkgen.sym} -1100 0 0 0 {name=xclk}
C {lab_pin.sym} -1100 -360 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -1100 360 0 0 {name=l34 lab=vss}
C {lab_pin.sym} -1200 -40 0 0 {name=l35 lab=clk}
C {lab_pin.sym} -1200 0 0 0 {name=l36 lab=dacp}
C {lab_pin.sym} -1200 40 0 0 {name=l37 lab=dacn}
C {lab_pin.sym} -1000 -300 0 1 {name=l38 lab=p1}
C {lab_pin.sym} -1000 -260 0 1 {name=l39 lab=p1b}
C {lab_pin.sym} -1000 -220 0 1 {name=l40 lab=p1e}
C {lab_pin.sym} -1000 -180 0 1 {name=l41 lab=p1eb}
C {lab_pin.sym} -1000 -140 0 1 {name=l42 lab=p2}
C {lab_pin.sym} -1000 -100 0 1 {name=l43 lab=p2b}
C {lab_pin.sym} -1000 -60 0 1 {name=l44 lab=p2e}
C {lab_pin.sym} -1000 -20 0 1 {name=l45 lab=p2eb}
C {lab_pin.sym} -1000 20 0 1 {name=l46 lab=rp}
C {lab_pin.sym} -1000 60 0 1 {name=l47 lab=rpb}
C {lab_pin.sym} -1000 100 0 1 {name=l48 lab=rm}
C {lab_pin.sym} -1000 140 0 1 {name=l49 lab=rmb}
C {lab_pin.sym} -1000 180 0 1 {name=l50 lab=r0}
C {lab_pin.sym} -1000 220 0 1 {name=l51 lab=r0b}
C {lab_pin.sym} -1000 260 0 1 {name=l52 lab=phi1}
C {lab_pin.sym} -1000 300 0 1 {name=l53 lab=phi2}
C {cmfb/cmfb.sym} 600 0 0 0 {name=xcmfb}
C {lab_pin.sym} 600 -120 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 600 140 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 500 -80 0 0 {name=l56 lab=outp}
C {lab_pin.sym} 500 -40 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 700 -80 0 1 {name=l58 lab=ctrl}
C {lab_pin.sym} 500 0 0 0 {name=l59 lab=vcm}
C {lab_pin.sym} 500 40 0 0 {name=l60 lab=ibias}
C {lab_pin.sym} 700 -20 0 1 {name=l61 lab=p1}
C {lab_pin.sym} 700 20 0 1 {name=l62 lab=p1b}
C {lab_pin.sym} 700 60 0 1 {name=l63 lab=p2}
C {lab_pin.sym} 700 100 0 1 {name=l64 lab=p2b}
C {lab_pin.sym} 700 -40 0 1 {name=l65 lab=vbcm}
C {prim_tgate/prim_tgate.sym} -600 -700 0 0 {name=xsip}
C {lab_pin.sym} -640 -700 0 0 {name=l66 lab=inp}
C {lab_pin.sym} -560 -700 0 1 {name=l67 lab=c1p}
C {lab_pin.sym} -600 -740 0 0 {name=l68 lab=p1}
C {lab_pin.sym} -600 -660 0 0 {name=l69 lab=p1b}
C {lab_pin.sym} -610 -740 0 0 {name=l70 lab=vcm}
C {lab_pin.sym} -590 -660 0 1 {name=l71 lab=vss}
C {prim_tgate/prim_tgate.sym} -350 -700 0 0 {name=xsin}
C {lab_pin.sym} -390 -700 0 0 {name=l72 lab=inn}
C {lab_pin.sym} -310 -700 0 1 {name=l73 lab=c1n}
C {lab_pin.sym} -350 -740 0 0 {name=l74 lab=p1}
C {lab_pin.sym} -350 -660 0 0 {name=l75 lab=p1b}
C {lab_pin.sym} -360 -740 0 0 {name=l76 lab=vcm}
C {lab_pin.sym} -340 -660 0 1 {name=l77 lab=vss}
C {prim_tgate/prim_tgate.sym} -600 -550 0 0 {name=xs0p}
C {lab_pin.sym} -640 -550 0 0 {name=l78 lab=c1p}
C {lab_pin.sym} -560 -550 0 1 {name=l79 lab=vcm}
C {lab_pin.sym} -600 -590 0 0 {name=l80 lab=r0}
C {lab_pin.sym} -600 -510 0 0 {name=l81 lab=r0b}
C {lab_pin.sym} -610 -590 0 0 {name=l82 lab=vcm}
C {lab_pin.sym} -590 -510 0 1 {name=l83 lab=vss}
C {prim_tgate/prim_tgate.sym} -350 -550 0 0 {name=xs0n}
C {lab_pin.sym} -390 -550 0 0 {name=l84 lab=c1n}
C {lab_pin.sym} -310 -550 0 1 {name=l85 lab=vcm}
C {lab_pin.sym} -350 -590 0 0 {name=l86 lab=r0}
C {lab_pin.sym} -350 -510 0 0 {name=l87 lab=r0b}
C {lab_pin.sym} -360 -590 0 0 {name=l88 lab=vcm}
C {lab_pin.sym} -340 -510 0 1 {name=l89 lab=vss}
C {prim_tgate/prim_tgate.sym} -600 -400 0 0 {name=xspp}
C {lab_pin.sym} -640 -400 0 0 {name=l90 lab=c1p}
C {lab_pin.sym} -560 -400 0 1 {name=l91 lab=vrefp}
C {lab_pin.sym} -600 -440 0 0 {name=l92 lab=rp}
C {lab_pin.sym} -600 -360 0 0 {name=l93 lab=rpb}
C {lab_pin.sym} -610 -440 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} -590 -360 0 1 {name=l95 lab=vss}
C {prim_tgate/prim_tgate.sym} -350 -400 0 0 {name=xspn}
C {lab_pin.sym} -390 -400 0 0 {name=l96 lab=c1n}
C {lab_pin.sym} -310 -400 0 1 {name=l97 lab=vrefn}
C {lab_pin.sym} -350 -440 0 0 {name=l98 lab=rp}
C {lab_pin.sym} -350 -360 0 0 {name=l99 lab=rpb}
C {lab_pin.sym} -360 -440 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} -340 -360 0 1 {name=l101 lab=vss}
C {prim_tgate/prim_tgate.sym} -600 -250 0 0 {name=xsmp}
C {lab_pin.sym} -640 -250 0 0 {name=l102 lab=c1p}
C {lab_pin.sym} -560 -250 0 1 {name=l103 lab=vrefn}
C {lab_pin.sym} -600 -290 0 0 {name=l104 lab=rm}
C {lab_pin.sym} -600 -210 0 0 {name=l105 lab=rmb}
C {lab_pin.sym} -610 -290 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} -590 -210 0 1 {name=l107 lab=vss}
C {prim_tgate/prim_tgate.sym} -350 -250 0 0 {name=xsmn}
C {lab_pin.sym} -390 -250 0 0 {name=l108 lab=c1n}
C {lab_pin.sym} -310 -250 0 1 {name=l109 lab=vrefp}
C {lab_pin.sym} -350 -290 0 0 {name=l110 lab=rm}
C {lab_pin.sym} -350 -210 0 0 {name=l111 lab=rmb}
C {lab_pin.sym} -360 -290 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} -340 -210 0 1 {name=l113 lab=vss}
C {prim_nswitch_s/prim_nswitch_s.sym} -600 -100 0 0 {name=xt1p}
C {lab_pin.sym} -640 -100 0 0 {name=l114 lab=t1p}
C {lab_pin.sym} -560 -100 0 1 {name=l115 lab=vcmi}
C {lab_pin.sym} -600 -140 0 0 {name=l116 lab=p1e}
C {lab_pin.sym} -610 -60 0 0 {name=l117 lab=p1eb}
C {lab_pin.sym} -590 -60 0 1 {name=l118 lab=vss}
C {prim_nswitch_s/prim_nswitch_s.sym} -350 -100 0 0 {name=xt1n}
C {lab_pin.sym} -390 -100 0 0 {name=l119 lab=t1n}
C {lab_pin.sym} -310 -100 0 1 {name=l120 lab=vcmi}
C {lab_pin.sym} -350 -140 0 0 {name=l121 lab=p1e}
C {lab_pin.sym} -360 -60 0 0 {name=l122 lab=p1eb}
C {lab_pin.sym} -340 -60 0 1 {name=l123 lab=vss}
C {prim_nswitch_m/prim_nswitch_m.sym} -600 50 0 0 {name=xt2p}
C {lab_pin.sym} -640 50 0 0 {name=l124 lab=t1p}
C {lab_pin.sym} -560 50 0 1 {name=l125 lab=sump}
C {lab_pin.sym} -600 10 0 0 {name=l126 lab=p2e}
C {lab_pin.sym} -610 90 0 0 {name=l127 lab=p2eb}
C {lab_pin.sym} -590 90 0 1 {name=l128 lab=vss}
C {prim_nswitch_m/prim_nswitch_m.sym} -350 50 0 0 {name=xt2n}
C {lab_pin.sym} -390 50 0 0 {name=l129 lab=t1n}
C {lab_pin.sym} -310 50 0 1 {name=l130 lab=sumn}
C {lab_pin.sym} -350 10 0 0 {name=l131 lab=p2e}
C {lab_pin.sym} -360 90 0 0 {name=l132 lab=p2eb}
C {lab_pin.sym} -340 90 0 1 {name=l133 lab=vss}
