* bias_gen currents over the supply range

.include "cells/bias_gen.spice"

* SUPPLY
Vdd vdd 0 dc {vdd}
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

dc Vdd 1.62 1.98 0.01
let spread = vector(6)
let nominal = 18
let branch = 0
foreach ammeter vfold vvbl vrep vload va1 vota2
  let current = abs(i($ammeter))
  let spread[branch] = 100 * (vecmax(current) - vecmin(current)) / current[nominal]
  let branch = branch + 1
end
let spread_pct = vecmax(spread)
print spread
print spread_pct
.endc
.end
