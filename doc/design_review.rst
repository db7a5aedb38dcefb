Design review
=============

The plan of the pad channel was reviewed twice before transistor design and once
more after its second revision. The first two reviews worked cases by hand
calculation and small numerical models, and the third added short ngspice runs of
single devices. We keep each finding here with its failing case, its severity, the
fix taken into the plan (or the reason for none) and the test or run that covers it.
A finding whose covering test comes with a later block names that test and stays
marked as open until the test lands. The sign-off figures in the Covered by
columns come from ``signoff run signoff/pad_channel.toml`` at commit d307a02, run
by .ci/run, and those of the review of the third revision from the same command
at commit 0f16720 in the work tree.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 24 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 1
     - After the pole-zero cancellation the shaper had only two poles (CR-RC) and peaked at tau, about 60 ns.
     - tt, 10 fC, every trim code: 57 to 80 ns against the 102 ns minimum of peaking_time.
     - serious
     - Stage 2 is a Sallen-Key low-pass with two real poles, so the chain is CR-RC^2. The closed-loop amplifier poles are part of the pole placement.
     - pulse bench and spec:peaking_time on the extracted netlist at all 9 corners. The second revision replaced the Sallen-Key by two inverting single-pole stages (see below).
   * - 2
     - Three inversions put the pulse below a 0.35 V baseline.
     - tt, full scale: the output would have to reach -0.45 V.
     - serious
     - Stage 2 is non-inverting, with its reference derived from a replica of the CSA level and V_BL.
     - pulse bench (rising output above the baseline at all 9 corners) and the inl bench at 9 corners (spec:inl, missed, listed in signoff/pending). The second revision made all four stages inverting instead.
   * - 3
     - The CSA output ran out of room at full scale.
     - ss_cold, 103 fC on 0.3 pF: a 0.34 V step from 0.65 V takes the NMOS side out of saturation near 0.4 V, INL about 0.63 %.
     - serious
     - C_F is about 0.6 pF, so the full-scale step stays under 0.2 V at the worst corner, and M2 runs near gm/ID = 10.
     - C_F from the full-scale step at ss_cold in the sizing (design/pad_channel.toml) and its level check at 9 corners, and the inl bench at ss_cold (spec:inl, missed at 28.4 % on the extracted netlist, where A1 and A3 slew rather than the CSA running out of room). The crossings study comes later.
   * - 4
     - An nfet input pair of the first shaper amplifier could not bias at the CSA level.
     - ss_cold: 0.72 V needed against 0.65 V.
     - serious
     - A1 has a pfet common-source input at M1's current density, whose gate tracks the CSA input.
     - the A1 level within 20 mV of V0 in the channel prediction check at 9 corners, and spec:peaking_time and spec:enc at ss_cold on the extracted netlist
   * - 5
     - The fault input_pfet_quarter_width cannot fail spec:enc.
     - every corner: 520 to 720 e against the 1000 e limit.
     - serious
     - A second fault entry on the channel prediction check (gm -40 %, ENC +30 %). The spec:enc entry stays and its miss is listed with the measured figures.
     - [[fault]] input_pfet_quarter_width_prediction (caught by the channel prediction check) and input_pfet_quarter_width (spec:enc, a listed miss with its figures)
   * - 6
     - The fault mzero_double_wl leaves a tail above the baseline, which an undershoot figure reads as zero.
     - 10 % of full scale: +3.7 to +7 % of the peak.
     - serious
     - undershoot_pct is the largest deviation of either sign from 5 peaking times to 20 us. A second fault mzero_half_wl gives a true undershoot.
     - undershoot bench with its hand checks on tails of either sign, and [[fault]] mzero_double_wl and mzero_half_wl. The second review moved the rise window to 8 peaking times. Both faults stand in signoff/pending with their figures, because spec:undershoot misses at full scale at ss and ss_cold without them.
   * - 7
     - The fault mirror_ratio_double on the M2 mirror lands at 1.96 mW, under the power limit.
     - tt, spec:power.
     - serious
     - The fault doubles the master mirror that feeds every branch, about 2.3 mW at tt.
     - [[fault]] mirror_ratio_double, caught by spec:power (2.59 mW at tt, 3.55 mW at ff_hot). The patch doubles every output of the pg and ng mirrors of bias_gen, which copy I_ref into the branches.
   * - 8
     - The capacitor trim moved the charge gain by +14 and -15 % and raised the CSA step at ff.
     - ss and ff, the gain stretch row and the CSA swing.
     - moderate
     - The trim sets R1 in stage 1 and the capacitors of stage 2, so the stage gains do not move.
     - pulse bench gain and gain code at all 9 corners (stretch row gain), and the inl bench at ff (spec:inl, missed at 11.7 % on the extracted netlist).
   * - 9
     - The noise budget left out the M2 bias line (a mirror of ratio k multiplies its noise by 1 + k) and underrated R1.
     - hot corners: 945 to 1257 e.
     - serious
     - The M2 and M5 gate lines are filtered inside the channel. The bias line and R1 have their own rows in the noise budget.
     - noise bench and spec:enc on the extracted netlist at all 9 corners (missed at ss_hot, listed in signoff/pending), the gate_lines line of the ENC prediction and the channel prediction check
   * - 10
     - The CI time had no budget: about 580 ngspice starts at 4 s each plus rebuilds.
     - a 2-core CI run over 60 minutes.
     - moderate
     - A CI time budget per stage, trim searches and sweeps inside one ngspice run, table_gm_halved planted after the sweep, stage times printed by .ci/run.
     - .ci/run stage times on every landing. One ngspice start with the models takes about 0.2 s here, well under the 4 s of the estimate.

