* Ideal CR-RC^2 stand-in for pad_channel whose large pulses peak late, for the INL hand checks

.param ideal_tau_base = 51 ; ns at trim 0
.param ideal_tau_step = 2.5 ; ns per trim step
.param ideal_gain = 18.4 ; shaper gain at gtrim 0
.param ideal_bend = 0 ; 1/V, square term of the output swing
.param ideal_late = 10 ; V of linear swing that hands the pulse to the slow shaper
.param ideal_slow = 1 ; tau of the slow shaper over that of the normal one
.param ideal_slow_gain = 1 ; gain of the slow shaper over that of the normal one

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

* SLOW SHAPER
* The same chain with every tau stretched by ideal_slow runs alongside. Both
* peak at 2 e^-2 of the CSA step, so only the peaking time tells them apart.
Bcr_slow vss cr_lag_slow i=1m * (v(csa_out,vss) - v(cr_lag_slow,vss)) / ({ideal_slow} * ({ideal_tau_base} + {ideal_tau_step}*v(code,vss)) * (1 + 2m*(temper - 27)))
Ccr_slow cr_lag_slow vss 1p
Es1_slow s1_slow vss cr_lag_slow csa_out 1
Brc2_slow vss s2_slow i=1m * (-v(s1_slow,vss) - v(s2_slow,vss)) / ({ideal_slow} * ({ideal_tau_base} + {ideal_tau_step}*v(code,vss)) * (1 + 2m*(temper - 27)))
Crc2_slow s2_slow vss 1p
Brc3_slow vss rc3_slow i=1m * (-v(s2_slow,vss) - v(rc3_slow,vss)) / ({ideal_slow} * ({ideal_tau_base} + {ideal_tau_step}*v(code,vss)) * (1 + 2m*(temper - 27)))
Crc3_slow rc3_slow vss 1p

* HANDOVER
* A CSA step whose linear swing would pass ideal_late latches the output onto
* the slow shaper within the 1 ns injection, while both shapers are still flat.
* The step is read at the CR output, which starts at the full step.
Breach reach vss v={ideal_gain} * (1 - 0.04*v(gcode,vss)) * (1 - 1m*(temper - 27)) * 2*exp(-2) * v(s1,vss)
Blate vss late i=1m*u(v(reach,vss) - {ideal_late}) + 1m*u(v(late,vss) - 0.5)
Clate late vss 1p
Rlate late vss 1k

* OUTPUT
* The linear swing loses 4 % of gain per gtrim step and 0.1 %/K above 27 C.
Bswing swing vss v={ideal_gain} * (1 - 0.04*v(gcode,vss)) * (1 - 1m*(temper - 27)) * (v(rc3,vss) + u(v(late,vss) - 0.5)*({ideal_slow_gain}*v(rc3_slow,vss) - v(rc3,vss)))
Bout out vss v=0.5 + v(swing,vss) + {ideal_bend}*v(swing,vss)*v(swing,vss)
.ends pad_channel
