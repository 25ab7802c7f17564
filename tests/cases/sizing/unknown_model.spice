* unknown_model.spice    OTA netlist with a device of an unknown kit
.subckt ota vdd vss inp inn outp outn ctrl ibias
XB1  ibias ibias vss vss nokit_nmos w=8u l=1u ng=2 m=1
.ends
