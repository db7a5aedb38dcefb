* a wiring resistor with a value in no known unit
.subckt bad a b g vss
XN1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=5 l=1
Rw0 a b 12.5x
.ends bad
