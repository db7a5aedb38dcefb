# dumpling-bias

dumpling-bias is a gm/ID sizing tool for a TPC pad channel on the SKY130 1.8 V devices (nfet_01v8, pfet_01v8), and the channel that it sizes. The channel is a charge-sensitive amplifier with a PMOS-input folded cascode, a feedback capacitor discharged by a subthreshold MOS, a self-adaptive pole-zero network, a CR-RC^2 shaper, a baseline holder and its own bias generator. The tool builds gm/ID tables from ngspice at every corner of the specification, sizes each device from the tables, types out the SPICE netlists, draws the layouts with laygo2 on our own SKY130 templates and grids, and hands the result to `signoff`. The specification is signoff/pad_channel.limits.toml, a copy of the locked file.

The channel and its bias generator are sized, typed out, laid out and signed off after extraction at every corner. The channel's layout holds the bias generator's layout as a cell of its own. Every item that is still open stands in signoff/pending.

## Use

On a new machine, from the top of the clone:

```
make          # Python environment, tables, sizing, netlists, layouts and sign-off
make test     # the same build, then the unit tests, the prediction checks and the sign-off
```

Both make the Python environment in .venv when it is missing or incomplete (python3.11 -m venv and pip install -e .). `make tables`, `make size`, `make netlists`, `make layout`, `make pex`, `make structure`, `make checks` and `make signoff` run one step each, and `make size-channel` and `make channel-check` the channel's part of a step. `make benchmark` times the table build against one ngspice start per bias point. `PYTHON` names another environment (CI gives its own), and `JOBS` sets how many ngspice runs go side by side (default: every core).

To size the channel for another detector capacitance, run `.venv/bin/python -m dumpling_bias.channel --c-det 6 --out design/other.toml`. Without `--c-det` the tool takes C_det from the enc row of the specification (12 pF), and it stops with a message and leaves the design file as it was when the specification, the tables or the levels do not allow a channel.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | gm/ID tables, benches, prediction checks, with `libs.tech/combined/sky130.lib.spice` of sky130A under `PDK_ROOT` |
| Magic 8.3 and netgen | extraction and LVS, run by `signoff` |
| KLayout | DRC, run by `signoff` |
| `signoff` | the project's sign-off. A block is signed off only when the last line of `signoff run signoff/pad_channel.toml` reads SIGNOFF PASS |
| Python 3.11 | numpy, scipy, pandas, jinja2, spicelib, pytest, laygo2, and gdspy and PyYAML, which laygo2 needs but does not declare |

Every package named in the requirements is served by the package index, so none was replaced.

## Flow

| Step | Command | Output |
|---|---|---|
| tables | `python -m dumpling_bias.tables` | build/tables/CORNER/: I_D, gm, g_ds, C_gg and the white and flicker drain noise, per um, one ngspice process per corner |
| sizing | `python -m dumpling_bias.bias`, then `python -m dumpling_bias.channel` | design/bias_gen.toml and design/pad_channel.toml (generated, committed) |
| netlists | `python -m dumpling_bias.netlist design/NAME.toml cells/NAME.spice` | cells/bias_gen.spice and cells/pad_channel.spice (generated, committed) |
| layout | `python -m dumpling_bias.layout bias_gen`, then `pad_channel` | build/gds/CELL.gds and the placement record build/gds/CELL.layout.json (never committed) |
| extraction | `signoff extract signoff/pad_channel.toml pad_channel -D merged=""`, then `python -m dumpling_bias.pex` | build/pex/pad_channel.spice, Magic's netlist with the fingers of each device merged, which sign-off simulates |
| layout structure | `python -m dumpling_bias.layout.structure RECORD GDS` | common-centroid mirrors with dummies, the interdigitated M1 and its guard ring, for both cells |
| prediction checks | `python -m dumpling_bias.bias_check`, `python -m dumpling_bias.channel_check`, `python -m dumpling_bias.holder_check` | build/checks/bias/report.txt, build/checks/channel/report.txt, and the holder's loop time constant against a transient on stdout |
| sign-off | `signoff run signoff/pad_channel.toml` | build/signoff/pad_channel/report.json |

