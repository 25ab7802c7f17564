* empty: a netlist with no capacitor
.subckt small t a b vss
Cw0 t vss 1.2e-15
.ends
