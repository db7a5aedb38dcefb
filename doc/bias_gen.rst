Bias generator
==============

The bias generator gives the pad channel its currents: five cascoded branches of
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
  across RS. With the bulk of MPB on vdd instead, ngspice gives 7.34 uA at tt in
  place of 9.81 uA.
- Both halves of the loop are cascoded (MPBC, MNAC), so that the drain voltages of
  the pair and of the NMOS mirror do not move with the supply.
- The cascode gates come from two diodes at a fraction of the reference: ncas from
  MNNC (fed by MPNC) and pcas from MPPC (fed by MNPC). The tool checks that every
  mirror device under a cascode keeps at least 100 mV of V_DS at every corner.
- Start-up: MSP and MSQ pull node st up through 16 um of channel, and MSN pulls it
  down as soon as the NMOS diode conducts. While st is high, MS1 pulls the PMOS gate
  pg down and MS2 pulls pcas down. MS2 is needed because the PMOS cascode of the loop
  is off at zero current and would otherwise hold the loop at rest. At the operating
  point st sits within a few mV of ground. The sizing predicts 6.9 pA of injector
  leakage at ff_hot, far below the 0.1 % of I_ref (about 14 nA) that it allows, and
  ngspice gives 6.9 pA on the sized netlist (test_startup_leakage_against_ngspice).
- The branches are mirrors of the PMOS diode (isrc_fold, isrc_vbl) and of the master
  NMOS diode MNB (isnk_load, isnk_a1, isnk_ota2), each with its own cascode.
- The replica current is made in two subthreshold stages: MNR1 (1/40 of MNB, with
  cascode MNR1C) into the wide diode MPR, then MPRO (L = 4 um) with cascode MPRC. The
  tool picks the MPRO length (2, 4 or 8 um) whose current lies nearest 5 nA.

Ports
-----

Every current is drawn by a diode-connected device of the channel, or of the
testbench, on the other side.

.. list-table::
   :header-rows: 1

   * - Port
     - Kind
     - Predicted at tt
     - Range over the corners (predicted)
     - Load in the channel
   * - isrc_fold
     - source
     - 9.29 uA
     - 6.0 to 13.2 uA
     - nfet diode of the CSA fold sink M2
   * - isrc_vbl
     - source
     - 9.29 uA
     - 6.0 to 13.2 uA
     - baseline reference V_BL
   * - isrc_rep
     - source
     - 6.5 nA
     - 5.3 to 8.3 nA
     - nfet replica diode of MF and Mzero
   * - isnk_load
     - sink
     - 9.69 uA
     - 6.4 to 13.6 uA
     - pfet diode of the CSA load M5
   * - isnk_a1
     - sink
     - 9.69 uA
     - 6.4 to 13.6 uA
     - bias of A1
   * - isnk_ota2
     - sink
     - 9.69 uA
     - 6.4 to 13.6 uA
     - bias of OTA2

The reference spans 6.8 uA (ss_cold) to 13.8 uA (ff_hot), mostly through the
resistor corner and the temperature. With the testbench loads the generator draws
78 uA from the supply at tt in ngspice.

Layout
------

``dumpling_bias.layout`` places each group of design/bias_gen.toml as one row of
two-finger units in common-centroid order with a dummy unit at each end, inside its
own guard ring (a p+ ring on vss for nfet and resistor rows, an n+ ring in its own
n-well for pfet rows). The rows sit side by side in shelves with met2 tracks between
them, and each net that spans several shelves has one met3 trunk, where its port is
labelled. The cell is 87.7 um by 83.5 um.

Results
-------

The figures below come from ``bash .ci/run`` on a clean clone of commit 162cc37,
whose sign-off step is ``signoff run signoff/pad_channel.toml``.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc, lvs, pex of bias_gen
     - pass (132 devices and 8 ports match), 7338 um^2, 677 fF of wiring
   * - spec:startup on the extracted netlist, 9 corners, 1 us and 100 us ramps
     - met, settled_ratio 0.99998 to 1.00001
   * - bias_supply_spread (stretch) on the extracted netlist
     - met, 0.41 % (tt_hot) to 0.91 % (ss_cold) against 2 %
   * - bias prediction check, sized netlist, 9 corners
     - pass, worst isrc_fold at ss_cold, -5.3 % against +-10 %
   * - [[fault]] startup_removed
     - caught by spec:startup

Every current of the prediction check comes out below its prediction, by 1.7 to
5.3 %, and the PMOS branches (isrc_fold, isrc_vbl) are the furthest off at every
corner.

Crossings
---------

We ran the start-up bench once outside CI at the crossings that the corner list
leaves out, on the extracted netlist of the same commit (``signoff extract
signoff/pad_channel.toml bias_gen``, then ``python -m dumpling_bias.crossings
--netlist build/extracted/bias_gen.spice``). The settled ratio stays within
0.99996 to 1.00013 for both ramps.

.. list-table::
   :header-rows: 1

   * - Crossing
     - I_ref
   * - ss at -40 C and 1.62 V, high passives
     - 6.10 uA
   * - ff at 85 C and 1.62 V, low passives
     - 13.25 uA
   * - ss at 27 C with low passives
     - 11.79 uA
   * - ff at 27 C with high passives
     - 7.88 uA

The channel benches at the crossings come with the channel, and the study stays on
the pending list until then.