Studies that run outside CI: `python -m dumpling_bias.crossings` runs the start-up bench at the crossings that the corner list leaves out, `python -m dumpling_bias.review` prints the level estimates behind the second plan review (doc/design_review.rst), `python -m dumpling_bias.mismatch` extracts the Pelgrom coefficients and runs a Monte Carlo of the bias generator, and `python -m dumpling_bias.baseline_study` runs the channel's output baseline over mismatch samples. The study takes `--seed` (of the first sample) and `--samples`, both positive whole numbers, so a fresh draw can be scored against the prediction, for example `--corner ss_hot --seed 1001 --samples 100`. A draw is a score and gates nothing.

The committed design files and netlists must equal what the tool generates from the specification, and `make test` fails when they differ. The comparison (`make current`) needs git and a work tree with a commit, and it fails without them.

## Pad channel

The CSA has a pfet input M1, a fold sink M2 with a source resistor, filtered gate lines and cascode gates, and an nfet MF whose gate comes from the replica MR on a copy of the CSA input level. Mzero (three times MF) and C1 (three times C_F) cancel the MF pole. Three inverting two-stage amplifiers, each a tail-less pfet pair against a filtered replica level, form the CR-RC^2 shaper. A slow baseline holder keeps the output rest at V_BL, vdd / 5 from a res_high_po divider: a current-limited OTA of about 1 nA integrates the output's difference from V_BL on C_H around a driver, and the driver returns a current through R_t into the stage-2 virtual ground, with a loop time constant of 1.3 ms or more. doc/pad_channel.rst gives the design, the model behind the predictions and the figures.

| Port | Direction | Description |
|---|---|---|
| in | input | pad input, positive charge into the node |
| out | output | shaper output, rises from its baseline |
| trim2, trim1, trim0 | input | peaking-time code trim[2:0], a higher code gives a longer peaking time |
| gtrim1, gtrim0 | input | gain code gtrim[1:0], a higher code gives a lower gain |
| vdd, vss | supply | 1.8 V and ground |

Every bench is a plain ngspice deck under benches/ that `signoff` runs at each corner, with C_det of 12 pF and 1 pF on the output. The transient benches first find the peaking code by a binary search at 27 C and then the gain code at the corner's temperature, in the same ngspice run, and print both codes with their figures. Full scale is the charge that gives 0.8 V at the peak, taken from the small-signal gain at those codes.

| Bench | Prints | What it runs |
|---|---|---|
| pulse | peaking_ns, gain_mv_fc | 10 fC in 1 ns |
| noise | enc_e | .noise from 100 Hz to 1 GHz, divided by the charge gain |
| inl | inl_pct, inl_1v_pct | 8 charges from 5 to 100 % of full scale and 3 more up to 1.25 times it, least-squares line through the peaks; a point still rising at the end of its window runs again over twice as long, and the log names each point that is lost and why |
| undershoot | undershoot_pct | one pulse at charge_fraction of full scale, 20 us, the deeper of the dip after the peak and the rise after 8 peaking times |
| pulse_train | train_pct | ten full-scale pulses 5 us apart, the largest change of a later peak against the first |
| csa_decay | tau_f_us | the CSA output after 10 % of full scale, time to 1/e |
| power | power_mw, mf_gate_margin_v | operating point, supply current of the channel with its bias generator |
| baseline | baseline_mv | operating point at gain code 0, one mismatch sample a run |
| holder_tail | tail_pct | ten full-scale pulses 5 us apart, then the largest departure of the output from its rest from 20 us to 1 ms after the last, in percent of one peak |
| channel_startup | startup_error_mv | a 100 us supply ramp from 0 V with every node at 0 V, then the output at 20 ms against the operating point |

## Bias generator

A PMOS beta multiplier (K = 4, moderate inversion) sets the reference current through a res_high_po source resistor. The wide pfet of the pair sits in its own n-well with its bulk on its source, so that its threshold carries no body effect and the tables predict it. Both halves of the loop are cascoded, and a start-up branch pulls the PMOS gate and the PMOS cascode gate down until the NMOS diode conducts. The master NMOS diode and the PMOS diode feed cascoded branches for the channel. The MF/Mzero replica current comes from two ratioed subthreshold stages, and its cascode has its own gate, so that it works with the 0.34 V that the MR diode leaves under vdd. The mirrors of isnk_a1 to isnk_a3 are 8 um long, for 0.3 % sigma of their own current. `python -m dumpling_bias.mismatch` holds the Pelgrom coefficients of the kit and the two mismatch studies (extraction from single devices, Monte Carlo of the sized generator). The notes in doc/bias_gen.rst give the design and its figures.