We did not take one proposed fix: a project ENC row near 1.1 times the design's own
worst figure, so that input_pfet_quarter_width would fail spec:enc. A bar chosen from
the design's figure to catch a planted fault would be a gate shaped around the fault.
The prediction check catches that fault, and the spec:enc entry stays as a listed miss.

Second review
-------------

The second review read the plan and the specification and simulated nothing. We
checked its cases 1 to 3 against the gm/ID tables of commit 162cc37
(``python -m dumpling_bias.review`` after ``make tables``), with the plan's estimates
for the channel (M1 at 400 uA over 1250 um of width at L = 0.35 um, I_rep = 5 nA,
C_F = 0.6 pF). The plan's second revision took the rules below, and the channel is
now sized, laid out and signed off on its extracted netlist with them.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 20 20

   * - #
     - Case
     - What the tables give
     - Severity
     - Rule for the channel
     - Covered by
   * - 1
     - A pfet MF needs its gate below ground at ss_cold.
     - ss_cold: the CSA rests at 0.705 V, and a pfet MF at 5 nA (W/L = 1) needs its gate at -0.23 V, or -0.09 V at W/L = 100.
     - serious
     - MF, Mzero and their replica MR are nfet_01v8 with the gate above the CSA level.
     - built. The sizing stops unless the MF gate sits at least 0.25 V under VDD at all 9 corners (its level check, tests/test_channel.py). The project rows csa_decay (2.98 to 5.89 us) and mf_headroom (0.346 V worst) are met on the extracted netlist at 9 corners.
   * - 2
     - With positive charge a pfet MF saturates, so full-scale pulses pile up in the CSA.
     - tt: after a 0.17 V fall of the CSA output a pfet MF carries 4.9 nA and recovers at 8.2 mV/us. An nfet MF carries 250 nA (417 mV/us).
     - serious
     - nfet MF and Mzero, and a full-scale pulse-train bench.
     - built (nfet MF). The project row pulse_train is met on the extracted netlist at 9 corners (0.028 % worst).
   * - 3
     - OTA2 has no workable input pair at the level where stage 1 rests.
     - ss_cold: an nfet pair at gm/ID = 15 leaves its tail -90 mV, a pfet pair at M1's density leaves 0 V.
     - serious
     - Every shaper stage is inverting with a pfet common-source input (A1, A2, A3), and the output rises.
     - built. The levels of every stage are predicted at 9 corners, the A1 level is simulated at 9 corners by the channel prediction check, and peaking_time and enc run on the extracted netlist at ss_cold. The crossing at ss, -40 C and 1.62 V comes with the crossings study.
   * - 4
     - Pole-zero matching is never simulated with mismatch, though it decides the undershoot.
     - Not checked: it needs the undershoot bench. A 5 mV threshold difference between MF and Mzero moves their conductance ratio by about 15 %.
     - serious
     - The locked row undershoot_mismatch: 40 samples at 10 % of full scale at tt, ss_cold and ff_hot.
     - spec:undershoot_mismatch, met on the extracted netlist, worst 0.46 % of 120 samples (tt)
   * - 5
     - The undershoot window opened after a fast dip had ended.
     - Q = 0.8 poles: -4.6 % near 380 ns, back to +0.4 % at 600 ns.
     - serious
     - undershoot_pct takes the deepest dip below the baseline from the peak and the highest rise above it from 8 peaking times.
     - undershoot bench. Its hand check on complex poles with Q = 0.8 reads a dip of 4.67 % before 4 peaking times, and on an ideal CR-RC^2 0.005 % from 8 peaking times.

Review of the second revision
-----------------------------

