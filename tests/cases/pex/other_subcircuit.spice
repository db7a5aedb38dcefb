* an instance of a subcircuit that the extraction never writes
.subckt bad a b g vss
XN1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=5 l=1
XI1 a b vss inverter
.ends bad
