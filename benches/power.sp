* pad_channel quiescent supply power and the room above the MF gate

.include "cells/bias_gen.spice"
.include "cells/pad_channel.spice"

.param c_det = 12p
.csparam vdd_s = {vdd}

* SUPPLY AND TRIM PINS
Vdd vdd 0 dc {vdd}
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
op

* The supply sources current, so i(vdd) is negative.
let supply_ua = -1e6 * i(vdd)
let power_mw = 1e-3 * vdd_s * supply_ua
let mf_gate_margin_v = vdd_s - v(xdut.vgf)
let mf_gate_v = v(xdut.vgf)
print power_mw mf_gate_margin_v supply_ua mf_gate_v
.endc
.end
