* Ideal CR-RC^2 stand-in for pad_channel with a pile-up of known shape, for the pulse-train and CSA decay hand checks

.param ideal_tau_base = 51 ; ns at trim 0
.param ideal_tau_step = 2.5 ; ns per trim step
.param ideal_gain = 18.4 ; shaper gain at gtrim 0
.param ideal_r_parallel = 2meg ; across C_F, 1.2 us
.param ideal_cancel = 0 ; 1 cancels the CSA decay in stage 1, 0 leaves it as a tail
.param ideal_probe = 1 ; share of the CSA step seen at csa_out
.param ideal_tail = 0 ; height of the slow tail as a fraction of the peak
.param ideal_tail_tau = 5000 ; ns
.param ideal_dead_after = 1 ; s, the output stays at its baseline from then on

.subckt pad_channel in out trim2 trim1 trim0 gtrim1 gtrim0 vdd vss

* CODES
Btrim code vss v=4*u(v(trim2,vss) - v(vdd,vss)/2) + 2*u(v(trim1,vss) - v(vdd,vss)/2) + u(v(trim0,vss) - v(vdd,vss)/2)
Bgtrim gcode vss v=2*u(v(gtrim1,vss) - v(vdd,vss)/2) + u(v(gtrim0,vss) - v(vdd,vss)/2)

* SHAPING TIME
* tau in ns, 0.2 %/K above 27 C
Btau tau vss v=({ideal_tau_base} + {ideal_tau_step}*v(code,vss)) * (1 + 2m*(temper - 27))

* CSA
Vlevel level vss 0.6
Rparallel in csa {ideal_r_parallel}
Rseries level plus 50
Ecsa csa vss plus in 1e6
Cf in csa 0.6p
Bprobe csa_out vss v=v(level,vss) + {ideal_probe} * v(csa,level)

* SHAPER
* Every stage integrates on 1 pF through a conductance of 1 pF / tau. The
* divisions read tau from the sum again, because the tau node starts the
* operating point at 0 V.
Bcr vss cr_lag i=1m * v(csa,cr_lag) / (({ideal_tau_base} + {ideal_tau_step}*v(code,vss)) * (1 + 2m*(temper - 27)))
Ccr cr_lag vss 1p
* cancelled holds the stage-1 output with the CSA decay cancelled, and s1
* leaves (1 - ideal_cancel) of the decay in.
Bcancelled cancelled vss v=v(cr_lag,level) * (1 - 1n * v(tau,vss) / ({ideal_r_parallel} * 0.6p)) - v(csa,level)
Bs1 s1 vss v=v(cancelled,vss) + (1 - {ideal_cancel}) * 1n * v(tau,vss) / ({ideal_r_parallel} * 0.6p) * v(cr_lag,level)
Brc2 vss s2 i=1m * (-v(s1,vss) - v(s2,vss)) / (({ideal_tau_base} + {ideal_tau_step}*v(code,vss)) * (1 + 2m*(temper - 27)))
Crc2 s2 vss 1p
Brc3 vss rc3 i=1m * (-v(s2,vss) - v(rc3,vss)) / (({ideal_tau_base} + {ideal_tau_step}*v(code,vss)) * (1 + 2m*(temper - 27)))
Crc3 rc3 vss 1p

* TAIL
* A slow low-pass of the cancelled stage-1 output, scaled so that it starts
* near ideal_tail times the peak.
Btail vss tail i=1m * (v(cancelled,vss) - v(tail,vss)) / {ideal_tail_tau}
Ctail tail vss 1p
Bweight weight vss v={ideal_tail} * 2*exp(-2) * {ideal_tail_tau} / (({ideal_tau_base} + {ideal_tau_step}*v(code,vss)) * (1 + 2m*(temper - 27)))

* OUTPUT
* The gain falls 4 % per gtrim step and 0.1 %/K above 27 C, on a 0.5 V baseline.
* The output falls to the baseline over the 10 ns before ideal_dead_after,
* because a jump stops the time step.
Bout out vss v=0.5 + {ideal_gain} * (1 - 0.04*v(gcode,vss)) * (1 - 1m*(temper - 27)) * (v(rc3,vss) + v(weight,vss) * v(tail,vss)) * min(1, max(0, ({ideal_dead_after} - time) / 10n))
.ends pad_channel
