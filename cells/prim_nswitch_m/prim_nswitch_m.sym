v {xschem version=3.4.7 file_version=1.2
*------------------------------------------------------------------------------
* prim_nswitch_m.sym    Medium NMOS switch with dummies symbol
*------------------------------------------------------------------------------
}
G {}
K {type=primitive
format="@name @pinlist prim_nswitch_m"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 -20 0 -10 -10 {}
L 4 -10 -10 20 0 {}
L 4 0 -40 0 -10 {}
L 4 10 40 10 10 {}
L 4 -10 40 -10 10 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=clk dir=in}
B 5 -12.5 37.5 -7.5 42.5 {name=clkb dir=in}
B 5 7.5 37.5 12.5 42.5 {name=vss dir=inout}
T {@name} 25 -35 0 0 0.2 0.2 {}
T {a} -35 -15 0 0 0.15 0.15 {layer=7}
T {b} 30 -15 0 0 0.15 0.15 {layer=7}
T {clk} 5 -35 0 0 0.15 0.15 {layer=7}
T {clkb} -30 22 0 0 0.15 0.15 {layer=7}
T {vss} 15 22 0 0 0.15 0.15 {layer=7}
