* First-order stand-in for pad_channel that settles after the supply ramp, for the start-up hand checks

.param ideal_level = 0.35 ; output at the operating point
.param ideal_tau_s = 2m ; s, settling after the supply is up

.subckt pad_channel in out trim2 trim1 trim0 gtrim1 gtrim0 vdd vss
Rin in vss 1meg

* The target is 0 V up to 1.62 V of supply and rises linearly to the level at
* 1.8 V, so that the output settles from the end of the ramp.
Btarget target vss v={ideal_level} * min(1, max(0, (v(vdd,vss) - 1.62) / 0.18))
Bsettle vss settled i=1u * (v(target,vss) - v(settled,vss)) / {ideal_tau_s}
Csettled settled vss 1u
Eout out vss settled vss 1
.ends pad_channel
