* pad_channel undershoot and tail after a pulse at a fraction of full scale

.include "cells/bias_gen.spice"
.include "cells/pad_channel.spice"

* Sign-off writes the c_det of a row again after the deck, and ngspice keeps
* the last value, so this default holds only where no row sets c_det.
.param c_det = 12p
.param charge = 10f
.param t_inject = 50n
.param charge_fraction = 0.1
.csparam vdd_s = {vdd}
.csparam charge_s = {charge}
.csparam inject_s = {t_inject}
.csparam fraction_s = {charge_fraction}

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
Btemper temp_probe 0 v=temper

.control
set num_threads=1

* CORNER TEMPERATURE
op
let corner_temp = v(temp_probe)
set corner_temp = "$&corner_temp"
echo "corner temperature $corner_temp C"

* TRIM SEARCH
* Runs 1 to 3 try the peaking bits at 27 C, MSB first, and keep a bit while the
* peak comes no later than 120 ns. Runs 4 and 5 try the gain bits at the corner
* temperature and keep a bit while the gain stays at 7.8 mV/fC or above. Run 6
* repeats the codes found at the corner temperature, unless run 4 or 5 already
* ran at them.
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

  tran 0.2n 300n 0 1n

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
set trim_found = "$&trim"
set gtrim_found = "$&gtrim"
if gain_mv_fc gt 0
  let charge_fc = 800 * fraction_s / gain_mv_fc
  let amplitude = 1e-6 * charge_fc
  let first_stop = inject_s + 1u
  let stop = inject_s + 20u
  set charge_found = "$&charge_fc"
  set amplitude = "$&amplitude"
  set inject = "$&inject_s"
  set first_stop = "$&first_stop"
  set stop = "$&stop"
  alter @iin[pulse] = [ 0 $amplitude $inject 0.1n 0.1n 0.9n 1 ]

  * FIRST MICROSECOND
  * The peak and the fast dip after it come from a 1 ns step, because a 10 ns
  * step reads that dip 0.06 points too deep at ss_cold and 10 % of full
  * scale, and 0.6 points too deep at full scale.
  tran 0.2n $first_stop 0 1n
  set first = $curplot
  let trim = $trim_found
  let gtrim = $gtrim_found
  let index = vector(length(time))
  let before = time lt inject_s
  let signal = v(out) - mean(v(out) * before) / mean(before)
  let rise = signal * (time ge inject_s)
  let peak = vecmax(rise)

  * Solver noise alone leaves a rise of a few nV, so a rise under 1 % of the
  * expected peak counts as none.
  let risen = (fraction_s gt 0) * (peak gt 0.01 * 0.8 * fraction_s)
  if risen
    * A parabola through the highest step and its neighbours places the peak
    * between the steps.
    let top = vecmax(index * (rise ge peak))
    let peak_time = time[top]
    if top lt length(time) - 1
      let lead = time[top - 1] - time[top]
      let lag = time[top + 1] - time[top]
      let lead_slope = (rise[top - 1] - peak) / lead
      let lag_slope = (rise[top + 1] - peak) / lag
      let curvature = (lag_slope - lead_slope) / (lag - lead)
      let slope = lead_slope - curvature * lead
      if curvature lt 0
        let peak_time = time[top] - slope / (2 * curvature)
        let peak = peak - slope^2 / (4 * curvature)
      end
    end
    let first_dip = abs(vecmin(signal * (time ge peak_time)))

    * WHOLE TAIL
    * A 10 ns step moves rise_pct and the late dip by less than 0.001 points
    * against a 1 ns step at tt, ss_cold and ff_hot, at 10 % and at full scale.
    * A 20 ns step reads the tail of an ideal CR-RC^2 at 8 peaking times 9 % low.
    tran 0.2n $stop 0 10n
    let trim = {$first}.trim
    let gtrim = {$first}.gtrim
    let charge_fc = $charge_found
    let peak_v = {$first}.peak
    let peak_time = {$first}.peak_time
    let peaking_ns = 1e9 * (peak_time - inject_s)
    let index = vector(length(time))
    let before = time lt inject_s
    let signal = v(out) - mean(v(out) * before) / mean(before)
    let late_dip = abs(vecmin(signal * (time gt inject_s + 1u)))
    let deepest = {$first}.first_dip
    let deepest = deepest * (deepest ge late_dip) + late_dip * (late_dip gt deepest)

    * The rise window opens at 8 peaking times, where an ideal CR-RC^2 has
    * fallen to 0.005 % of its peak. Its first value is interpolated at the
    * opening, which seldom falls on a step.
    let opening = inject_s + 8 * (peak_time - inject_s)
    let highest = 0
    if opening lt inject_s + 20u
      let last = vecmax(index * (time lt opening))
      let edge = signal[last] + (signal[last + 1] - signal[last]) * (opening - time[last]) / (time[last + 1] - time[last])
      let later = vecmax(signal * (time ge opening))
      let highest = later * (later ge edge) + edge * (edge gt later)
    end

    let dip_pct = 100 * deepest / peak_v
    let rise_pct = 100 * highest / peak_v
    let undershoot_pct = dip_pct * (dip_pct ge rise_pct) + rise_pct * (rise_pct gt dip_pct)

    * FIGURES
    print undershoot_pct dip_pct rise_pct peak_v peaking_ns charge_fc trim gtrim
  else
    echo "no rise at $charge_found fC, trim $trim_found gtrim $gtrim_found"
    print trim gtrim
  end
else
  echo "no gain at trim $trim_found gtrim $gtrim_found, so no full scale"
  print trim gtrim
end
.endc
.end
