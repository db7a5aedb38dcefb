* synthetic noise bench
.include "cells/bias_gen.spice"
.include "cells/pad_channel.spice"

Vdd vdd 0 dc {vdd}
Vss vss 0 0
Xdut in out vdd vss vdd vss vdd vdd vss pad_channel
Cdet in 0 12p

.control
noise v(out) Vdd dec 10 1k 100meg
let enc_e = 640
print enc_e
.endc
.end
