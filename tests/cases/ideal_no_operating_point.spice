* Stand-in for pad_channel without a DC solution, for the bench failure checks

.subckt pad_channel in out trim2 trim1 trim0 gtrim1 gtrim0 vdd vss
Rin in vss 1meg

* The node draws x / 1 Mohm and is fed 1 uA * (x^2 + 1), which is larger for every x.
Bstate vss state i=1u * (v(state,vss) * v(state,vss) + 1)
Rstate state vss 1meg
Eout out vss state vss 1
.ends pad_channel
