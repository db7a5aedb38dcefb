Pad channel
===========

The channel is a charge-sensitive amplifier (CSA) with a PMOS-input folded
cascode, a feedback capacitor C_F discharged by a subthreshold nfet MF, a
self-adaptive pole-zero network (Mzero with C1), a CR-RC^2 shaper of three
inverting stages (A1, A2, A3), a slow baseline holder that keeps the output rest
at V_BL = vdd / 5, and its own bias generator. Positive charge into ``in`` makes
the CSA output fall and the shaper output rise from its baseline.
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
     - shaper output, specified for a load of 1 pF (an ADC input). A larger load
       slows the peak and takes the phase margin of A3, so it needs a buffer.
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

M1's source is on vdd while C_det returns to ground, so noise on vdd reaches the
input as a charge of C_det times that noise. The ENC figures hold for a supply
that is quiet in the shaper's band.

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
each replica diode sets its level: A1 sits at V0 and A2 about 0.1 V above it. A3
sits where the output rests at V_BL at tt and gain code 1 without the holder. Its
replica comes in steps of four 5 um fingers, so the sizing takes the length (0.25,
0.35 or 0.5 um) and the fingers whose diode lands within 9 mV of that level and
whose output load is smallest, because the load takes its fingers at the
replica's density and hangs its drain junction on the output. At commit 506d4f3
the replica is 12 fingers at 0.35 um and the native rest at tt is 0.325 V, 35 mV
under V_BL.

- Stage 1: C1 and Mzero into the A1 virtual ground, R1 parallel C_f1 in feedback,
  G1 = N C_F / C_f1 = 4.
- Stage 2: R_in2 = 100 kOhm, R_f2 = 200 kOhm parallel C_f2 (K2 = 2).
- Stage 3: R_in3 and R_f3 = 200 kOhm parallel C_f3, with K3 set for 7.8 mV/fC.

The shaper time constant is tuned in the model so that the peaking time at the
middle of the code range is 120 ns at tt, with the closed-loop poles of the
amplifiers and the CSA rise inside the model.

Baseline holder
---------------

Without the holder the shaper output rests where the levels of A1 to A3 and the
stage gains put it, and the offsets of the three stages reach it about 11 times.
The holder keeps the rest at V_BL instead. An OTA compares the output with V_BL,
and its output current is integrated on C_H around a driver, an nfet common-source
stage with a pfet load. The driver's output (``hold_x``) returns a current through
R_t into the stage-2 virtual ground. Current into ``vg2`` lowers s2 and so raises
the output, and the OTA raises ``hold_c`` when the output sits above V_BL, which
lowers ``hold_x``.

The holder is sized for vdd = 1.8 V. At 85 C and a supply near 1.98 V its driver
reaches ground (tt and ff), the rest is no longer held, and it spreads over
mismatch nearly as without the holder.

.. list-table:: Holder devices (design/pad_channel.toml, commit 506d4f3)
   :header-rows: 1

   * - Device
     - Size
     - Role
   * - RBL_T, RBL_B
     - 8 and 2 segments of 0.69 by 105 um
     - V_BL = vdd / 5 = 0.36 V
   * - H_MS, H_MD, H_MK, H_MTD, H_MT
     - 2/8, 160/0.5, 2/8, 30/8 and 10/8 um
     - OTA tail from the M5 gate line, divided three times to about 1 nA
   * - H_MA, H_MB
     - 20/8 um each, own well on the tail node
     - OTA pair, in common centroid with dummies
   * - H_MM, H_MN
     - 20/8 um each
     - OTA mirror, in common centroid with dummies
   * - H_RF, H_CF
     - 1 MOhm, 66 pfet fingers of 5 by 5 um (10 pF)
     - 10 us filter in front of the pair's output input
   * - H_MX, H_ML
     - 10/1 um, 2/2 um
     - driver and its load, about 2 uA
   * - C_H
     - 4 MIM units of 25.6 um (5.3 pF)
     - between ``hold_x`` and ``hold_c``
   * - R_t
     - 33 segments, 1.86 MOhm at tt
     - into ``vg2``

The pair and the mirror run in weak inversion, where the tail is the largest
current that the OTA can deliver. The filter spreads each pulse over 10 us.
Without it the pair's source node took the charge of a full-scale edge through
the gate capacitance and passed it to C_H, and ten pulses moved the rest by 4 mV
at tt (the holder_tail bench on the schematic of the holder as it stood before
commit 8e71c8f, without the filter: 0.37 %).

The sizing takes these rules from the review of the third revision:

