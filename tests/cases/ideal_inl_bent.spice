* Ideal CR-RC^2 stand-in for pad_channel with a bent output, for the INL hand checks

.param ideal_tau_base = 51 ; ns at trim 0
.param ideal_tau_step = 2.5 ; ns per trim step
.param ideal_gain = 18.4 ; shaper gain at gtrim 0
.param ideal_bend = 0 ; 1/V, square term of the output swing
.param ideal_clip = 0 ; 1/V, square term above the knee, subtracted
.param ideal_knee = 0.81 ; V of output swing
.param ideal_latch = 10 ; V of output swing that starts the ramp

.subckt pad_channel in out trim2 trim1 trim0 gtrim1 gtrim0 vdd vss

* CODES
Btrim code vss v=4*u(v(trim2,vss) - v(vdd,vss)/2) + 2*u(v(trim1,vss) - v(vdd,vss)/2) + u(v(trim0,vss) - v(vdd,vss)/2)
Bgtrim gcode vss v=2*u(v(gtrim1,vss) - v(vdd,vss)/2) + u(v(gtrim0,vss) - v(vdd,vss)/2)

* CSA
Vlevel level vss 0.6
Rparallel in level 2meg
Rseries level plus 50
Ecsa csa_out vss plus in 1e6
Cf in csa_out 0.6p

* SHAPER
* Every stage integrates on 1 pF through a conductance of 1 pF / tau, with
* tau = ideal_tau_base + ideal_tau_step * trim in ns, 0.2 %/K above 27 C.
Bcr vss cr_lag i=1m * (v(csa_out,vss) - v(cr_lag,vss)) / (({ideal_tau_base} + {ideal_tau_step}*v(code,vss)) * (1 + 2m*(temper - 27)))
Ccr cr_lag vss 1p
Es1 s1 vss cr_lag csa_out 1
Brc2 vss s2 i=1m * (-v(s1,vss) - v(s2,vss)) / (({ideal_tau_base} + {ideal_tau_step}*v(code,vss)) * (1 + 2m*(temper - 27)))
Crc2 s2 vss 1p
Brc3 vss rc3 i=1m * (-v(s2,vss) - v(rc3,vss)) / (({ideal_tau_base} + {ideal_tau_step}*v(code,vss)) * (1 + 2m*(temper - 27)))
Crc3 rc3 vss 1p

* OUTPUT
* The linear swing loses 4 % of gain per gtrim step and 0.1 %/K above 27 C.
* It is bent by a square term everywhere and by a second one above the knee,
* and both keep the output rising with the swing, so it peaks with the swing.
Bswing swing vss v={ideal_gain} * (1 - 0.04*v(gcode,vss)) * (1 - 1m*(temper - 27)) * v(rc3,vss)
* RAMP
* A swing past ideal_latch starts a ramp of 10 V/us that never stops, so the
* output still rises at the end of the transient.
Bramp vss ramp i=10u*u(v(swing,vss) - {ideal_latch}) + 10u*u(v(ramp,vss) - 1m)
Cramp ramp vss 1p
Rramp ramp vss 1g

Bout out vss v=0.5 + v(ramp,vss) + v(swing,vss) + {ideal_bend}*v(swing,vss)*v(swing,vss) - {ideal_clip}*max(v(swing,vss) - {ideal_knee}, 0)*max(v(swing,vss) - {ideal_knee}, 0)
.ends pad_channel