| Port | Direction | Current at tt (predicted) | Use in the channel |
|---|---|---|---|
| vdd, vss | supply | | 1.8 V and ground |
| isrc_fold | sources | 9.3 uA | diode of the CSA fold sink M2 |
| isrc_rep | sources | 6.4 nA | MR, the MF replica diode, on the V0 copy node |
| isnk_load | sinks | 9.7 uA | diode of the CSA load M5 |
| isnk_v0 | sinks | 9.7 uA | pfet diode at the CSA input level V0 |
| isnk_a1, isnk_a2, isnk_a3 | sinks | 9.2 uA | pfet diode that sets the replica level of A1, A2 or A3 |

## Layout

The generator places each group of the design file in a row of two-finger units (S G D G S), in common-centroid order with a shorted dummy at each end and a tap ring around the row. Resistor segments stay in series order, and the MIM units of each stage's capacitors share one row. Rows are packed into shelves, with met2 tracks under and over every shelf and met3 trunks between shelves. The bias generator sits whole on the lowest shelf, its pins brought up on met4, and the capacitors sit on the highest shelf, so that no met3 trunk crosses either. A design file can fix the groups of some shelves (`shelves` in its [layout]); the channel's does, so that the CSA and the shaper keep the packing that they had before the baseline holder, whose rows take shelves of their own. The signal nets of the CSA and the shaper never run on neighbouring tracks or trunk columns, because their coupling adds to the feedback capacitors. A design file that the templates can't draw (a finger width or length without a model bin, a mirror with two devices of an odd number of units, a MIM unit that is not square) stops the generator with a message, and no GDS is left.

Magic extracts one transistor per finger, and the benches run about 17 times longer on that netlist (at commit 311f5ff the pulse bench at ss took 239 s with the schematic written out finger by finger, against 14 s). `make pex` therefore merges the fingers of each device back into one instance with the schematic's w and nf, sums their junction areas and keeps every capacitor, and signoff takes the result as the project's extracted netlist (`extracted` of the pad_channel cell), which it compares with the schematic and with Magic's capacitance. A device merged this way reads the corner's threshold shift with the total width, exactly as the schematic does.

The merge reads comments, the .subckt, .ends and .global cards, C and R lines, and X lines of the five kit devices in the channel's extraction (nfet_01v8, pfet_01v8, res_high_po_0p69, res_high_po_1p41 and cap_mim_m3_1). It stops with a message and leaves no netlist on any other line, on a .subckt left open or an .ends with none open, on a netlist without a transistor, and on a signal net of the design file that no device is on. Net names are compared in lower case, as in ngspice.

## Checks of our own

- `dumpling_bias.bias_check` simulates the sized bias generator at every corner with the loads of benches/bias_supply.sp and holds the reference and every branch current within 10 % of the sizing's prediction.
- `dumpling_bias.channel_check` simulates the sized channel at every corner and holds the gm and I_D of M1, M2 and the three amplifier inputs, the peaking time and the ENC within 15 % of the prediction, and the A1 virtual ground within 20 mV of the CSA input.
- `dumpling_bias.holder_check` steps 10 nA into the stage-2 virtual ground on the schematic at tt, fits the output's return to its rest and holds the loop time constant within 20 % of the prediction.
- `dumpling_bias.layout.structure` reads the generator's placement record and the GDS. Each mirror that the design file names must hold units of at least two of its devices, a dummy at each end and every device's centroid within half a finger pitch of the row centre. M1 is read from the GDS itself: the nets of poly, li1, met1 to met3 and their cuts are traced within 3 um of the input row, every diffusion of the row that a gate crosses is a unit, and the units whose gates are on the input net are M1's. Each must have two gates with its middle column on the drain net (fold) and both outer columns on the source net, their count must equal the record's, and the tap of the row must close around every such unit and every terminal of the CSA input net. The record's terminals only name the traced nets, so a terminal that lies on no shape of its layer, or two terminals of one net on separate nets, fail the check.
- tests/ holds the unit tests, the committed table slice and the ideal netlists of the hand checks (tests/cases), and the planted faults (tests/faults).

## Open items

signoff/pending is the one list of what is not met or not built yet. No release is cut while it holds a row.
