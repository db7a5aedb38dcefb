* Ideal CR-RC^2 stand-in for pad_channel with a linear baseline holder, for the holder tail hand checks

.param ideal_tau_base = 51 ; ns at trim 0
.param ideal_tau_step = 2.5 ; ns per trim step
.param ideal_gain = 18.4 ; shaper gain at gtrim 0
.param ideal_rest = 0.35 ; output at rest, V_BL
.param ideal_tau_bl = 1m ; s, holder time constant
.param ideal_weight = 1 ; share of the held level taken off the output, -1 for a tail of the other sign
.param ideal_second_tau = 1 ; s, a second held level
.param ideal_second_weight = 0

.subckt pad_channel in out trim2 trim1 trim0 gtrim1 gtrim0 vdd vss

* CODES
Btrim code vss v=4*u(v(trim2,vss) - v(vdd,vss)/2) + 2*u(v(trim1,vss) - v(vdd,vss)/2) + u(v(trim0,vss) - v(vdd,vss)/2)
Bgtrim gcode vss v=2*u(v(gtrim1,vss) - v(vdd,vss)/2) + u(v(gtrim0,vss) - v(vdd,vss)/2)

* SHAPING TIME
* tau in ns, 0.2 %/K above 27 C
Btau tau vss v=({ideal_tau_base} + {ideal_tau_step}*v(code,vss)) * (1 + 2m*(temper - 27))

* CSA
* C_F decays through 2 Mohm in 1.2 us, and stage 1 cancels the decay exactly.
Vlevel level vss 0.6
Rparallel in csa 2meg
Rseries level plus 50
Ecsa csa vss plus in 1e6
Cf in csa 0.6p

* SHAPER
* Every stage integrates on 1 pF through a conductance of 1 pF / tau. The
* divisions read tau from the sum again, because the tau node starts the
* operating point at 0 V.
Bcr vss cr_lag i=1m * v(csa,cr_lag) / (({ideal_tau_base} + {ideal_tau_step}*v(code,vss)) * (1 + 2m*(temper - 27)))
Ccr cr_lag vss 1p
Bs1 s1 vss v=v(cr_lag,level) * (1 - 1n * v(tau,vss) / (2meg * 0.6p)) - v(csa,level)
Brc2 vss s2 i=1m * (-v(s1,vss) - v(s2,vss)) / (({ideal_tau_base} + {ideal_tau_step}*v(code,vss)) * (1 + 2m*(temper - 27)))
Crc2 s2 vss 1p
Brc3 vss rc3 i=1m * (-v(s2,vss) - v(rc3,vss)) / (({ideal_tau_base} + {ideal_tau_step}*v(code,vss)) * (1 + 2m*(temper - 27)))
Crc3 rc3 vss 1p

* The gain falls 4 % per gtrim step and 0.1 %/K above 27 C.
Bshaped shaped vss v={ideal_gain} * (1 - 0.04*v(gcode,vss)) * (1 - 1m*(temper - 27)) * v(rc3,vss)

* HOLDER
* A loop that integrates the output against V_BL is a first-order high-pass,
* so it is written here as the output less a low-pass of the shaped pulse.
* The held levels sit on 1 uF, because a few mV on 1 pF would stay below
* the solver's charge tolerance.
Bhold vss hold i=1u * (v(shaped,vss) - v(hold,vss)) / {ideal_tau_bl}
Chold hold vss 1u
Bsecond vss second i=1u * (v(shaped,vss) - v(second,vss)) / {ideal_second_tau}
Csecond second vss 1u

* OUTPUT
Bout out vss v={ideal_rest} + v(shaped,vss) - {ideal_weight} * v(hold,vss) - {ideal_second_weight} * v(second,vss)
.ends pad_channel
