* pad_channel output baseline at rest, one mismatch sample a run

.include "cells/bias_gen.spice"
.include "cells/pad_channel.spice"

.param c_det = 12p

* SUPPLY AND TRIM PINS
* Gain code 0 has the largest R_f3 / R_in3, which multiplies the offsets of
* the stages most, so the spread is taken there. The peaking code sets R1 only,
* which carries no DC current.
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
let baseline_mv = 1e3 * v(out)
let csa_in_mv = 1e3 * v(in)
let stage1_mv = 1e3 * v(xdut.s1)
print baseline_mv csa_in_mv stage1_mv
.endc
.end
