* bias_gen start-up from a supply ramp

.include "cells/bias_gen.spice"
.csparam ramp_s = {ramp}

* SUPPLY
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vss vss 0 0

* DUT AND LOADS
Xdut vdd vss isrc_fold isrc_vbl isrc_rep isnk_load isnk_a1 isnk_ota2 bias_gen
Vfold isrc_fold load_fold 0
XLfold load_fold load_fold vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XLfold1 load_fold load_fold vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
Vvbl isrc_vbl load_vbl 0
XLvbl load_vbl load_vbl vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
XLvbl1 load_vbl load_vbl vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
Vrep isrc_rep load_rep 0
XLrep load_rep load_rep vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
Vload load_load isnk_load 0
XLload load_load load_load vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1
XLload1 load_load load_load vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1
Va1 load_a1 isnk_a1 0
XLa1 load_a1 load_a1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1
XLa11 load_a1 load_a1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1
Vota2 load_ota2 isnk_ota2 0
XLota2 load_ota2 load_ota2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1
XLota21 load_ota2 load_ota2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1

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
