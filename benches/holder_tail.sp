* pad_channel baseline tail over 1 ms after ten full-scale pulses 5 us apart

.include "cells/bias_gen.spice"
.include "cells/pad_channel.spice"

* Sign-off writes the c_det of a row again after the deck, and ngspice keeps
* the last value, so this default holds only where no row sets c_det.
.param c_det = 12p
.param charge = 10f
.param t_inject = 20n
.csparam vdd_s = {vdd}
.csparam charge_s = {charge}
.csparam inject_s = {t_inject}

* SUPPLY AND TRIM PINS
Vdd vdd 0 dc {vdd}
Vss vss 0 0
Vtrim2 trim2 0 dc 0
Vtrim1 trim1 0 dc 0
Vtrim0 trim0 0 dc 0
Vgtrim1 gtrim1 0 dc 0
Vgtrim0 gtrim0 0 dc 0

* DUT AND LOADS
Xdut in out trim2 trim1 trim0 gtrim1 gtrim0 vdd vss pad_channel
Cdet in 0 {c_det}
Cout out 0 1p
Iin 0 in dc 0 pulse(0 {charge / 1n} {t_inject} 0.1n 0.1n 0.9n 1) ; 1 ns with 0.1 ns edges

.control
set num_threads=1

* Every operating point of the channel ends in gmin stepping, so the plain
* Newton attempt of 100 iterations ahead of it is left out.
option noopiter

* CORNER TEMPERATURE
* Sign-off sets the temperature as an option, so no operating point is
* needed to read it. The search vectors need a plot of their own, or they
* land in the constants.
set corner_temp = $temp
echo "corner temperature $corner_temp C"
setplot new

* TRIM SEARCH
* Runs 1 to 3 try the peaking bits at 27 C, MSB first, and keep a bit while the
* peak comes no later than 120 ns. Runs 4 and 5 try the gain bits at the corner
* temperature and keep a bit while the gain stays at 7.8 mV/fC or above. Run 6
* repeats the codes found at the corner temperature, unless run 4 or 5 already
* ran at them. A search transient ends 200 ns after the injection, where a
* later peak is clipped and refused like any peak after 120 ns.
let search_stop = inject_s + 200n
set search_stop = "$&search_stop"
set trim_bits = ( 4 2 1 0 0 0 )
set gtrim_bits = ( 0 0 0 2 1 0 )
set trim_code = 0
set gtrim_code = 0
set final_run = 0
option temp=27
foreach run 1 2 3 4 5 6
  if $run eq 6
    if $final_run gt 0
      * The next run wrote its trial codes into this plot before its transient.
      setplot $final_plot
      let trim = $trim_code
      let gtrim = $gtrim_code
      * The sources still hold the last trial's codes, so they are set back.
      alter vtrim2 dc = vdd_s * floor(trim / 4)
      alter vtrim1 dc = vdd_s * (floor(trim / 2) - 2 * floor(trim / 4))
      alter vtrim0 dc = vdd_s * (trim - 2 * floor(trim / 2))
      alter vgtrim1 dc = vdd_s * floor(gtrim / 2)
      alter vgtrim0 dc = vdd_s * (gtrim - 2 * floor(gtrim / 2))
      break
    end
  end
  if $run eq 4
    option temp=$corner_temp
  end
  let trim = $trim_code + $trim_bits[$run]
  let gtrim = $gtrim_code + $gtrim_bits[$run]
  alter vtrim2 dc = vdd_s * floor(trim / 4)
  alter vtrim1 dc = vdd_s * (floor(trim / 2) - 2 * floor(trim / 4))
  alter vtrim0 dc = vdd_s * (trim - 2 * floor(trim / 2))
  alter vgtrim1 dc = vdd_s * floor(gtrim / 2)
  alter vgtrim0 dc = vdd_s * (gtrim - 2 * floor(gtrim / 2))
  set trial_trim = "$&trim"
  set trial_gtrim = "$&gtrim"

  tran 0.2n $search_stop 0 1n

  * Vector arithmetic rather than meas, so that a vanishing pulse still gives numbers.
  let out_v = v(out)
  let settled = (time ge (inject_s - 10n)) * (time lt inject_s)
  let baseline = mean(out_v * settled) / mean(settled)
  let rise = (out_v - baseline) * (time ge inject_s)
  let peak = vecmax(rise)
  let peaking_ns = 1e9 * (vecmax(time * (rise ge peak)) - inject_s)
  let gain_mv_fc = 1e-12 * peak / charge_s
  let trim = $trial_trim
  let gtrim = $trial_gtrim
  echo "run $run at trim $trial_trim gtrim $trial_gtrim: $&peaking_ns ns, $&gain_mv_fc mV/fC"

  if $trim_bits[$run] gt 0
    if peaking_ns le 120
      set trim_code = $trial_trim
    end
  end
  if $gtrim_bits[$run] gt 0
    if gain_mv_fc ge 7.8
      set gtrim_code = $trial_gtrim
      set final_run = $run
      set final_plot = $curplot
    end
  end
