Bias generator
==============

The bias generator gives the pad channel its currents: six cascoded branches of
about 10 uA and one replica current of a few nA for MF and Mzero. It is sized by
``dumpling_bias.bias`` from the gm/ID tables, so every size below follows from the
specification and the tables and is written to design/bias_gen.toml.

Design
------

- The reference is a PMOS beta multiplier with K = 4. MPA is the diode of the pair,
  and MPB is four times wider with the res_high_po source resistor RS in series. At
  I_ref = 10 uA the pair runs at gm/I_D of 13 (MPA) and 16 (MPB), in moderate
  inversion, where I_ref follows ln(K) / (<gm/I_D> R_S) and grows with temperature
  against the resistor.
- MPB sits in its own n-well with its bulk on its source. We do this because the
  tables are built at V_SB = 0 and would not predict the body effect of the drop
  across RS.
- Both halves of the loop are cascoded (MPBC, MNAC), so that the drain voltages of
  the pair and of the NMOS mirror do not move with the supply.
- The cascode gates come from two diodes at a fraction of the reference: ncas from
  MNNC (fed by MPNC) and pcas from MPPC (fed by MNPC).
- Start-up: MSP and MSQ pull node st up through 16 um of channel, and MSN pulls it
  down as soon as the NMOS diode conducts. While st is high, MS1 pulls the PMOS gate
  pg down and MS2 pulls pcas down. MS2 is needed because the PMOS cascode of the loop
  is off at zero current and would otherwise hold the loop at rest. At the operating
  point st sits within a few mV of ground. At commit b165337 the sizing predicts 6.94 pA of injector
  leakage at ff_hot, far below the 0.1 % of I_ref (about 14 nA) that it allows, and
  the deck of test_startup_leakage_against_ngspice gives 6.87 pA in ngspice.
- isrc_fold is a copy of the PMOS diode. isnk_load, isnk_v0 and isnk_a1 to isnk_a3
  are copies of the master NMOS diode MNB. Every branch has its own cascode.
- The replica current is made in two subthreshold stages: MNR1 (1/40 of MNB, with
  cascode MNR1C) into the wide diode MPR, then MPRO (L = 4 um) with cascode MPRC. The
  tool picks the MPRO length (2, 4 or 8 um) whose current lies nearest 5 nA.

Loads and headroom
------------------

The sizing solves every branch against the load that the channel hangs on it.
The fold sink diode, the M5 diode and the V0 copy are diodes on the far rail, so
their levels come from the tables at each corner. The other two loads are given as
the least room they leave:

- MR, the MF replica diode, sits on the V0 node with its body on vss, which the
  tables do not model. Its gate and drain sit 0.34 V under vdd at ff_hot, and this
  room is taken for every corner.
- The replica levels of A1 to A3 lie between 0.7 and 1.25 V, and the sinks are
  checked at 0.7 V.

The tool checks that every mirror device and every branch cascode keeps at least
100 mV of V_DS at every corner.

The 0.34 V at the top of the replica does not fit a cascode whose gate is pcas,
because MPRC at 5 nA needs far less V_SG than the 10 uA cascodes. MPRC therefore
has its own gate rcas, set by the pfet diode MPRG, which is fed by MNRG, a copy of
MNR1 without cascode. MPRG carries a much higher current density than MPRC, so rcas
sits a few U_T under the V_SG that MPRC needs, and that difference is the V_DS of
MPRO. The tool tries MPRG lengths of 2, 4 and 8 um with 2 or 4 fingers and keeps the
one that leaves the most V_DS to the weaker of MPRO and MPRC over the corners
(1 x 2 um, 2 fingers). MPRC sits in its own n-well with its bulk on its source, so
that its V_SG carries no body effect and the tables predict it.

The least V_DS predicted by ``python -m dumpling_bias.bias`` is as follows.

.. list-table::
   :header-rows: 1

   * - Device
     - Least V_DS
     - Corner
   * - MPRC
     - 127 mV
     - ff_hot
   * - MPRO
     - 143 mV
     - ss_cold
   * - MPB
     - 168 mV
     - ss_cold
   * - MPO_FOLD
     - 170 mV
     - ss_cold
   * - MNO_A1 to MNO_A3
     - 241 mV
     - ss_cold

