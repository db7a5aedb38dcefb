* pad_channel integral nonlinearity at the trim codes it settles on

.include "cells/bias_gen.spice"
.include "cells/pad_channel.spice"

* Sign-off writes the c_det of a row again after the deck, and ngspice keeps
* the last value, so this default holds only where no row sets c_det.
.param c_det = 12p
.param charge = 10f
.param t_inject = 20n
.param inl_points = 8 ; up to full scale
.param inl_wide_points = 3 ; above full scale, up to 1.25 of it
.csparam vdd_s = {vdd}
.csparam charge_s = {charge}
.csparam inject_s = {t_inject}
.csparam points_s = {inl_points}
.csparam wide_points_s = {inl_wide_points}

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
* runs the codes found at the corner temperature, unless run 4 or 5 already ran
* at them, and gives the small-signal gain that sets full scale. A search
* transient ends 200 ns after the injection, where a later peak is clipped and
* refused like any peak after 120 ns.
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
* A peak counts as found only if it stands 1 mV or more above the baseline,
* far above the rounding of a flat output, and the output has turned at least
* 10 ns before the end of the transient.
set gain_plot = $curplot
let scale_found = (peak ge 1m) * (peaking_ns le 1e9 * ($search_stop - 10n - inject_s))
setplot new
set fit_plot = $curplot
let trim = {$gain_plot}.trim
let gtrim = {$gain_plot}.gtrim
let gain_mv_fc = {$gain_plot}.gain_mv_fc
let scale_found = {$gain_plot}.scale_found
let inl_points = floor(points_s)
let inl_1v_points = inl_points + floor(wide_points_s)
print trim gtrim gain_mv_fc inl_points inl_1v_points

if scale_found * (inl_1v_points ge 1)

  * CHARGE POINTS
  * Up to full scale the fractions run from 0.05 to 1 and crowd towards the
  * top, where the CSA and A3 bend. Above it they step evenly to 1.25.
  let full_scale = 0.8 / (1e12 * gain_mv_fc)
  let point = vector(inl_1v_points)
  let narrow = point lt inl_points
  let narrow_span = (inl_points - 1) * (inl_points ge 2) + (inl_points lt 2)
  let wide_span = (inl_1v_points - inl_points) * (inl_1v_points gt inl_points) + (inl_1v_points eq inl_points)
  let narrow_step = narrow * (inl_points - 1 - point) / narrow_span
  let wide_step = (1 - narrow) * (point - inl_points + 1) / wide_span
  let fractions = narrow * (1 - 0.95 * narrow_step ^ 1.5) + (1 - narrow) * (1 + 0.25 * wide_step)
  let charges = fractions * full_scale
  let peaks = 0 * point
  let found = 0 * point
  let pulse_shape = vector(7)
  let pulse_shape[0] = 0
  let pulse_shape[2] = inject_s
  let pulse_shape[3] = 0.1n
  let pulse_shape[4] = 0.1n
  let pulse_shape[5] = 0.9n
  let pulse_shape[6] = 1

  * PULSES
  * The 1 ns step holds the peaks at tt within 0.04 % of a 0.5 ns step, where a
  * 2 ns step moves them by up to 0.3 %. The transient runs 250 ns past the
  * injection, 50 ns longer than a search run, because a clipped pulse peaks
  * 193 ns after the injection at ss_cold. A point whose peak lies in the last
  * 10 ns runs once more over 500 ns before it is lost, because a clipped large
  * pulse can peak later still.
  set narrow_lost = ""
  set every_lost = ""
  let index = 0
  while index lt inl_1v_points
    let pulse_shape[1] = charges[index] / 1n
    alter @iin[pulse] = pulse_shape
    let fraction = fractions[index]
    set fraction = "$&fraction"
    let number = index + 1
    set point_number = "$&number"

    foreach pass 1 2
      let pulse_stop = inject_s + 250n * $pass
      let window_ns = 250 * $pass
      set pulse_stop = "$&pulse_stop"
      set window_ns = "$&window_ns"

      tran 0.2n $pulse_stop 0 1n

      let out_v = v(out)
      let settled = (time ge (inject_s - 10n)) * (time lt inject_s)
      let baseline = mean(out_v * settled) / mean(settled)
      let rise = (out_v - baseline) * (time ge inject_s)
      let peak = vecmax(rise)
      let peaking_ns = 1e9 * (vecmax(time * (rise ge peak)) - inject_s)
      echo "point $point_number at $fraction of full scale over $window_ns ns: $&peak V at $&peaking_ns ns"
      set pulse_plot = $curplot
      setplot $fit_plot
      let peak = {$pulse_plot}.peak
      let peaking_ns = {$pulse_plot}.peaking_ns
      destroy $pulse_plot

      let late = peaking_ns gt window_ns - 10
      if late eq 0
        break
      end
      if $pass eq 1
        echo "point $point_number still rising at the end of $window_ns ns, run again over twice as long"
      end
    end

    * LOST POINT
    let peaks[index] = peak
    let found[index] = (peak ge 1m) * (late eq 0)
    if peak lt 1m
      echo "point $point_number at $fraction of full scale lost: its peak of $&peak V is under 1 mV"
    end
    if late
      echo "point $point_number at $fraction of full scale lost: still rising at the end of $window_ns ns, largest value at $&peaking_ns ns"
    end
    if found[index] eq 0
      set every_lost = "$every_lost $point_number"
      if narrow[index]
        set narrow_lost = "$narrow_lost $point_number"
      end
    end
    let index = index + 1
  end
  let lost = 1 - found

  * STRAIGHT-LINE FITS
  * A fit prints its figure only with five points or more and every peak found.
  let charges_fc = 1e15 * charges
  if inl_points lt 5
    echo "inl_pct not printed: $&inl_points points up to full scale, 5 needed"
  else
    if vecmax(narrow * lost) gt 0
      echo "inl_pct not printed: lost points$narrow_lost"
    else
      let mean_charge = mean(narrow * charges_fc) / mean(narrow)
      let mean_peak = mean(narrow * peaks) / mean(narrow)
      let slope = mean(narrow * (charges_fc - mean_charge) * (peaks - mean_peak)) / mean(narrow * (charges_fc - mean_charge) ^ 2)
      let deviation = narrow * (peaks - mean_peak - slope * (charges_fc - mean_charge))
      let inl_pct = 100 * vecmax(abs(deviation)) / 0.8
      print inl_pct
    end
  end
  if inl_1v_points lt 5
    echo "inl_1v_pct not printed: $&inl_1v_points points, 5 needed"
  else
    if vecmax(lost) gt 0
      echo "inl_1v_pct not printed: lost points$every_lost"
    else
      let mean_charge = mean(charges_fc)
      let mean_peak = mean(peaks)
      let slope = mean((charges_fc - mean_charge) * (peaks - mean_peak)) / mean((charges_fc - mean_charge) ^ 2)
      let deviation = peaks - mean_peak - slope * (charges_fc - mean_charge)
      let inl_1v_pct = 100 * vecmax(abs(deviation)) / 1.0
      print inl_1v_pct
    end
  end
else
  echo "inl_pct and inl_1v_pct not printed: no peak at the codes found or no points"
end
.endc
.end
