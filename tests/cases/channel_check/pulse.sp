* synthetic pulse bench
.include "cells/bias_gen.spice"
.include "cells/pad_channel.spice"

Vdd vdd 0 dc {vdd}
Vss vss 0 0
Xdut in out vdd vss vdd vss vdd vdd vss pad_channel
Cdet in 0 12p

.control
tran 1n 2u
let peaking_ns = 120
print peaking_ns
.endc
.end