- V_BL is a ratio of vdd, so neither the bias current's error nor its drift
  reaches the output. Its sigma is 0.55 mV from the kit's mismatch of res_high_po
  (2.06 % um over the square root of the segment's area).
- R_t is as large as the room of the driver allows for the largest current that
  the holder must return at any corner and gain code, with three sigma of the
  native offsets. Its noise conductance 1 / R_t, which is the largest standing
  current over its degeneration voltage, and its gm both stay under 0.1 / R_in2.
  The driver's own noise reaches R_t through the low impedance that C_H gives
  its output, a few percent of R_t's.
- C_H holds the loop time constant C_H R_t / (gm_OTA R_f2 K3) at 1.3 ms or more at
  every corner and gain code, where 1 ms is the rule and the rest is a margin
  for the model.
- One full-scale pulse moves the rest by its area over the loop time constant,
  under 0.011 % of its peak at every corner, and the OTA's tail stays under the
  draw that a full-scale output would ask of it linearly.
- The OTA's offset from the Pelgrom coefficients and V_BL's sigma stay under
  1.5 mV together. The native sigma reaches the output divided by the loop gain.

.. list-table:: The holder at each corner (design/pad_channel.toml, commit 506d4f3)
   :header-rows: 1

   * - Corner
     - Native rest (V)
     - Standing current (nA)
     - Loop time constant (ms), fastest code / own code
     - Noise conductance (uS) / 0.1 over R_in2
     - Baseline sigma (mV)
     - Power (uW)
   * - tt
     - 0.325
     - +85
     - 1.96 / 2.10
     - 0.54 / 1.00
     - 0.99
     - 13.1
   * - tt_cold
     - 0.294
     - +162
     - 1.84 / 1.99
     - 0.55 / 1.03
     - 1.08
     - 12.2
   * - tt_hot
     - 0.371
     - -24
     - 2.18 / 2.36
     - 0.52 / 0.97
     - 0.96
     - 13.6
   * - ss
     - 0.295
     - +133
     - 2.69 / 2.69
     - 0.48 / 0.89
     - 0.98
     - 11.5
   * - ss_cold
     - 0.257
     - +209
     - 2.50 / 2.50
     - 0.49 / 0.92
     - 1.07
     - 10.8
   * - ss_hot
     - 0.330
     - +59
     - 2.97 / 2.97
     - 0.46 / 0.86
     - 0.96
     - 11.9
   * - ff
     - 0.397
     - -117
     - 1.39 / 1.72
     - 0.62 / 1.15
     - 0.99
     - 15.5
   * - ff_cold
     - 0.360
     - +1
     - 1.31 / 1.64
     - 0.64 / 1.19
     - 1.09
     - 14.3
   * - ff_hot
     - 0.452
     - -284
     - 1.55 / 1.93
     - 0.60 / 1.12
     - 0.97
     - 16.1

The standing current is the current through R_t into ``vg2`` at the corner's own
gain code. The power is the holder's share of the supply current at 1.8 V. The
holder adds a line of 37 to 69 e to the ENC prediction.

``python -m dumpling_bias.holder_check`` (``make checks``) steps a current of 10 nA
into ``vg2`` on the schematic at tt and fits the output's return to its rest.
At commit 506d4f3 it read 2.059 ms against 2.104 ms predicted (+2.2 %), and run
with ``--corner`` 1.916 against 1.934 ms at ff_hot (+1.0 %) and 2.469 against
2.496 ms at ss_cold (+1.1 %). The check fails past 20 %.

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

Layout
------

The channel is drawn by ``python -m dumpling_bias.layout pad_channel`` from
design/pad_channel.toml, with the bias generator's own layout placed whole. Each
group of the design file is a row of two-finger units (S G D G S) with a tap ring
around it. Transistor rows are in common-centroid order with a shorted dummy at
each end, resistor segments stay in series order, and the MIM units of the CSA
and of each shaper stage share one row per stage.

- M1 is 140 units in one row, with MV (3 units) near its centre, inside an n-tap
  ring that also holds every terminal of the CSA input net in that row.
- M2 with M2D, M3 with M3D, M4 with M4D, M5 with M5D and the input rows of A1 to
  A3 (MIN, MREF, the replica diode and the output load) are the mirrors that the
  design file names. MBN and MBP, which carried the odd unit of the M5 and M2 rows,
  have rows of their own, and the A2 input pair is sized in whole pairs of units
  (84 fingers, was 86) so that its row can be centred.
- MF, MR and Mzero share one row, side by side.
- Rows are packed into shelves with met2 tracks under and over each shelf and
  met3 trunks between the shelves. The bias generator takes the lowest shelf,
  with its nine pins raised on met4 over it, and the MIM row takes the highest,
  so that no met3 trunk crosses a plate.

The cell is 454.00 by 533.80 um (242,343 um^2) and the bias generator in it
138.43 by 84.78 um, the bounding boxes of their GDS at commit 0f16720 as the
generator prints them. Before the holder the cell was 392.37 by 398.53 um
(pad_channel.area_um2 = 1.5637e+05 in the sign-off of d307a02).

The CSA and the shaper keep the shelves that the first-fit packing gave them
before the holder came, and the design file fixes them (``shelves`` in its
[layout]). The holder's R_t and the OTA's input filter resistor sit in the
resistor shelf beside the stage-2 feedback, so that ``vg2`` stays short, and the
holder's other rows take two shelves of their own above the bias generator. C_H
joins the MIM shelf. A fresh first-fit packing of all rows, which we tried first,
put the rows of s1 and s2 beside the CSA's fold node (20 and 19 fF of coupling,
against under 0.5 fF before), and the extracted chain then rang at trim code 0:
a dip of 4.5 % after a 10 fC pulse at tt, gain code 3, against 0.15 % before the
holder and 0.15 % with the shelves fixed (short ngspice runs of the extracted
netlists of commits 506d4f3, d307a02 and 0f16720). The sign-off of 506d4f3 missed
peaking_time (139.1 ns at ss_hot) and undershoot_mismatch (6.6 % at tt) with that
packing. The area is what the fixed shelves cost, and the floorplan by stage of
the third revision replaces them.