Matching
--------

The levels set by isnk_a1 to isnk_a3 reach the output baseline of the channel, so
their mirror devices are sized for at most 0.3 % sigma of their own current. The
tool takes the shortest length of 2, 4 and 8 um that meets it at 10 uA. At the
gate voltage of MNB this is 8 um, with 10 fingers of 5 um (400 um^2 a device), for
0.29 %. The 5 x 2 um fingers of the other sinks give 1.04 %.

MNO_A1 to MNO_A3 are longer than MNB, so their ratio to I_ref follows the corner.
They carry 7.05 uA at ss_cold against 6.36 uA for isnk_load, and 11.6 uA at ff_hot
against 13.6 uA.

We took the Pelgrom coefficients from single devices at tt with the mismatch
section of the kit (``python -m dumpling_bias.mismatch extract --samples 500``,
500 samples each of 5 um fingers at L = 1, 2 and 8 um). They hold for one device
against the mean, so a pair differs by sqrt(2) more. The coefficients and every
figure of the Monte Carlo below come from runs at commit b165337.

.. list-table::
   :header-rows: 1

   * - Device
     - A_VT
     - A_beta
   * - nfet_01v8
     - 3.71 mV um
     - 0.075 % um
   * - pfet_01v8
     - 5.75 mV um
     - 0.129 % um

The kit draws a threshold shift only, and A_beta is what that shift leaves in the
current factor. At 1 um fingers the nfet shows about 12 % more than the fit,
because the kit scales the shift with the finger width.

The sizing writes the sigmas at tt to design/bias_gen.toml. It shifts every MOS
device in turn, in threshold and in current factor, and solves the generator
again from the tables, so the loop of the multiplier and the unequal gm/I_D of a
mirror and its diode are included. branch_sigma is the sigma of a branch against
I_ref, and mirror_sigma is that of its output mirror alone.

We compared the prediction with 60 samples of the sized netlist with the loads of
the supply testbench (``python -m dumpling_bias.mismatch montecarlo``). The mirror
sigmas from the simulation come from pairs of sinks, where MNB drops out.

.. list-table::
   :header-rows: 1

   * - Port
     - Branch, predicted
     - Branch, simulated
     - Mirror, predicted
     - Mirror, simulated
   * - isrc_fold
     - 2.97 %
     - 3.23 %
     - 1.70 %
     -
   * - isrc_rep
     - 4.03 %
     - 4.11 %
     - 3.50 %
     -
   * - isnk_load
     - 1.48 %
     - 1.33 %
     - 1.04 %
     - 0.91 %
   * - isnk_v0
     - 1.48 %
     - 1.28 %
     - 1.04 %
     - 0.91 %
   * - isnk_a1
     - 0.86 %
     - 0.76 %
     - 0.29 %
     - 0.28 %
   * - isnk_a2
     - 0.86 %
     - 0.74 %
     - 0.29 %
     - 0.24 %
   * - isnk_a3
     - 0.86 %
     - 0.69 %
     - 0.29 %
     - 0.30 %

I_ref itself has 2.50 % predicted and 2.68 % simulated. With 60 samples a sigma is
known to about 9 %. Note that the sigma of each A branch against I_ref is mostly
that of MNB, and I_ref moves every branch together, so the levels of A1 to A3
shift together by far more than their own 0.3 %.

The study runs in six decks of 10 samples with seeds 1 to 6, two at a time, in
46 s. ngspice holds about 170 MB for each sample of the generator, so one deck of
60 samples would take about 10 GB. Newton alone does not find the operating point
of so many copies, so every copy starts from the nominal node voltages.

Ports
-----

Every current is drawn by a diode-connected device of the channel, or of the
testbench, on the other side. The figures are the predictions of
``python -m dumpling_bias.bias``.

