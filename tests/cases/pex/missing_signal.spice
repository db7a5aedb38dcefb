* a channel without its middle node
.subckt pad_channel in out vdd vss
XN1 out in vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=5 l=1
Cw0 in out 2f
.ends pad_channel