The couplings that the noise and the peaking time see are those of before: the
CSA input net carries 272 fF of wiring capacitance in Magic's netlist at commit
0f16720 (286 fF before), ``vg2`` 204 fF (185 fF) and ``out`` 155 fF (220 fF).
The other signal nets of the CSA and the shaper lie between 32 % under (a3_n2,
whose A3 rows are smaller now) and 16 % over (a3_z) their figures of before, most
within 10 %.

``make structure`` reads M1 from the GDS rather than from the placement record.
It traces poly, li1, met1 to met3 and their cuts within 3 um of the M1 row, takes
every diffusion that a gate crosses as a unit, and names the traced nets by the
record's terminals. At commit db33a16 it finds the 140 units with their
gates on in, each with fold between its two gates and vdd on both sides, and
their centroid on the centre of the row. A unit drawn with drain and source
exchanged (the input_unit_swapped fault) fails the check, while lvs, which
takes a transistor's drain and source as interchangeable, passes on it
(``signoff run signoff/pad_channel.toml --only lvs`` on the patched layout at
commit 2e7396c).

.. list-table:: Shelves from the bottom (commit 0f16720)
   :header-rows: 1

   * - Shelf
     - Rows
   * - 1
     - bias generator
   * - 2 and 3
     - the holder: V_BL divider, OTA pair and mirror, tail and driver, the input filter capacitor
   * - 4
     - the resistors (segments up to 120 um long) with R_t and the filter resistor beside the stage-2 feedback, M4
   * - 5 to 15
     - M1, the mirrors, the amplifiers, the switches and inverters, MF, the MOS capacitors of the filtered lines
   * - 16
     - MIM capacitors of the CSA, the three stages and C_H

Our first extraction, before commit 311f5ff, put 48 fF between s1 and vg1, 27 fF between s2 and vg2 and
38 fF across C_F, and the peaking time at ss and code 0 grew from 114 to 136 ns.
Runs with one kind of parasitic removed gave 16 ns of that to the couplings and 5
ns to the capacitance to the supplies. The signal nets of the CSA and the shaper
(the ``quiet`` list of the design file) now never run on neighbouring tracks or
within four trunk columns of each other, which took s2 to vg2 to 18 fF but the
peaking time only to 134 ns. What stays grows with the number of MIM units (about
15 fF for each 12 um unit of C_F and C1), and the rest is spread over many pairs
of nets, mostly in the amplifier rows, where the input pair, the replica diode and
the load are interleaved.

Extraction
~~~~~~~~~~

Magic extracts one transistor per finger, and the channel's 1,900 fingers make a
bench run some 17 times longer than on the schematic. ``make pex`` takes Magic's
netlist from ``signoff extract``, merges the fingers of each device back into one
instance with the schematic's w and nf and the summed junction areas, and moves
to ground every coupling that does not join two signal nets of the design file
(the ``signal`` list: the CSA, MF and shaper nets and the amplifiers' inner
nodes). signoff signs off on this netlist, which it compares with the schematic
and with Magic's own capacitance. We compared the two reductions with single runs
of the project's decks at commit 311f5ff:

- Merging alone, on the bias generator at tt: every port within 0.5 uV of
  Magic's netlist, and the start-up ratio within 2e-6.
- Merging reads the corner's threshold shift of a device with its total width,
  exactly as the schematic does. Finger by finger, it moves the replica current
  of the bias generator by 3 % at ss and ff.
- Moving couplings to ground, on the pulse bench at ss: 133 against 134 ns and
  8.29 against 8.28 mV/fC, in half the time. On the undershoot bench at tt_cold
  and full scale: 50.3 against 49.7 %, with the same peak.

Benches
-------

Every bench is a plain ngspice deck under benches/ that ``signoff`` runs at the
9 corners, with C_det = 12 pF and 1 pF on the output. The transient benches copy
the trim search of the pulse bench (three peaking bits at 27 C, two gain bits at
the corner's temperature, and a last run at the codes found unless one of the
gain runs was already at them) and take full scale as
the charge that gives 0.8 V at the peak at those codes.

