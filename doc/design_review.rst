Design review
=============

The plan of the pad channel was reviewed twice before transistor design. Both
reviews worked cases by hand calculation and small numerical models against the
requirements, the specification and the plan. We keep each finding here with its
failing case, its severity, the fix taken into the plan (or the reason for none)
and the test or run that covers it. A finding whose covering test comes with a
later block names that test and stays marked as open until the test lands.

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
     - pulse bench and spec:peaking_time at every corner (open: comes with the channel)
   * - 2
     - Three inversions put the pulse below a 0.35 V baseline.
     - tt, full scale: the output would have to reach -0.45 V.
     - serious
     - Stage 2 is non-inverting, with its reference derived from a replica of the CSA level and V_BL.
     - inl and pulse benches, spec:inl (open: comes with the channel)
   * - 3
     - The CSA output ran out of room at full scale.
     - ss_cold, 103 fC on 0.3 pF: a 0.34 V step from 0.65 V takes the NMOS side out of saturation near 0.4 V, INL about 0.63 %.
     - serious
     - C_F is about 0.6 pF, so the full-scale step stays under 0.2 V at the worst corner, and M2 runs near gm/ID = 10.
     - inl bench at ss_cold and the crossings study (open: comes with the channel)
   * - 4
     - An nfet input pair of the first shaper amplifier could not bias at the CSA level.
     - ss_cold: 0.72 V needed against 0.65 V.
     - serious
     - A1 has a pfet common-source input at M1's current density, whose gate tracks the CSA input.
     - operating-point test of the channel at ss_cold and the spec rows at ss_cold (open: comes with the channel)
   * - 5
     - The fault input_pfet_quarter_width cannot fail spec:enc.
     - every corner: 520 to 720 e against the 1000 e limit.
     - serious
     - A second fault entry on the channel prediction check (gm -40 %, ENC +30 %). The spec:enc entry stays and its miss is listed with the measured figures.
     - [[fault]] input_pfet_quarter_width and input_pfet_quarter_width_prediction (open: come with the CSA)
   * - 6
     - The fault mzero_double_wl leaves a tail above the baseline, which an undershoot figure reads as zero.
     - 10 % of full scale: +3.7 to +7 % of the peak.
     - serious
     - undershoot_pct is the largest deviation of either sign from 5 peaking times to 20 us. A second fault mzero_half_wl gives a true undershoot.
     - undershoot bench, [[fault]] mzero_double_wl and mzero_half_wl (open: come with the pole-zero network)
   * - 7
     - The fault mirror_ratio_double on the M2 mirror lands at 1.96 mW, under the power limit.
     - tt, spec:power.
     - serious
     - The fault doubles the master mirror that feeds every branch, about 2.3 mW at tt.
     - [[fault]] mirror_ratio_double (open: comes with the channel; the master mirror is the MNB diode of bias_gen)
   * - 8
     - The capacitor trim moved the charge gain by +14 and -15 % and raised the CSA step at ff.
     - ss and ff, the gain stretch row and the CSA swing.
     - moderate
     - The trim sets R1 in stage 1 and the capacitors of stage 2, so the stage gains do not move.
     - pulse bench gain at every corner, inl bench at ff (open: comes with the shaper)
   * - 9
     - The noise budget left out the M2 bias line (a mirror of ratio k multiplies its noise by 1 + k) and underrated R1.
     - hot corners: 945 to 1257 e.
     - serious
     - The M2 and M5 gate lines are filtered inside the channel. The bias line and R1 have their own rows in the noise budget.
     - noise bench at every corner and the channel prediction check (open: come with the channel)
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
(``python -m dumpling_bias.review`` after ``make tables``), with the plan's estimates for the channel (M1 at 400 uA over
1250 um of width at L = 0.35 um, I_rep = 5 nA, C_F = 0.6 pF). The channel itself is
not sized yet, so no case was simulated on a channel netlist.

.. list-table::
   :header-rows: 1
   :widths: 4 24 26 8 22 16

   * - #
     - Case
     - What the tables give
     - Severity
     - Rule for the channel
     - Status
   * - 1
     - A pfet MF needs its gate below ground at ss_cold.
     - ss_cold: the CSA rests at 0.705 V, and a pfet MF at 5 nA (W/L = 1) needs its gate at -0.23 V, or -0.09 V at W/L = 100. At tt it sits at +0.10 V, which leaves the replica sink no room.
     - serious
     - MF, Mzero and their replica are nfet_01v8, with the gate above the CSA level (1.23 to 1.34 V over the corners). The bias generator already sources the replica current (isrc_rep) for an nfet replica diode. The channel gets a row for the gate-bias headroom and for the CSA decay time at every corner.
     - holds; not built yet (listed under unbuilt:cell:pad_channel)
   * - 2
     - With positive charge a pfet MF saturates, so full-scale pulses pile up in the CSA.
     - tt: after a 0.17 V fall of the CSA output a pfet MF carries 4.9 nA and recovers at 8.2 mV/us. An nfet MF carries 250 nA (417 mV/us), because the falling output is its source.
     - serious
     - nfet MF and Mzero for this polarity, and a full-scale pulse-train bench that checks the amplitude of later pulses.
     - holds; not built yet (listed under unbuilt:cell:pad_channel)
   * - 3
     - OTA2 has no workable input pair at the level where stage 1 rests.
     - ss_cold: stage 1 rests at 0.705 V. An nfet pair at gm/ID = 15 leaves its tail -90 mV, a pfet pair at M1's density leaves 0 V, and one 40 times less dense leaves 173 mV at rest but -97 mV at the full-scale peak.
     - serious
     - Stage 2 becomes an inverting filter with a fixed input level that suits its pair at every corner. The output polarity, baseline and reference are reworked before transistor design.
     - holds; not built yet (listed under unbuilt:cell:pad_channel)
   * - 4
     - Pole-zero matching is never simulated with mismatch, though it decides the undershoot.
     - Not checked: it needs the channel. A 5 mV threshold difference between MF and Mzero moves their conductance ratio by about 15 %.
     - serious
     - The undershoot bench runs at 10 % of full scale over fixed-seed mismatch samples as a project check, and MF, Mzero, M1 and A1 are sized from it.
     - not built yet (listed under pad_channel:spec:undershoot)
