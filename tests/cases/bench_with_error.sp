* pulse figures printed next to an ngspice error

.include "cells/pad_channel.spice"

Vdd vdd 0 dc {vdd}
Vss vss 0 0
Xdut in out vss vss vss vss vss vdd vss pad_channel
Cdet in 0 12p

.control
set num_threads=1
op
let peaking_ns = 117
let gain_mv_fc = 7.9
let trim = 3
let gtrim = 1
print peaking_ns gain_mv_fc trim gtrim
let broken = v(no_such_net)
.endc
.end