- inl: 8 charges from 5 to 100 % of full scale, closer together near the top,
  and 3 more up to 1.25 times it. A least-squares line through the peaks gives
  the largest deviation in percent of 0.8 V, and over all 11 points of 1.0 V.
  Fewer than five points print nothing.
- undershoot: one pulse at charge_fraction of full scale. The dip is taken from
  the peak to 20 us after the injection, the rise from 8 peaking times on, each
  in percent of the peak. A 1 ns step covers the first microsecond and a 30 ns
  step the rest, because a coarse step alone reads the early dip up to 0.6 points
  too deep at ss_cold (runs of commit c2199ed). A rise window that opens inside the first microsecond is
  read from the 1 ns run.
- pulse_train: ten full-scale pulses 5 us apart. Each peak is the highest output
  in its slot above the rest level before the first pulse.
- csa_decay: the CSA output after 10 % of full scale, time from the injection to
  1/e of its deepest point. A step that has not decayed by 40 us prints 40.
- power, baseline: operating points. The baseline is taken at gain code 0,
  whose R_f3 / R_in3 multiplies the stage offsets most. With the holder it reads
  the offsets of the OTA and of V_BL.
- holder_tail: ten full-scale pulses 5 us apart as in pulse_train, then the
  largest departure of the output from its rest between 20 us and 1 ms after the
  last pulse, in percent of the first peak. The transient runs at reltol 1e-5
  with a 1 us maximum step and Gear integration, because the trapezoidal rule
  leaves a ringing of about 7 uV after the last pulse at that step. On the
  schematic of commit 86c1ff5 (before the holder) at tt the figure read 0.00082 %
  at a 50 ns step and 0.00091 % at 1 us.
- channel_startup: a 100 us supply ramp from 0 V with every node at 0 V (the trim
  pins at 0 V), then the output at 20 ms against the operating point that an op
  of the same deck finds. Gear at a 50 us maximum step, where the trapezoidal
  rule alternates by 0.6 mV from step to step on a settled output.

The hand checks in tests/ run the same decks on ideal stand-ins of the channel
(tests/cases) and hold each figure to a value computed in the test: the
undershoot of an ideal CR-RC^2 (0.005 % from 8 peaking times, against 0.84 %
from 5), tails of either sign, complex poles with Q = 0.8 (a dip of 4.67 % before
4 peaking times), the INL of quadratic and clipped transfers, the train
figure of known pile-ups by superposition, the tail of a linear holder of known
time constant behind an ideal CR-RC^2 (0.27 and 0.33 % on either side of the
limit), and the start-up of a first-order settling and of a latch that the ramp
sets.

Figures
-------

The figures below come from ``signoff run signoff/pad_channel.toml`` at commit
0f16720 in the work tree, on the extracted netlist of
pad_channel (``make pex``). drc, lvs and pex pass for pad_channel and bias_gen in
the same run. Its verdict was SIGNOFF FAIL for two items outside the rows below:
the pending row of baseline_spread, which nothing failed under any more, and the
fault table_gm_halved, whose build failed because the sizing now refuses the
damaged tables (the next commits drop the row and give that fault as a command).
The inl bench prints inl_wide at every corner, 2.33 % at ff_hot
(13.5 % before the holder, in the sign-off of d307a02) to 33.4 % at ss_cold.

.. list-table:: Rows on the extracted netlist over the 9 corners (commit 0f16720)
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Status
   * - peaking_time
     - 114.1 to 134.1 ns, worst ss_hot at code 0
     - 102 to 138 ns
     - met
   * - enc
     - 712 to 1028 e, worst ss_hot
     - 1000 e
     - missed at ss_hot
   * - inl
     - 1.35 % (ff_hot) to 30.0 % (ss_cold), 19.9 % at tt
     - 0.5 %
     - missed at 9 corners
   * - undershoot
     - 0.033 to 0.40 % at 10 % of full scale, 0.051 to 24.7 % at full scale (worst tt_cold)
     - 1 %
     - missed at 5 runs, all at full scale
   * - undershoot_mismatch
     - 120 samples, worst 0.29 % (ss_cold)
     - 1 %
     - met
   * - power
     - 0.897 to 1.837 mW, worst ff_hot
     - 2.0 mW
     - met
   * - baseline_spread
     - 0.93 to 1.01 mV sigma of 40 samples
     - 5 mV
     - met
   * - pulse_train (project)
     - 0.056 to 0.61 %, worst ff
     - 1 %
     - met
   * - csa_decay (project)
     - 2.96 to 5.88 us
     - 1 to 10 us
     - met
   * - mf_headroom (project)
     - 0.346 V worst, ff_hot
     - 0.25 V
     - met
   * - holder_tail (project)
     - 0.018 to 0.056 %, worst ff_hot
     - 0.3 %
     - met
   * - channel_startup (project)
     - 0.0002 to 0.23 mV, worst ss_hot
     - 8 mV
     - met
   * - gain (stretch)
     - 7.94 to 8.72 mV/fC, over 8.58 at ff_hot
     - 7.02 to 8.58 mV/fC
     - missed at 1 corner
   * - enc_low_noise (stretch)
     - 524 to 1028 e over 27 runs
     - 500 e
     - missed in 27 runs

