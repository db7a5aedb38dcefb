# dumpling-bias

dumpling-bias is a gm/ID sizing tool for a TPC pad channel on the SKY130 1.8 V devices (nfet_01v8, pfet_01v8), and the channel that it sizes. The channel is a charge-sensitive amplifier with a PMOS-input folded cascode, a feedback capacitor discharged by a subthreshold MOS, a self-adaptive pole-zero network, a CR-RC^2 shaper and its own bias generator. The tool builds gm/ID tables from ngspice at every corner of the specification, sizes each device from the tables, types out the SPICE netlists, draws the layouts with laygo2 on our own SKY130 templates and grids, and hands the result to `signoff`. The specification is signoff/pad_channel.limits.toml, a copy of the locked file.

The bias generator is the first block through the whole flow. The channel itself (CSA, pole-zero network and shaper) is not sized yet, and every item that is still open stands in signoff/pending.

## Use

On a new machine, from the top of the clone:

```
make          # tables, sizing, netlists, layouts and sign-off
make test     # the same build, then the unit tests, the bias prediction check and the sign-off
```

`make tables`, `make size`, `make netlists`, `make layout`, `make checks` and `make signoff` run one step each. `make benchmark` times the table build against one ngspice start per bias point. The Python environment is taken from `PYTHON` (default `.venv/bin/python`), and `JOBS` sets how many ngspice runs go side by side (default: every core).

A new environment is made with

```
python3.11 -m venv .venv && .venv/bin/pip install -e .
```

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
| tables | `python -m dumpling_bias.tables` | build/tables/CORNER/, one ngspice process per corner |
| sizing | `python -m dumpling_bias.bias` | design/bias_gen.toml (generated, committed) |
| netlists | `python -m dumpling_bias.netlist design/bias_gen.toml cells/bias_gen.spice` | cells/bias_gen.spice (generated, committed) |
| layout | `python -m dumpling_bias.layout bias_gen` | build/gds/bias_gen.gds (never committed) |
| prediction check | `python -m dumpling_bias.bias_check` | build/checks/bias/report.txt |
| sign-off | `signoff run signoff/pad_channel.toml` | build/signoff/pad_channel/report.json |

Two studies run outside CI: `python -m dumpling_bias.crossings` runs the start-up bench at the crossings that the corner list leaves out, and `python -m dumpling_bias.review` prints the level estimates behind the second plan review (doc/design_review.rst).

The committed design files and netlists must equal what the tool generates from the specification, and `make test` fails when they differ.

## Bias generator

A PMOS beta multiplier (K = 4, moderate inversion) sets the reference current through a res_high_po source resistor. The wide pfet of the pair sits in its own n-well with its bulk on its source, so that its threshold carries no body effect and the tables predict it. Both halves of the loop are cascoded, and a start-up branch pulls the PMOS gate and the PMOS cascode gate down until the NMOS diode conducts. The master NMOS diode and the PMOS diode feed cascoded branches for the channel. The MF/Mzero replica current comes from two ratioed subthreshold stages. The notes in doc/bias_gen.rst give the design and its figures.

| Port | Direction | Current at tt (predicted) | Use in the channel |
|---|---|---|---|
| vdd, vss | supply | | 1.8 V and ground |
| isrc_fold | sources | 9.3 uA | diode of the CSA fold sink M2 |
| isrc_vbl | sources | 9.3 uA | baseline reference V_BL |
| isrc_rep | sources | 6.5 nA | MF/Mzero replica diode |
| isnk_load | sinks | 9.7 uA | diode of the CSA load M5 and its cascode branch |
| isnk_a1 | sinks | 9.7 uA | A1 bias |
| isnk_ota2 | sinks | 9.7 uA | OTA2 bias |

## Checks of our own

- `dumpling_bias.bias_check` simulates the sized netlist at every corner with the loads of benches/bias_supply.sp and holds the reference and every branch current within 10 % of the sizing's prediction.
- tests/ holds the unit tests, the committed table slice (tests/cases/tables) and the planted fault (tests/faults).

## Open items

signoff/pending is the one list of what is not met or not built yet. No release is cut while it holds a row.
