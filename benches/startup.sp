* bias_gen start-up from a supply ramp

.include "cells/bias_gen.spice"
.csparam ramp_s = {ramp}

* SUPPLY
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vss vss 0 0

* DUT AND LOADS
Xdut vdd vss isrc_fold isrc_rep isnk_load isnk_v0 isnk_a1 isnk_a2 isnk_a3 bias_gen
Vfold isrc_fold load_fold 0
XLfold load_fold load_fold vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XLfold1 load_fold load_fold vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
* MR, the MF replica diode, stands on the V0 copy node with its body on vss
Vrep isrc_rep load_rep 0
XLrep load_rep load_rep load_v0 vss sky130_fd_pr__nfet_01v8 w=5 l=2
XLrep1 load_rep load_rep load_v0 vss sky130_fd_pr__nfet_01v8 w=5 l=2
Vload load_load isnk_load 0
XLload load_load load_load vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1
XLload1 load_load load_load vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1
* V0 copy at the density of M1
Vv0 load_v0 isnk_v0 0
XLv0 load_v0 load_v0 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35
XLv01 load_v0 load_v0 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35
XLv02 load_v0 load_v0 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35
XLv03 load_v0 load_v0 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35
XLv04 load_v0 load_v0 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35
XLv05 load_v0 load_v0 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35
* replica levels of A1 to A3, low, middle and high in their range
Va1 load_a1 isnk_a1 0
XLa1 load_a1 load_a1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35
XLa11 load_a1 load_a1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35
XLa12 load_a1 load_a1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35
XLa13 load_a1 load_a1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35
XLa14 load_a1 load_a1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35
XLa15 load_a1 load_a1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35
Va2 load_a2 isnk_a2 0
XLa2 load_a2 load_a2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa21 load_a2 load_a2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa22 load_a2 load_a2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa23 load_a2 load_a2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa24 load_a2 load_a2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa25 load_a2 load_a2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa26 load_a2 load_a2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa27 load_a2 load_a2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa28 load_a2 load_a2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa29 load_a2 load_a2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa210 load_a2 load_a2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa211 load_a2 load_a2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
Va3 load_a3 isnk_a3 0
XLa3 load_a3 load_a3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa31 load_a3 load_a3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa32 load_a3 load_a3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa33 load_a3 load_a3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa34 load_a3 load_a3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa35 load_a3 load_a3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa36 load_a3 load_a3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa37 load_a3 load_a3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa38 load_a3 load_a3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa39 load_a3 load_a3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa310 load_a3 load_a3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa311 load_a3 load_a3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa312 load_a3 load_a3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa313 load_a3 load_a3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa314 load_a3 load_a3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa315 load_a3 load_a3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa316 load_a3 load_a3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa317 load_a3 load_a3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa318 load_a3 load_a3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa319 load_a3 load_a3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa320 load_a3 load_a3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa321 load_a3 load_a3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa322 load_a3 load_a3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25
XLa323 load_a3 load_a3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25

.control
set num_threads=1

* The isnk_load branch is a cascoded copy of the reference, so it stands for the reference current.
op
let iref_dc = i(vload)
set iref_dc_value = $&iref_dc

let tstop = 21 * ramp_s
let tstep = ramp_s / 50
let tend = 20.99 * ramp_s
set tstop_s = $&tstop
set tend_s = $&tend
set tstep_s = $&tstep
tran $tstep_s $tstop_s uic
meas tran iref_end find i(vload) at=$tend_s

let settled_ratio = iref_end / $iref_dc_value
echo "iref_dc_a = $iref_dc_value"
print iref_end settled_ratio
.endc
.end
