* bias_gen, extracted by Magic
.global vdd vss
.subckt first top bot vdd vss
XR1 top mid vss sky130_fd_pr__res_high_po_1p41 l=17.8
XR2 mid bot vss sky130_fd_pr__res_high_po_0p69 l=17.8
XC1 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XN1 top bot vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
Rw0 mid bot 12.5
Cw0 top bot 9.698e-17
XN2 top bot vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1

Cw1 top vss 1.2f
.ends first

.subckt second top bot vdd vss
XN1 top bot vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
XN2 top bot vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
Cw0 top vdd 3.95022e-15
.ends second
