* ports and nets in capitals
.subckt pad_channel IN OUT VDD VSS
XN1 OUT IN MID VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=5 l=1
XN2 OUT IN MID VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=5 l=1
Cw0 IN OUT 2f
Cw1 IN MID 1f
Cw2 OUT VSS 3f
.ends pad_channel
