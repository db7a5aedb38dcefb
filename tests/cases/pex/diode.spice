* a diode card
.subckt bad a b g vss
XN1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=5 l=1
D1 vss a sky130_fd_pr__diode_pw2nd_05v5 area=1
.ends bad