The baseline is now the holder's. The tool predicts it from the Pelgrom
coefficients of the OTA, the mismatch of V_BL's segments and the native sigma over
the loop gain, at the gain code of the bench (0):

.. list-table:: Baseline sigma, predicted (design/pad_channel.toml) and of 40 samples (sign-off of 0f16720)
   :header-rows: 1

   * - Corner
     - Predicted (mV)
     - 40 samples (mV)
     - Native, predicted (mV)
   * - tt
     - 0.99
     - 0.946
     - 10.06
   * - tt_cold
     - 1.08
     - 1.008
     - 10.08
   * - tt_hot
     - 0.96
     - 0.929
     - 10.14
   * - ss
     - 0.98
     - 0.943
     - 10.58
   * - ss_cold
     - 1.07
     - 1.003
     - 10.83
   * - ss_hot
     - 0.96
     - 0.928
     - 10.80
   * - ff
     - 0.99
     - 0.949
     - 8.92
   * - ff_cold
     - 1.09
     - 1.015
     - 8.84
   * - ff_hot
     - 0.97
     - 0.931
     - 8.96

The prediction lies 3 to 8 % over the samples at every corner. A sigma of 40
samples carries about 11 % of its own error at one sigma, so the agreement says
that no large source is missing, not that the lines are exact. The native column
is the sigma that the stages would give without the holder (10.6 to 11.0 mV in the
sign-off of d307a02). ``python -m dumpling_bias.baseline_study --seed N --samples
M`` draws a fresh set as a score.

With the output at 0.36 V instead of 0.56 to 0.87 V the stages have more room at
full scale: the full-scale undershoot runs over 1 % fell from 6 to 5, the worst
from 48.6 to 24.7 %, and inl at ff_hot from 5.26 to 1.35 %. The slew of the
class-A outputs of A1 and A3 stays, and so do the inl and undershoot misses.

Before the holder
~~~~~~~~~~~~~~~~~

We ran every bench of the channel on the schematic at commit 311f5ff
(``signoff sim signoff/pad_channel.toml BENCH --schematic``, without mismatch
samples) to see what extraction moved. The inl bench has changed since, so its
row comes from ``signoff sim signoff/pad_channel.toml inl --schematic`` at commit
d307a02. The extracted column is the sign-off of d307a02 above.

.. list-table:: Worst figure on the schematic (commit 311f5ff, inl at d307a02) and on the extracted netlist (commit d307a02)
   :header-rows: 1

   * - Row
     - Schematic
     - Extracted
     - Change
   * - peaking_time
     - 110.1 to 120.1 ns
     - 109.1 to 136.1 ns
     - +13 % at the top, the slow corners stay at code 0
   * - enc
     - 969 e (ss_hot)
     - 1007 e (ss_hot)
     - +3.9 %, now over the limit
   * - inl
     - 30.7 % (ss_cold), 8.0 % at tt
     - 28.4 % (ss_cold), 17.4 % at tt
     - worse at every corner but ss and ss_cold
   * - undershoot
     - 5.42 % (ss_cold, full scale)
     - 48.6 % (tt_cold, full scale)
     - 2 runs over the limit become 6, all at full scale
   * - power
     - 1.836 mW (ff_hot)
     - 1.834 mW (ff_hot)
     - none
   * - pulse_train
     - 0.31 % (ff)
     - 0.028 % (ff_hot)
     - -91 %, both far under 1 %
   * - csa_decay
     - 2.65 to 5.78 us
     - 2.98 to 5.89 us
     - +12 % at the short end
   * - mf_headroom
     - 0.345 V (ff_hot)
     - 0.346 V (ff_hot)
     - none
   * - gain (stretch)
     - 7.82 to 8.39 mV/fC
     - 8.00 to 9.08 mV/fC
     - +8 % at the top, over 8.58 at the three ff corners

The shaper slows because the couplings of its nets add to the feedback
capacitors, and the fast corners, which sat at high peaking codes, now need
lower ones. The charge gain rises at ff because the gain code cannot take it
further down. At full scale the extra load on s1, s2 and out lengthens the slew
of A1 and A3 that the inl and undershoot misses come from (see Large signals).

The figures that the previous sign-off (commit a6977db, on the schematic) gave
for peaking and noise were read partly at the wrong gain code. When the search's
gain run 4 passed and run 5 failed, the decks went back to run 4's figures but
left the trim sources at run 5's code, so every later transient and the .noise
ran at the rejected code. The decks now set the sources back, and
tests/test_bench_codes.py holds the case on an ideal stand-in. The noise run at
ss_hot on the extracted netlist is such a case.

