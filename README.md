# aurtune

aurtune is a self-calibrating current-mode biquad in IHP SG13G2. It takes the monitor photodiode
current of an optical transceiver and puts its 2.00 MHz supervisory tone on a bandpass output. At
start-up a successive-approximation loop trims one bias DAC until the bandpass centre sits on a tone
derived from the 8 MHz clock, so the centre lands within ±3% of 2.00 MHz.

The filter is the plus-type CCCII universal filter of Minaei and Türköz ("Current-Mode Electronically
Tunable Universal Filter Using Only Plus-Type Current Controlled Conveyors and Grounded
Capacitors", section II): five CCCII+ cells and three grounded cap_cmim capacitors. Each cell is a
mixed translinear conveyor, with an npn13G2 pair and a weak-inversion sg13_hv PMOS pair in the
loop. The analog runs from VDDA (3.0 to 3.6 V) and the logic from VDDD (1.2 V).

```
 IREF ─► bias ──► VREF, VDUMP, VLOAD, cascode gates, bias sinks, start-up hold
 CODE, BW ─► lsup ─► dac ──► Io1..Io4 (BW trims Io4)
 IIN ─► input cccii ─Z─► highpass ─► steer ─┬─► N1 (after CAL_DONE)
                                            └─► VDUMP (reset and calibration)
           caltone (calibration) ──► N1 ──► biquad: 5 x cccii, C1 C2 C3
                                              │ BP, HP ─► pins
                                              └ c3 Z ─► steer ─┬─► LP pin (after CAL_DONE)
                                                                └─► Rcal ─► detector (calibration)
 CLK, RST_N ─► cal_ctrl (VDDD) ◄── dshift ◄── detector sign
                 └── code, tone, az, strobe, cal, done ─► lsup ─► VDDA controls
                                    az, strobe ─► delay ─► detector
```

The input reaches the filter through a current-mode highpass (about 100 kHz), so neither the
photodiode's average nor the input cell's offset reaches N1, and the filter sees the same DC in
calibration and in run mode. The bandpass output is therefore inverted with respect to IIN. While
the supply comes up, the bias block holds N1, N2 and IIN at VREF until its references have settled.

## Results

The cccii cell is drawn (`layout/cccii.py`), clean in DRC and LVS, and its extracted netlist stands
in the five filter positions and the input cell. Every other block is simulated from its schematic
with estimated wire loads. So the figures below come from extracted cccii cells and schematic
blocks around them. The `whole` bench runs the whole circuit on transistors with the logic acting
through d_cosim. The figures were printed by `signoff run` inside `.ci/run` on a clean clone of
commit 6b9243a on 2026-12-25. A limit is the specification's unless the row is marked as the project's own. The
datasheet (`doc/datasheet.rst`) gives these results for a designer who integrates aurtune, with the
pins, the calibration procedure, the uncalibrated spread, the power of each supply, the area and
the long records on the model.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Centre error after calibration, worst of −2, 0, +2 µA average | ±3% | −0.40% | +0.60% | −0.25% | whole |
| Calibrated code | | 61 | 56 | 62 | whole |
| Calibration time after reset release | 20 µs | 19.08 µs | 19.08 µs | 19.08 µs | whole |
| Supply power, calibrated | 2.6 mW (tt) | 1.11 mW | 0.97 mW | 1.25 mW | whole |
| VDDA ripple at 2.00 MHz referred to the input, run mode (own row, not met) | 5 µA/V | 277.3 µA/V | 296.1 µA/V | 261.6 µA/V | psrr |
| Centre error after calibration under 10 mV of 2.01 MHz on VDDA, worst of four phases (own row, not met) | ±3% | −45.4% | | | whole_ripple |
| Largest npn13G2 VCE over the run (own row) | 1.5 V | 0.844 V | 1.355 V | 0.965 V | whole |
| Q at code 0, 64, 127, BW = 01 | 1.6 to 2.4 | 1.94, 1.97, 2.00 | 1.94, 1.99, 2.02 | 1.94, 1.96, 1.98 | q |
| Q under mismatch, 20 samples at codes 0, 64, 127 (own row) | 1.6 to 2.4 | 1.73 to 2.20 | | | q |
| Step response, late over early ringing, BW = 00 | 0.1 | 0.0076 | 0.0067 | 0.0062 | step |
| THD at 0.5 µA peak | 2% | 1.36% | 1.62% | 1.20% | thd |
| THD at 1 µA peak (stretch) | 1% | 2.71% | 3.24% | 2.40% | thd |
| N1, N2 from their operating point at reset release, worst ramp (own rows) | 20 mV | 2.8, 1.8 mV | 7.7, 9.0 mV | 1.8, 6.2 mV | startup |
| VREF overshoot before reset release (own row) | 50 mV | 16.1 mV | 9.1 mV | 18.9 mV | startup |
| Largest npn13G2 VCE during start-up (own row) | 1.5 V | 0.924 V | 1.355 V | 1.245 V | startup |
| Bias follower ring ratio after a load step (own row) | 0.2 | 0.059 | 0.047 | 0.072 | loops |
| Share of the input DC reaching the highpass output (own row) | ±2% | −0.25% | −0.05% | −0.41% | highpass |
| Highpass input node over ±4.3 µA (own rows) | 0.95 to 2.0 V | 1.18 to 1.59 V | 1.24 to 1.60 V | 1.13 to 1.58 V | highpass |
| Input cell Z compliance for ±4.3 µA (own rows) | 0.95 V or lower, 2.0 V or higher | 0.72 to 2.6 V | 0.80 to 2.27 V | 0.64 to 2.6 V | zcompliance |
| cccii loop delay, extracted cell with its well junctions (own row, `cccii.toml`) | 2.0 ns | 1.83 ns | 1.65 ns | 1.98 ns | cccii |
| Model against the transistors, each calibrated at its own code | ±2% | +0.16% | +0.28% | −0.59% | model |
| Model against the transistors at the model's code | | +0.16% | +0.28% | +0.11% | model |
| Model's code, transistor replay's code | | 61, 61 | 56, 56 | 61, 62 | model |
| Model's code law against the dac, codes 0 to 127 (own row) | 0.5 LSB | 0.013 LSB | 0.020 LSB | 0.022 LSB | model_law |

The two supply rows were not part of that CI run. They come from `signoff sim signoff/aurtune.toml psrr`
at tt and then at ss_cold and ff_hot, and from `signoff sim signoff/aurtune.toml whole_ripple --corner tt`,
all on 2026-12-25 with the extracted cccii and schematic blocks. VREF follows half of VDDA through the
follower gate string of the bias block, so both rows stand in `signoff/pending` until the reference is
rebuilt. The datasheet gives the per-phase codes, the calibration-state figure and the noise estimates
(sections 'Supply rejection' and 'Noise').

The logic has no corners of its own in this table. Its bench around the model (`logic`) runs 45
calibrations and the Icarus sign decoder bench, and judges 358 checks with 0 failures. It
recomputes every code from the signs that the logic saw, through the search and both votes, and
compares it exactly. The Icarus reset test finds 0 unknown registers or outputs. Through the kit's
OpenROAD flow (`flow`) the routed logic has a worst setup slack of 4.71 ns and a worst hold slack of
0.137 ns over the slow and fast corners with a 5% derate, and no routing or antenna violation. The
flow's power report gives it 16.3 µW at the slow corner with the default activity, which the `whole`
bench leaves out because d_cosim runs the logic as an event model.

The cccii is 93.5 µm by 36.1 µm (3374 µm²), clean in DRC with zero errors and matched in LVS, and
the planted layout fault (the second npn units crossed) is caught by LVS. Its loop pair is
interleaved with dummy gates and its npn13G2 pair has a dummy unit at each end (`doc/layout.rst`).
Two abutted cells pass the kit's DRC deck side by side, mirrored and stacked (`make pair`).

The mismatch run takes 20 fixed-seed samples at tt. For each it replays the calibration on the
sample's own core (an AC search places the first codes, an up and a down staircase give the
detector's offset and hysteresis, and a transient with the tone, auto-zero and strobe running finds
the code where the decision turns), then measures fo at that code in run mode at −2, 0 and +2 µA.
In the same CI run every sample lies between −0.51% and +0.48%, at codes 43 to 79, so the row
`centre_mismatch` is met. The detector offsets read −240 to +300 µV, with a hysteresis of one
120 µV staircase step in three samples and none in the other 17.
The same bench estimates the noise of one detector decision from `.noise` of the whole core,
weighted for the sampled pair, at 0.32% to 0.43% of fo rms a decision, inside the 0.44% line of
the fo budget (design review, section 'Fo budget after the highpass'). That figure is an estimate,
because ngspice transients are noiseless. How the replay differs from the circuit, and a check of it against the whole transient on three
samples, are in the design review (section 'Replay against the whole circuit').