.. list-table::
   :header-rows: 1

   * - Port
     - Kind
     - Predicted at tt
     - Range over the corners
     - Load in the channel
   * - isrc_fold
     - source
     - 9.29 uA
     - 6.00 to 13.2 uA
     - nfet diode of the CSA fold sink M2
   * - isrc_rep
     - source
     - 6.4 nA
     - 5.2 to 8.2 nA
     - nfet diode MR on the V0 copy node, at 1.3 to 1.46 V
   * - isnk_load
     - sink
     - 9.69 uA
     - 6.36 to 13.6 uA
     - pfet diode of the CSA load M5
   * - isnk_v0
     - sink
     - 9.69 uA
     - 6.36 to 13.6 uA
     - pfet diode at the CSA input level V0, 0.705 to 1.0 V
   * - isnk_a1, isnk_a2, isnk_a3
     - sink
     - 9.23 uA
     - 7.05 to 11.6 uA
     - pfet diode that sets the replica level of A1, A2 or A3

The reference spans 6.76 uA (ss_cold) to 13.8 uA (ff_hot), mostly through the
resistor corner and the temperature.

The testbenches load the ports like the channel: two 5 x 2 um nfet fingers on
isrc_fold, MR as two 5 x 2 um nfet fingers standing on the V0 node, six 5 x 0.35 um
pfet fingers for V0 at the density of M1, two 5 x 1 um pfet fingers for M5, and
pfet diodes at the low, middle and high end of the A levels on isnk_a1 to isnk_a3.

Layout
------

``dumpling_bias.layout`` places each group of design/bias_gen.toml as one row of
two-finger units in common-centroid order with a dummy unit at each end, inside its
own guard ring (a p+ ring on vss for nfet and resistor rows, an n+ ring in its own
n-well for pfet rows). The rows sit side by side in shelves with met2 tracks between
them, and each net that spans several shelves has one met3 trunk, where its port is
labelled. MNO_A1 to MNO_A3 are given a row each (nmatched_a1 to nmatched_a3), 121 um
long, and MPRC gets its own row in the n-well on prx. The cell is 138.43 by
84.78 um, the bounding box of its GDS (bias_gen.area_um2 = 11735 in
``signoff run signoff/pad_channel.toml`` at commit d307a02, run by .ci/run).

Results
-------

The sign-off figures come from ``signoff run signoff/pad_channel.toml`` at commit
d307a02, run by .ci/run on a clean clone (SIGNOFF OPEN), and the prediction check
from ``python -m dumpling_bias.bias_check`` in the same CI run.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc, lvs, pex of bias_gen
     - pass (162 devices and 9 ports match), 11735 um^2, 1026 fF of wiring
   * - spec:startup on the extracted netlist, 9 corners, 1 us and 100 us ramps
     - met, settled_ratio 0.99995 to 1.00325
   * - bias_supply_spread (stretch) on the extracted netlist
     - met, 0.41 % (tt_hot) to 0.91 % (ss_cold) against 2 %
   * - bias prediction check, sized netlist, 9 corners
     - pass, worst isrc_fold at ss_cold, -5.31 % against +-10 %
   * - [[fault]] startup_removed
     - caught by spec:startup, 17 of 18 points outside 0.98 to 1.02

Every current of the prediction check comes out below its prediction, by 1.7 to
5.3 %, and isrc_fold is the furthest off at every corner.

Crossings
---------

We ran the start-up bench once outside CI at commit b165337, at the crossings
that the corner list leaves out, on the extracted netlist (``signoff extract
signoff/pad_channel.toml bias_gen``, then ``python -m dumpling_bias.crossings
--netlist build/extracted/bias_gen.spice``). The settled ratio stays within
1.00000 to 1.00225 for both ramps. The current is that of isnk_load, the
cascoded copy of the reference that the bench measures.

.. list-table::
   :header-rows: 1

   * - Crossing
     - isnk_load
   * - ss at -40 C and 1.62 V, high passives
     - 6.11 uA
   * - ff at 85 C and 1.62 V, low passives
     - 13.25 uA
   * - ss at 27 C with low passives
     - 11.79 uA
   * - ff at 27 C with high passives
     - 7.88 uA

The channel benches at the crossings come with the channel, and the study stays on
the pending list until then.
