* Ideal CR-RC^2 stand-in for pad_channel, for the bench hand checks

.param ideal_tau_base = 51 ; ns at trim 0
.param ideal_tau_step = 2.5 ; ns per trim step
.param ideal_gain = 18.4 ; shaper gain at gtrim 0

.subckt pad_channel in out trim2 trim1 trim0 gtrim1 gtrim0 vdd vss

* CODES
Btrim code vss v=4*u(v(trim2,vss) - v(vdd,vss)/2) + 2*u(v(trim1,vss) - v(vdd,vss)/2) + u(v(trim0,vss) - v(vdd,vss)/2)
Bgtrim gcode vss v=2*u(v(gtrim1,vss) - v(vdd,vss)/2) + u(v(gtrim0,vss) - v(vdd,vss)/2)

* CSA
* Rseries carries no current, so its whole thermal noise is the series source.
Vlevel level vss 0.6
Rparallel in level 2meg
Rseries level plus 50
Ecsa csa_out vss plus in 1e6
Cf in csa_out 0.6p

* SHAPER
* Every stage integrates on 1 pF through a conductance of 1 pF / tau, with
* tau = ideal_tau_base + ideal_tau_step * trim in ns, 0.2 %/K above 27 C.
* tau is written out in each source, because a tau node would start the
* operating point at 0 V and divide by zero.
Bcr vss cr_lag i=1m * (v(csa_out,vss) - v(cr_lag,vss)) / (({ideal_tau_base} + {ideal_tau_step}*v(code,vss)) * (1 + 2m*(temper - 27)))
Ccr cr_lag vss 1p
Es1 s1 vss cr_lag csa_out 1
Brc2 vss s2 i=1m * (-v(s1,vss) - v(s2,vss)) / (({ideal_tau_base} + {ideal_tau_step}*v(code,vss)) * (1 + 2m*(temper - 27)))
Crc2 s2 vss 1p
Brc3 vss rc3 i=1m * (-v(s2,vss) - v(rc3,vss)) / (({ideal_tau_base} + {ideal_tau_step}*v(code,vss)) * (1 + 2m*(temper - 27)))
Crc3 rc3 vss 1p

* OUTPUT
* The gain falls 4 % per gtrim step and 0.1 %/K above 27 C, on a 0.5 V baseline.
Bout out vss v=0.5 + {ideal_gain} * (1 - 0.04*v(gcode,vss)) * (1 - 1m*(temper - 27)) * v(rc3,vss)
.ends pad_channel