The prediction table below is the one of commit a6977db, before the A2 input
pair was sized in whole pairs of units and before that fix. Its predictions are
those of design/pad_channel.toml at that commit, and its bench figures come from
``signoff run signoff/pad_channel.toml`` at that commit, on the schematic.

Power, baseline sigma, tau_F and the MF gate margin are predicted by the tool at
every corner. The baseline prediction is the one at gain code 0, where the bench
measures.

.. list-table:: Prediction against the benches
   :header-rows: 1

   * - Corner
     - Power (predicted / bench)
     - Baseline sigma (predicted / bench)
     - tau_F (predicted / bench)
     - VDD minus MF gate (predicted / bench)
   * - tt
     - 1.366 / 1.336 mW
     - 10.2 / 10.3 mV
     - 2.40 / 4.07 us
     - 0.384 / 0.398 V
   * - tt_cold
     - 1.058 / 1.028 mW
     - 10.4 / 10.4 mV
     - 1.91 / 3.80 us
     - 0.459 / 0.452 V
   * - tt_hot
     - 1.569 / 1.537 mW
     - 10.4 / 10.6 mV
     - 2.74 / 4.28 us
     - 0.318 / 0.347 V
   * - ss
     - 1.183 / 1.161 mW
     - 10.1 / 10.2 mV
     - 3.23 / 5.47 us
     - 0.400 / 0.402 V
   * - ss_cold
     - 0.921 / 0.893 mW
     - 10.4 / 10.4 mV
     - 2.56 / 5.13 us
     - 0.471 / 0.456 V
   * - ss_hot
     - 1.360 / 1.334 mW
     - 10.3 / 10.6 mV
     - 3.70 / 5.78 us
     - 0.336 / 0.351 V
   * - ff
     - 1.634 / 1.598 mW
     - 10.3 / 10.4 mV
     - 1.72 / 2.92 us
     - 0.368 / 0.396 V
   * - ff_cold
     - 1.264 / 1.230 mW
     - 10.3 / 10.4 mV
     - 1.36 / 2.65 us
     - 0.444 / 0.450 V
   * - ff_hot
     - 1.880 / 1.843 mW
     - 10.4 / 10.6 mV
     - 1.95 / 3.05 us
     - 0.299 / 0.345 V

- The power is predicted 2 to 3 % high at every corner, and the baseline sigma
  within 3 % of 40 samples. A2 carries the largest share of the baseline, because
  its offset reaches the output with (1 + K2) K3.
- The tool predicts tau_F 35 to 50 % short. Its model takes R_ds(MF) as V_T / I_rep
  at V_DS = 0, and the bench measures the decay of a 14 to 19 mV step, where MF
  is no longer at V_DS = 0. Both lie inside the 1 to 10 us of csa_decay.
- The netlist is the one of commit 361efd3, and the pulse and noise benches give
  the same figures. The predictions of peaking time and ENC at the codes that
  the noise bench chose stay as noted there: 103.4 against 111.1 ns and 761
  against 815 e at tt, 105.1 against 115.1 ns and 936 against 967 e at ss_hot,
  110.2 against 116.1 ns and 587 against 637 e at ff_cold. The model misses part
  of the amplifier delay, so the bench takes a lower peaking code than the
  sizing predicts, and code 0 at ss.
- The open-loop gain is 77 to 79 dB for the CSA, under the 80 dB of the plan,
  and 55 to 59 dB for A2 and A3, under 60 dB (design/pad_channel.toml).

Large signals
-------------

Up to the output-stage attempts, the figures of this section come from the
schematic of commit c2199ed, before the layout. The charge gain grows with the
charge: 7.80 mV/fC at 10 fC, 8.40 at 50 fC and 10.4 at 100 fC at tt (peaking code
2, gain code 2). The charge that gives 0.8 V at the small-signal gain gives 0.81
to 1.16 V at the peak over the corners, which is where the inl misses, and at ss
and ss_cold (peaking code 0) the full-scale pulse rings and leaves the undershoot
misses. The pulse_train and csa_decay figures are taken at the same full scale.

We traced it with single transients on copies of the netlist, outside the
repository, each with one change:

- The output load of A1 is a pfet current source of 19 uA at tt (14.5 uA at
  ss_cold). At full scale s1 must rise at about 40 mV/ns, and the load must feed
  N times the input current and the Miller capacitor as well. A1 slews, its
  virtual ground moves by -88 and +77 mV, and it overshoots when it recovers.
  With an ideal A1 the gain at tt is flat within 1 % from 10 to 100 fC.
- At ss_cold the load of A3 (33 uA, 25 uA near the top of the swing) slews too,
  and the output overshoots to 1.67 V.
