* Bistable stand-in for pad_channel that the supply ramp sets, for the start-up hand checks

.param ideal_low = 0.35 ; output in the state of the operating point
.param ideal_high = 0.55 ; output in the state that the ramp sets

.subckt pad_channel in out trim2 trim1 trim0 gtrim1 gtrim0 vdd vss
Rin in vss 1meg

* LATCH
* The state relaxes toward 0 V below 0.9 V and toward 1.8 V above it, in about
* 1 ms. The operating point starts from 0 V and stays low. The ramp couples
* 10/11 of the supply onto the state through Cset and throws it high.
Bstate vss state i=11u * (1.8 / (1 + exp(-20 * (v(state,vss) - 0.9))) - v(state,vss))
Cstate state vss 1n
Cset vdd state 10n

* OUTPUT
Bout out vss v={ideal_low} + ({ideal_high} - {ideal_low}) * v(state,vss) / 1.8
.ends pad_channel
