v {xschem version=3.4.7 file_version=1.2
*------------------------------------------------------------------------------
* ota.sym    Two-stage Miller OTA symbol
*------------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 30 -80 {}
L 4 30 -80 80 -30 {}
L 4 80 -30 80 30 {}
L 4 30 80 80 30 {}
L 4 -60 80 30 80 {}
L 4 -60 -80 -60 80 {}
L 4 -20 -100 -20 -80 {}
L 4 -20 80 -20 100 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 20 80 20 100 {}
L 4 20 -100 20 -80 {}
B 5 -22.5 -102.5 -17.5 -97.5 {name=vdd dir=inout}
B 5 -22.5 97.5 -17.5 102.5 {name=vss dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=inn dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
B 5 17.5 97.5 22.5 102.5 {name=ctrl dir=in}
B 5 17.5 -102.5 22.5 -97.5 {name=ibias dir=in}
T {@symname} -40 -15 0 0 0.3 0.3 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
T {vdd} -20 -75 0 1 0.15 0.15 {layer=7}
T {ibias} 20 -75 0 0 0.15 0.15 {layer=7}
T {vss} -20 65 0 1 0.15 0.15 {layer=7}
T {ctrl} 20 65 0 0 0.15 0.15 {layer=7}
T {inp} -55 -47.5 0 0 0.15 0.15 {layer=7}
T {inn} -55 32.5 0 0 0.15 0.15 {layer=7}
T {outp} 75 -27.5 0 1 0.15 0.15 {layer=7}
T {outn} 75 12.5 0 1 0.15 0.15 {layer=7}
