Pad channel
===========

The channel is a charge-sensitive amplifier (CSA) with a PMOS-input folded
cascode, a feedback capacitor C_F discharged by a subthreshold nfet MF, a
self-adaptive pole-zero network (Mzero with C1), a CR-RC^2 shaper of three
inverting stages (A1, A2, A3) and its own bias generator. Positive charge into
``in`` makes the CSA output fall and the shaper output rise from its baseline.
The tool ``python -m dumpling_bias.channel`` sizes every device from the gm/ID
tables and the specification and writes design/pad_channel.toml, and
``python -m dumpling_bias.netlist design/pad_channel.toml cells/pad_channel.spice``
types out the cell. Both files are generated and committed.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in
     - input
     - pad input, C_det to ground in the testbench
   * - out
     - output
     - shaper output, 1 pF load in the testbench
   * - trim2, trim1, trim0
     - input
     - peaking-time code trim[2:0], static, a higher code gives a longer peaking time
   * - gtrim1, gtrim0
     - input
     - gain code gtrim[1:0], static, a higher code gives a lower charge gain
   * - vdd, vss
     - supply
     - 1.8 V and ground

A bit is 1 at vdd. The peaking code scales R1, C_f2 and C_f3 together from 0.52
to 1.395 of the nominal time constant in steps of 0.125. The gain code adds 9 %
of R_in3 for each step. R_in3 is outside every pole, so the gain code does not
move the peaking time. The benches find the peaking code by a binary search at
27 C for the run's process and passives, then the gain code, and hold both at the
corner's temperature.

CSA
---

- M1 is a pfet of 5 um fingers at L = 0.35 um. Its width is the one of least
  series ENC (white and flicker) at C_det = 12 pF and the current that the power
  limit leaves, with an ideal CR-RC^2 of 60 ns as the weighting.
- M2 is the fold sink near gm/I_D = 15 with a source resistor of 0.2 V. The
  resistor divides the noise current of M2 by 1 + gm R, and the M2 diode carries
  the same resistor scaled by the mirror ratio. The fold node sits at 0.4 V.
- The cascode gates come from diodes of the cascode density on a resistor, so the
  fold node is I R of a res_high_po resistor and follows the bias current
  rather than a threshold. M5 runs with 0.35 V across it.
- The gate lines of M2 and M5 and the cascode gates are filtered by 1 to 2 MOhm
  and MOS capacitors. The M3 gate filter matters, because the fold node follows
  the M3 gate and the output conductance of M1 turns its noise into current.

MF and pole-zero
----------------

MF is an nfet of W/L = 5 (10 um by 2 um) between ``in`` (drain) and ``csa_out``
(source). Its gate comes from MR, an equal nfet diode carrying I_rep from the
bias generator, whose source sits on a pfet diode at M1's density (the copy of
V0). Mzero is N = 3 copies of MF from ``csa_out`` to the A1 virtual ground, and
C1 = N C_F. R_ds of MF is V_T / I_rep, about 5 MOhm, so tau_F is about 3 us.

Shaper
------

Each amplifier is a tail-less pfet pair with both sources on vdd. The signal gate
is the virtual ground, and the reference gate sits on a replica level, a pfet
diode fed by a sink of the bias generator and filtered by 1 MOhm and a MOS
capacitor. An nfet mirror with source resistors loads the pair, and an nfet
common-source output stage with a Miller capacitor and a nulling resistor
follows. The output load pfet takes the unfiltered diode, because its drain
would otherwise feed the output back into the filtered level. The density of
each replica diode sets its level: A1 sits at V0, A2 about 0.1 V above it and A3
0.15 V below the stage-2 rest.

- Stage 1: C1 and Mzero into the A1 virtual ground, R1 parallel C_f1 in feedback,
  G1 = N C_F / C_f1 = 4.
- Stage 2: R_in2 = 100 kOhm, R_f2 = 200 kOhm parallel C_f2 (K2 = 2).
- Stage 3: R_in3 and R_f3 = 200 kOhm parallel C_f3, with K3 set for 7.8 mV/fC.

The shaper time constant is tuned in the model so that the peaking time at the
middle of the code range is 120 ns at tt, with the closed-loop poles of the
amplifiers and the CSA rise inside the model.

Model
-----

The prediction is a rational transfer function of the whole chain at each corner.
The CSA is a transconductor with its output admittance, its feedback C_F parallel
R_ds(MF) and its input capacitance. Stage 1 sees the CSA output as its Norton
admittance through C1 parallel Mzero. Each amplifier is its DC gain with the
dominant pole set by the Miller capacitor, a second pole from the output stage
and a doublet from the mirror. The impulse response gives the peaking time and
the charge gain, and the output noise of every source, integrated from 100 Hz to
1 GHz and divided by the charge gain, gives a line of the ENC prediction.
The operating points, the noise densities and the resistor values come from the
tables at the corner. The MIM capacitance, the MF gate and the switch resistance
come from one short ngspice run at each corner.

Figures
-------

The figures below come from ``signoff run signoff/pad_channel.toml`` at commit
361efd3, on the schematic of pad_channel, which has no layout yet, from
``python -m dumpling_bias.channel_check`` and from
``python -m dumpling_bias.baseline_study --corner tt --corner ss_hot --corner ff_cold --samples 40``
at the same commit. The predictions are those of design/pad_channel.toml.

.. list-table:: Rows on the schematic, worst corner
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - peaking_time
     - 110.1 to 120.1 ns over 9 corners
     - 102 to 138 ns
   * - enc
     - 637 to 967 e, worst ss_hot
     - 1000 e
   * - enc_low_noise (stretch)
     - 472 to 967 e over 27 runs, one met
     - 500 e
   * - gain (stretch)
     - 7.80 to 8.27 mV/fC
     - 7.02 to 8.58 mV/fC

.. list-table:: Prediction against ngspice at the code that the noise bench chose
   :header-rows: 1

   * - Corner
     - Peaking (predicted / ngspice)
     - ENC (predicted / ngspice)
     - Baseline sigma (predicted / 40 samples)
   * - tt
     - 103.4 / 111.1 ns (code 2)
     - 761 / 815 e
     - 9.6 / 9.8 mV
   * - ss_hot
     - 105.1 / 115.1 ns (code 0)
     - 936 / 967 e
     - 10.3 / 10.6 mV
   * - ff_cold
     - 110.2 / 116.1 ns (code 6)
     - 587 / 637 e
     - 8.4 / 8.8 mV

- The channel prediction check passes at 9 corners. The gm and I_D of M1, M2
  and the amplifier inputs lie within 6 %, the peaking time 4 to 10 % under
  ngspice, the ENC 3 to 8 % under, and the A1 level within 16.9 mV of V0
  (ff_cold).
- The model misses part of the amplifier delay, so ngspice peaks later and the
  bench chooses a lower code than the sizing predicts at most corners. At ss the
  bench takes code 0, the end of the range.
- The predicted power is 1.88 mW at ff_hot. There is no power bench yet.
- The baseline sigma is about twice the 5 mV of the baseline_spread row. A2
  carries the largest share, because its offset reaches the output with
  (1 + K2) K3.
- The open-loop gain is 77 to 79 dB for the CSA, under the 80 dB of the plan,
  and 55 to 59 dB for A2 and A3, under 60 dB (design/pad_channel.toml). Both
  bear on the INL, which the inl bench will measure.
