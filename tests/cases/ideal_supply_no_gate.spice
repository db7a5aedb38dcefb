* Resistive stand-in for pad_channel without the MF gate net, which the power bench must not pass

.subckt pad_channel in out trim2 trim1 trim0 gtrim1 gtrim0 vdd vss
Rload vdd vss 2.4k
Rout out vss 1meg
.ends pad_channel
