* Resistive stand-in for pad_channel, for the power and baseline bench checks

.param ideal_load = 2.4k ; supply to ground
.param ideal_gate = 1.4 ; MF gate
.param ideal_baseline = 0.5 ; output at gain code 0

.subckt pad_channel in out trim2 trim1 trim0 gtrim1 gtrim0 vdd vss
Rload vdd vss {ideal_load}
Egate vgf vss vdd vss {ideal_gate / 1.8}
Rgate vgf vss 1meg
Rin in vss 1meg

* The output moves 10 mV per gain code, 1 mV per peaking code.
Bout out vss v={ideal_baseline} + 10m*(2*u(v(gtrim1,vss) - 0.9) + u(v(gtrim0,vss) - 0.9))
+ + 1m*(4*u(v(trim2,vss) - 0.9) + 2*u(v(trim1,vss) - 0.9) + u(v(trim0,vss) - 0.9))
Rs1 s1 vss 1meg
.ends pad_channel