The crossings of the specification's ranges (slow and cold at 3.6 V, fast and hot at 3.0 V, hot
fast transistors with wcs passives, cold slow transistors with bcs passives, and tt at 85 C with
cap wcs) are run outside CI with `make crossings` and recorded in the design review (section
'Crossings').


## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines. It runs every bench
of `signoff/aurtune.toml` at the three corners of `signoff/aurtune.limits.toml` and holds each figure
to its limit. Only its last line, SIGNOFF PASS, is signed off. A row of the specification that is
not met stands in `signoff/pending` with its reason, and while one stands the verdict is SIGNOFF
OPEN. The same list names the project's own rows and blocks that are not built yet (today `drift`
and the layouts of the dac and the detector). `signoff` does not judge those, so `.ci/run` prints
the list at its end. The supply rows `psrr` and `centre_ripple` are judged, and stand in the list
while the references are rebuilt. To find where VDDA ripple enters, the `psrr_paths` bench (no row,
so `signoff run` skips it) gives every block and every device of the bias block its own VDDA source
and prints each one's share of both supply figures.

## Set-up

On a machine with ngspice 45, OpenVAF, Verilator, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, Netgen, KLayout (with its Python module), the IHP
SG13G2 PDK under `$PDK_ROOT` and `signoff`, two commands do the whole set-up from a fresh clone.
Each makes a virtual environment under `build/venv` with the Python packages of `requirements.txt`
(the system's own python3 may be externally managed), builds the gm/ID tables, the Verilator model
of the logic, the Verilog-A model, the cccii layout and its netlist with the well junctions
(`make wells`), and then:

| Command | Does |
|---|---|
| `make whole` | calibrates the whole circuit at tt and prints the code, the centre error, the calibration time and the power |
| `make test` | runs the tests of the measurement code, the rule script, the model fit, the flow's report reading, the area estimate and the logic |

`.ci/run` runs `make test`, `make rules` (our own measure of two kit rules on the cccii GDS),
`make pair` (two abutted cccii cells, side by side, mirrored and stacked, through the kit's DRC deck
and our own measure of the well spacing) and then `signoff run` on every configuration in
`signoff/`: `aurtune.toml` for the whole design and
`cccii.toml` for the drawn cell, where DRC, LVS and the layout fault run. On a clean clone of
commit 6b9243a it took 47.5 minutes on 8 cores, the eight planted faults included (18 minutes of
it), and both configurations ended in SIGNOFF PASS. Since then the project's supply rows `psrr` and
`centre_ripple` are judged as well and are not met, so `aurtune.toml` ends in SIGNOFF OPEN with both
in `signoff/pending`.
Benches that hold no row are skipped by `signoff run`. Run one with
`signoff sim signoff/aurtune.toml cccii --corner tt`, after `export PATH=$PWD/build/venv/bin:$PATH`,
because the benches call python3.

Longer runs are make targets outside CI, whose results are kept in the design review and the
datasheet:

| Command | Does |
|---|---|
| `make crossings` | each block's shortest bench, then `whole`, at the crossings of the ranges |
| `make ripple-corners` | `whole_ripple` (four calibrations under 10 mV of 2.01 MHz on VDDA) at ss_cold and ff_hot, the corners that CI leaves out |
| `make replay-check` | `whole` against the mismatch replay on samples of a mismatch run |
| `make records` | the model fitted at every corner and its long records (IREF, average, temperature, THD, calibration with the photodiode tone), the bandpass at three codes and four BW settings, a `whole` calibration and the supply rejection (`psrr`) at tt |
| `make plots` | the datasheet's plots from those records |
| `make flow` | the calibration logic through the kit's OpenROAD flow, printing its slack, routing violations, power and area |

The flow leaves out its `make lvs` step, which fails as installed. The logic's netlist is checked
by the flow's own routing and timing only.

## Layout

| Path | Holds |
|---|---|
| `cells/` | one hand-written ngspice subcircuit a block; `biquad` and `core` are parents |
| `layout/` | the gdstk script that draws the cccii cell, its snapshot script and the abutted pair |
| `rtl/` | the calibration logic and its d_cosim wrapper |
| `model/` | the Verilog-A model of the biquad and its code law |
| `flow/` | the ORFS configuration, constraints and script that route and time the calibration logic |
| `benches/` | the benches that `signoff` runs, plain decks and Python commands |
| `tools/` | the gm/ID table generator, the bandpass and THD measurements, the bench runner, the mismatch replay helpers, the kit-rule script, the well junctions of the drawn cell, the model's fit and decks, the long records, the area estimate and the plots |
| `tests/` | pytest tests with their cases, the logic benches and the planted faults |
| `signoff/` | the configurations, the locked limits, the pending list and the crossings configuration |
| `doc/` | the datasheet, the design review, the design notes, the input highpass, the model and the cccii layout |
