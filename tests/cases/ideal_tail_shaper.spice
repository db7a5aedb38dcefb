* Ideal CR with two poles of chosen Q and a pole-zero error, stand-in for pad_channel in the undershoot hand checks

.param ideal_tau_base = 51 ; ns at trim 0
.param ideal_tau_step = 2.5 ; ns per trim step
.param ideal_gain = 18.4 ; shaper gain at gtrim 0
.param ideal_q = 0.5 ; of the two poles after the CR, 0.5 gives RC^2
.param ideal_tail = 0 ; share of the CSA step that a wrong zero lets through, positive for a dip
.param ideal_tail_us = 3 ; time constant of that share

.subckt pad_channel in out trim2 trim1 trim0 gtrim1 gtrim0 vdd vss

* CODES
Btrim code vss v=4*u(v(trim2,vss) - v(vdd,vss)/2) + 2*u(v(trim1,vss) - v(vdd,vss)/2) + u(v(trim0,vss) - v(vdd,vss)/2)
Bgtrim gcode vss v=2*u(v(gtrim1,vss) - v(vdd,vss)/2) + u(v(gtrim0,vss) - v(vdd,vss)/2)

* CSA
* The loop holds in at level, so Rparallel carries no current and the step
* never decays. Rparallel is only the DC path of the input.
Vlevel level vss 0.6
Rparallel in level 2meg
Ecsa csa_out vss level in 1e6
Cf in csa_out 0.6p

* POLE-ZERO ERROR
* The shaper input is scaled up by 1000 and the output down by the same, so
* that a tail of a few uV at the output stays far above the solver's 1 uV
* voltage tolerance on the inner nodes.
Btail vss tail_lag i=1m * (v(csa_out,vss) - v(tail_lag,vss)) / ({ideal_tail_us} * 1000)
Ctail tail_lag vss 1p
Bshaper shaper_in vss v=1000 * (v(csa_out,vss) + {ideal_tail} * (v(csa_out,vss) - v(tail_lag,vss)))

* SHAPER
* tau = ideal_tau_base + ideal_tau_step * trim in ns, 0.2 %/K above 27 C, as in
* ideal_crrc2.spice. Stage 2 holds the rate and stage 3 the output of the pole pair.
Bcr vss cr_lag i=1m * (v(shaper_in,vss) - v(cr_lag,vss)) / (({ideal_tau_base} + {ideal_tau_step}*v(code,vss)) * (1 + 2m*(temper - 27)))
Ccr cr_lag vss 1p
Es1 s1 vss cr_lag shaper_in 1
Brate vss s2 i=1m * (v(s1,vss) - v(s3,vss) - v(s2,vss) / {ideal_q}) / (({ideal_tau_base} + {ideal_tau_step}*v(code,vss)) * (1 + 2m*(temper - 27)))
Crate s2 vss 1p
Bpole vss s3 i=1m * v(s2,vss) / (({ideal_tau_base} + {ideal_tau_step}*v(code,vss)) * (1 + 2m*(temper - 27)))
Cpole s3 vss 1p

* OUTPUT
* The gain falls 4 % per gtrim step and 0.1 %/K above 27 C, on a 0.5 V baseline.
Bout out vss v=0.5 + {ideal_gain} * (1 - 0.04*v(gcode,vss)) * (1 - 1m*(temper - 27)) * v(s3,vss) / 1000
.ends pad_channel