end

* FULL SCALE
* A gain under 0.1 mV/fC, a full scale above 8 pC, counts as no gain at all,
* because the output of a dead channel still moves by rounding.
set trim_found = "$&trim"
set gtrim_found = "$&gtrim"
if gain_mv_fc lt 0.1
  echo "no gain at trim $trim_found gtrim $gtrim_found, so no full scale"
  print trim gtrim
  quit
end
let amplitude = 0.8 / (1e12 * gain_mv_fc) / 1n
let last_inject = inject_s + 9 * 5u
let stop = last_inject + 1m
set amplitude = "$&amplitude"
set inject = "$&inject_s"
set stop = "$&stop"

* TRAIN AND TAIL
* The pulse edges are breakpoints, and at reltol 1e-5 the step control
* resolves every pulse on its own, so the maximum step can be 1 us over the
* millisecond of tail. The run uses Gear integration, because the
* trapezoidal rule leaves a ringing of about 7 uV on the channel output where
* the step grows after the last pulse. Against a 50 ns maximum step, the
* figure moves by 0.0001 points on the channel schematic at tt, and by less
* than 0.00001 on the ideal holder stand-in at tau_BL = 1 ms.
alter @iin[pulse] = [ 0 $amplitude $inject 0.1n 0.1n 0.9n 5u 10 ]
option reltol=1e-5 method=gear
tran 1n $stop 0 1u

let trim = $trim_found
let gtrim = $gtrim_found
let last_inject = inject_s + 9 * 5u
let out_v = v(out)
let before = time lt inject_s
let rest = mean(out_v * before) / mean(before)
let departure = out_v - rest
let sample = vector(length(time))

* FIRST PEAK
* The peak must stand above both ends of the first slot. It is taken at the
* vertex of the parabola through the highest sample and its neighbours.
let inside = (time ge inject_s) * (time lt (inject_s + 5u))
let first = vecmin(sample + length(time) * (1 - inside))
let last = vecmax(sample * inside)
let top = vecmax(departure * inside - 1e3 * (1 - inside))
let at = vecmax(sample * inside * (departure ge top))
let first_peak_v = 0
if (at gt first) and (at lt last) and (top gt departure[first]) and (top gt departure[last])
  let before_step = time[at - 1] - time[at]
  let after_step = time[at + 1] - time[at]
  let before_slope = (departure[at - 1] - top) / before_step
  let after_slope = (departure[at + 1] - top) / after_step
  let curve = (after_slope - before_slope) / (after_step - before_step)
  let first_peak_v = top
  if curve lt 0
    let slope = before_slope - curve * before_step
    let first_peak_v = top - slope ^ 2 / (4 * curve)
  end
end
if first_peak_v le 0
  echo "no first peak at trim $trim_found gtrim $gtrim_found"
  print trim gtrim
  quit
end

* TAIL WINDOW
* The window opens 20 us after the last injection and closes with the
* transient. Its first value is interpolated at the opening, which seldom
* falls on a step.
let opening = last_inject + 20u
let window = time gt opening
let edge_index = vecmax(sample * (time le opening))
let edge = departure[edge_index] + (departure[edge_index + 1] - departure[edge_index]) * (opening - time[edge_index]) / (time[edge_index + 1] - time[edge_index])
let largest = vecmax(abs(departure) * window)
let worst = vecmax(sample * window * (abs(departure) ge largest))
let tail_v = departure[worst]
let tail_time = time[worst]
if abs(edge) ge largest
  let tail_v = edge
  let tail_time = opening
end

* FIGURES
* The row reads the magnitude, because a tail below the rest would meet a
* lone maximum by being negative.
let tail_pct = 100 * abs(tail_v) / first_peak_v
let tail_signed_pct = 100 * tail_v / first_peak_v
let tail_at_us = 1e6 * (tail_time - last_inject)
let rest_v = rest
print tail_pct tail_signed_pct tail_at_us first_peak_v rest_v trim gtrim
.endc
.end