One reviewer with no part in the plan read the requirements, the specification and
the revised plan, and checked numbers by hand and with short ngspice runs of single
devices.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 20 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 1
     - A1 to A3 inputs at M1's length and density cannot reach the area that the baseline needs.
     - 200 um^2 inputs draw 1.65 mA. Inside the budget the baseline sigma is at least 10.8 mV.
     - serious
     - Long inputs of about 200 um^2 at the budgeted currents, and a 20 mV window for the A1 level.
     - The baseline sigma is predicted per stage at every corner (design/pad_channel.toml, baseline_sigma_mv). The A1 level is simulated at 9 corners by the channel prediction check. spec:baseline_spread, 40 samples at 9 corners, misses at 10.6 to 11.0 mV on the extracted netlist (listed).
   * - 2
     - The noise budget left out the stage-2 and stage-3 resistors and Mzero, and underrated R1.
     - tt, 12 pF: about 600 e in total, 720 e hot.
     - serious
     - Two-stage amplifiers, R_in2 low, and every source a line of the tool's ENC prediction.
     - the ENC prediction with a line per source at every corner, the noise bench and spec:enc on the extracted netlist at 9 corners (missed at ss_hot), and the channel prediction check
   * - 3
     - The CI budget assumed 0.2 s per ngspice start against 4.5 to 7.3 s measured.
     - 2 cores: 717 starts at 5 s would fill 57 minutes.
     - serious as stated
     - The budget names the measured start-up times of the signoff decks and of our own runs.
     - .ci/run stage times, and a run of a clean clone restricted to 2 cores (taskset) with the channel benches, which stays within 60 minutes.
   * - 4
     - Every level follows VDD down, so the chain clips at low supply.
     - ss, -40 C, 1.62 V, full scale: stage-2 output at 0.145 V.
     - moderate
     - A2's input runs sparser, so its output rests about 0.3 V above V0.
     - the level of each stage predicted at 9 corners. The crossings study of the channel comes later.
   * - 5
     - The stretch gain follows the absolute value of C_f1.
     - ss and ff: 6.9 and 8.9 mV/fC against 7.02 to 8.58.
     - moderate
     - A 2-bit gain trim on R_in3, searched after the peaking code.
     - the gain code of the pulse bench and the stretch row gain at all 9 corners

Review of the third revision
----------------------------

One reviewer with no part in the plan read the requirements, the specification,
the third revision and the sized channel, and checked numbers with hand models and
short ngspice runs of single devices. No channel was simulated in the review. The
baseline holder of findings 1, 2 and 4 is built (doc/pad_channel.rst, Baseline
holder), and the output stages of finding 3 are still class-A, so that finding
stays open.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 20 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 1
     - A V_BL made as I R carries the whole bias-current error to the output.
     - every corner with the holder working: 1 % a branch gives 3.5 mV sigma.
     - serious
     - V_BL is a res_high_po divider of vdd with large segments.
     - spec:baseline_spread at 9 corners after extraction (met, 0.93 to 1.01 mV sigma of 40 samples in the sign-off of 0f16720, against 10.6 to 11.0 mV before the holder), and the V_BL line of the tool's baseline sigma (0.55 mV). tests/test_holder.py::test_divider_is_a_ratio_of_the_supply holds V_BL at vdd / 5 at 1.8 and 1.62 V and its sigma against the hand value.
   * - 2
     - The holder must absorb the corner shift of the rest, and its noise rule did not allow that.
     - ff_hot, gain code 3: 0.5 to 1.6 uA from the stage-2 virtual ground, about 355 e at ss_hot from an undegenerated sink.
     - serious
     - A3's replica level puts the native rest at V_BL at tt, and the holder's noise is bounded by its standing current over its degeneration voltage.
     - the holder's lines per corner in design/pad_channel.toml (standing current -284 to +209 nA through R_t, noise conductance 0.46 to 0.64 uS against 0.86 to 1.19 uS), checked at every corner by tests/test_holder.py::test_committed_holder_meets_its_rules_at_every_corner and the rules just past their limits by test_holder_rules_fail_just_past; the native rest at tt by test_native_rest_sits_at_v_bl_at_the_design_corner; spec:baseline_spread after extraction (met), and spec:enc, which still misses at ss_hot (1028 e in the sign-off of 0f16720, of which the tool puts 69 e on R_t) and stays listed.
   * - 3
     - A load gate on the virtual ground puts the load's capacitance into the feedback network.
     - ss_hot, code 0: C_gd of 12 to 36 fF across C_f of 125 fF and 0.34 to 0.56 pF of gate on the virtual grounds; about 8 to 17 % more peaking time and about 1060 e in a linear model.
     - serious
     - The pull-up gate is coupled by a capacitor to the drive of the output nfet and held at the replica level by an off pfet (quasi-floating gate); no part of the output stage touches a virtual ground, and the chain model counts the pull-up's C_gd across the output stage.
     - open: the coupled pull-up was built, run through the sign-off at commits 42f98c0 and 316ce55 and taken back, because it missed peaking_time and undershoot_mismatch once extracted (doc/pad_channel.rst, Output-stage attempts). The study's form, tried at commit fee6ce9, showed the effect of this finding. spec:inl and spec:undershoot stay listed.
   * - 4
     - The per-pulse rule of the holder was looser than the holder_tail row.
     - tt, gain code 1: 0.42 mV at the output a pulse, 0.53 % after ten.
     - moderate
     - The rule is stated at the output, 0.025 % of the peak a full-scale pulse.
     - the project row holder_tail (met, 0.018 to 0.056 % in the sign-off of 0f16720) and the per-pulse rule in the sizing (0.006 to 0.011 % of the peak predicted), with test_holder_rules_fail_just_past at 0.0250 %; the fault holder_tail_nine_times is caught by spec:holder_tail (0.14 to 0.41 %, over 0.3 % at 3 corners, in the same sign-off).

Before the fix of finding 3 was taken into the plan, a floating (Monticelli)
class-AB bias was checked and set aside. At ss and -40 C it needs about 1.66 V of
gate-source voltages before its saturation voltages (architecture, Third revision,
Output stages).