- A1 rests 4 to 13 mV below the CSA input at tt, ss_cold and ff_hot, so Mzero returns only part of N times
  the MF charge at 10 fC. This costs 1.5 to 4 % of the small-signal gain but 0.3 %
  of INL at most.
- Holding the MF gate with an ideal source, making MF and Mzero linear, or
  making the CSA ideal moves the gain at 100 fC by under 0.3 %.

.. list-table:: Output-stage changes in the study, INL deck of the project
   :header-rows: 1

   * - Change
     - INL at tt / ss_cold / ff_hot
     - Power at tt / ff_hot
   * - A1 load x3, A3 load x2
     - 0.15 / 0.28 / 0.06 %
     - 1.481 / 2.024 mW
   * - A1 load x3, A3 load gate on its virtual ground
     - 0.13 / 0.14 / 0.09 %
     - 1.408 / 1.934 mW
   * - A1 load gate on its virtual ground x2, A3 load gate on its virtual ground
     - 0.10 / 0.06 / 0.12 %
     - 1.375 / 1.893 mW
   * - both load gates on the virtual grounds, no extra current
     - 0.20 / 0.49 / 0.07 %
     - 1.341 / 1.849 mW

A load gate on the stage's own virtual ground gives a class-AB pull-up at the
same rest current, but it leaves a slow dip after the peak, 0.35 to 0.83 % at
ss_cold and 10 % of full scale in the rows above. A larger C_F, a larger C_f1, a
smaller N, a series resistor ahead of C1 and smaller Miller capacitors did not
help. None of these changes is in the design yet. inl_wide misses at ff_hot with
each of them (5.4 to 7.5 %), because the output rests at 0.87 V there and clips
about 0.92 V above it.

Output-stage attempts
~~~~~~~~~~~~~~~~~~~~~

We tried four class-AB shapers and four class-A shapers with larger loads
against the inl and undershoot misses. Each one was sized by the tool, drawn,
extracted and run through ``signoff run signoff/pad_channel.toml``, whole or with
``--only spec``, at the commit named in the table. Once extracted, none of them
meets inl and undershoot together, and each misses undershoot_mismatch, which
the signed-off shaper meets. The signed-off shaper is therefore still the
class-A one above (the design of commit 21f98a0, taken back at commit 09bfd06).

.. list-table:: Extracted figures of the attempts, 9 corners
   :header-rows: 1

   * - Attempt
     - peaking_time
     - inl
     - undershoot
     - undershoot_mismatch
   * - 1: pull-up gate coupled to the output nfet's drive, rests 20, 20 and 40 uA, GBW 100 MHz (commit 42f98c0, whole run)
     - up to 148 ns (ff_hot)
     - 0.07 to 0.52 %
     - 0.16 to 3.07 %
     - up to 18.5 %
   * - 2: attempt 1 with a 60 degree loop margin and 0.5 um mirrors (not committed)
     - 119 to 156 ns
     - 0.31 to 0.92 %
     - 5.7 to 21 %
     - 4 to 22 %
   * - 3: rests 12, 12 and 24 uA, pull-ups in rows of their own (commit 316ce55, ``--only spec``)
     - 117 to 164 ns
     - 0.36 to 1.42 %
     - 12.6 to 36.3 %
     - 6.2 to 34.7 %
   * - 4: the loads of A1 (40 uA) and A3 on their own virtual grounds (commit fee6ce9, whole run)
     - 117 to 144 ns
     - 0.09 to 0.31 %
     - 0.08 to 16.2 %
     - 0.08 to 13.8 %
   * - 5: A1 class-A at 60 uA, the load of A3 on its virtual ground (commit 600b9ef with these changes, whole run)
     - 119 to 144 ns
     - 0.14 to 0.90 %
     - 0.03 to 40.5 %
     - 0.01 to 26.1 %
   * - 6: class-A loads of 60, 20 and 70 uA (commit 600b9ef with these currents, whole run)
     - 109 to 140 ns
     - 1.13 to 8.99 %
     - 0.07 to 25.9 %
     - 0.08 to 15.8 %
   * - 6b: attempt 6 with each load in a row of its own and the mirror nodes, fold and x5 kept off the tracks beside other quiet nets (commit 600b9ef with these changes, ``--only spec``)
     - 115 to 139 ns
     - 0.29 to 6.67 %
     - 0.06 to 17.8 %
     - 0.03 to 8.5 %
   * - 7: attempt 6 with no source resistors under the amplifier mirrors (commit 2979637 with these changes, ``--only spec``)
     - 117 to 127 ns
     - 0.15 to 7.38 %
     - met, 18 runs
     - 0.11 to 1.06 %
   * - 8: attempt 7 with K2 of 1.5 (commit 2979637 with these changes, ``--only spec``)
     - 116 to 132 ns
     - 0.23 to 9.53 %
     - met, 18 runs
     - 0.03 to 4.17 %

