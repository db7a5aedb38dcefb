* pad_channel output 20 ms after a supply ramp from 0 V, against its operating point

.include "cells/bias_gen.spice"
.include "cells/pad_channel.spice"

* Sign-off writes the c_det of a row again after the deck, and ngspice keeps
* the last value, so this default holds only where no row sets c_det.
.param c_det = 12p
.param ramp = 100u
.param settle = 20m
.csparam ramp_s = {ramp}
.csparam settle_s = {settle}

* SUPPLY AND TRIM PINS
* The trim pins are held at 0 V, codes 0, in the operating point and in the
* ramp alike.
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vss vss 0 0
Vtrim2 trim2 0 dc 0
Vtrim1 trim1 0 dc 0
Vtrim0 trim0 0 dc 0
Vgtrim1 gtrim1 0 dc 0
Vgtrim0 gtrim0 0 dc 0

* DUT AND LOADS
Xdut in out trim2 trim1 trim0 gtrim1 gtrim0 vdd vss pad_channel
Cdet in 0 {c_det}
Cout out 0 1p

.control
set num_threads=1

* Every operating point of the channel ends in gmin stepping, so the plain
* Newton attempt of 100 iterations ahead of it is left out.
option noopiter

* OPERATING POINT
op
let op_out_v = v(out)
set op_plot = $curplot

* SUPPLY RAMP
* With uic the transient starts from 0 V on every node, not from the
* operating point above. The run uses Gear integration, because the
* trapezoidal rule at a 50 us step leaves a ringing of +-0.64 mV on the
* settled output of the channel at tt, which a 10 us step or Gear removes.
option method=gear
let step = ramp_s / 100
let longest = settle_s / 400
set step = "$&step"
set longest = "$&longest"
set settle = "$&settle_s"
tran $step $settle 0 $longest uic

* FIGURES
let op_out_v = {$op_plot}.op_out_v
let end_out_v = v(out)[length(time) - 1]
let startup_signed_mv = 1e3 * (end_out_v - op_out_v)
let startup_error_mv = abs(startup_signed_mv)
print startup_error_mv startup_signed_mv op_out_v end_out_v
.endc
.end