The limits are 102 to 138 ns, 0.5 %, 1 % and 1 %. The figures below come from
the runs of the table, from the same benches on the schematic at the same
commits, and from single runs of the project's decks on copies of each
attempt's extracted netlist with some parasitics removed. The first attempt passes on
the schematic (inl 0.054 to 0.134 %, undershoot at most 0.36 %) and rings once
extracted. Grounding the extracted capacitances one net at a time in copies of
its netlist put the cause on the inner nodes of A2. The mirror node carries
about 210 fF of wiring and the drive node about 240 fF. Because the reference
gate of the pair is held, every signal current passes the nfet mirror, whose
source resistors hold its gm near 1/R. The mirror is then a full pole at the
loop crossover, not the doublet of the model.

The coupled pull-up is the larger problem. It rests at the replica's current
density, so at 20 uA the pull-up of A2 is 710 um wide and its coupling
capacitor adds about 0.5 pF to the drive node. A short pull-up would be small,
but a 0.15 um pull-up against a replica of 0.35 to 0.5 um rests anywhere from
10 to 300 uA over the corners. At rests that keep the power under 2 mW, the
second pole of each stage sits at gm_out / C_load, 25 to 40 MHz, and a stage
loop with 60 degrees of margin then allows 31 to 39 MHz of GBW. No shaper time
constant between 20 and 100 ns then peaks at 120 ns. The margin that sized the
third attempt read 5 to 15 degrees high, because it took the phase from the
lowest frequency of its sweep, where the dominant pole had already turned. A
two-pole case against the closed form found it (57.7 degrees against 51.8).
With the margin corrected, the third attempt's stages keep about 50 degrees, and
its schematic already dips 3.8 mV under the baseline after a 70 mV peak at tt.

The fourth attempt is the study's form with A1 at twice its current. It meets
inl at every corner after extraction, but the gates on the virtual grounds slow
the slow corners past 138 ns and the stages ring at tt and ss (undershoot 5.7
to 16.2 %, at 10 % of full scale as well). On the schematic its charge gain
reads 9.1 to 10.3 mV/fC, 13 to 29 % over the model at the same codes, so the
model misses an effect of the load gate that we have not found. ENC rises to
1117 e at tt_hot.

The fifth attempt keeps only A3's load on its virtual ground and gives A1 a
class-A load of 60 uA. It fares worse than the fourth. The sixth drops the
class-AB idea and takes the study's larger class-A loads at 60, 20 and 70 uA,
which the sizing fits under the power limit by giving up some M1 current
(predicted ENC 940 e at ss_hot). Its extracted inl is 1.1 to 9.0 %, so larger
loads alone do not cure the extracted channel. In the fifth attempt M2 came out
at 43 two-finger units, which the common-centroid row refuses. The sizing then
took the fold sink in pairs of units, a change that leaves the signed-off
design as it is.

The extracted netlist of the sixth attempt showed 17 to 31 fF between each
stage's output and its own mirror node (a1_n1 to s1, a2_n1 to s2, a3_n1 to out),
a positive feedback path round the second stage. With every load in a row of its own and
the mirror nodes, fold and x5 kept off the tracks beside other quiet nets (6b),
those couplings fell under 8 fF and undershoot_mismatch from 15.8 to 8.5 %.
The same layout on the signed-off class-A sizes raises undershoot_mismatch from
0.46 to 1.87 % (tt, 20 of 120 samples over 1 %), so it is not kept. At
tt, codes 3 and 1 and 10 fC, we then removed parasitics from copies of the 6b
netlist, which reads 9.15 mV/fC at 131 ns whole. All of them removed gives
8.27 mV/fC at 121 ns, against 8.15 on the schematic. The couplings alone slow the peak to 131 ns. The capacitances to the
supplies alone raise the gain to 9.55 mV/fC, a stage response that is less
damped, and no single group of nets carries it (the mirror nodes, drive nodes,
virtual grounds and outputs each take 1.6 to 4 % of it away). The amplifiers
therefore need more phase margin once extracted, with the mirror modelled as a
full pole and the wiring of the inner nodes counted, before any output stage is
added.

The seventh attempt tests that. Without the mirror source resistors the mirror
poles move from 30 to 45 MHz up to 88 to 109 MHz in the model, and the extracted
channel meets peaking_time (117 to 127 ns) and undershoot at every run. Six of
the 120 mismatch samples at tt read 1.00 to 1.06 %, and the ENC rises to 1287 e
at ss_hot, because the mirror noise is no longer divided. inl still misses at
7 corners, worst at the cold ones (7.1 % tt_cold, 7.4 % ss_cold). At tt_cold and
full scale the output peaks 0.95 V above its rest instead of 0.8 V, with the
stage-3 virtual ground 34 mV off at the peak, so A3 loses its loop near the top
of its swing. A smaller K2 (eighth attempt, which lowers out's rest by
0.15 to 0.19 V) makes inl worse (9.5 % at tt_cold), so the rest is not the
cause.

