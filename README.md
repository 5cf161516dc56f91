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
 IREF ─► bias ──► VREF, VDUMP, VLOAD, cascode gates, bias sinks
 CODE, BW ─► lsup ─► dac ──► Io1..Io4 (BW trims Io4)
 IIN ─► input cccii ─Z─► steer ─┬─► N1 (run)
                                └─► VDUMP (calibration)
           caltone (calibration) ──► N1 ──► biquad: 5 x cccii, C1 C2 C3
                                              │ BP, HP ─► pins
                                              └ c3 Z ─► steer ─┬─► LP pin (run)
                                                                └─► Rcal ─► detector (calibration)
 CLK, RST_N ─► cal_ctrl (VDDD) ◄── dshift ◄── detector sign
                 └── code, tone, az, strobe, cal ─► lsup ─► VDDA controls
                                    az, strobe ─► delay ─► detector
```

## Results

All figures below come from the schematic, because no block is drawn yet. The `whole` bench runs the
whole circuit on transistors with the logic acting through d_cosim. The figures were printed by
`signoff run signoff/aurtune.toml` inside `.ci/run` on a clean clone, on 2026-12-25. A limit is the
specification's.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Centre error after calibration, worst of −2, 0, +2 µA average | ±3% | −0.46% | −0.72% | −0.84% | whole |
| Calibrated code | | 61 | 55 | 61 | whole |
| Calibration time after reset release | 20 µs | 18.88 µs | 18.88 µs | 18.88 µs | whole |
| Supply power, calibrated | 2.6 mW (tt) | 0.98 mW | 0.85 mW | 1.10 mW | whole |
| Largest npn13G2 VCE over the run (own row) | 1.5 V | 1.511 V | 1.494 V | 1.490 V | whole |
| Q at code 0, 64, 127, BW = 01 | 1.6 to 2.4 | 1.96, 1.98, 2.01 | 1.96, 2.01, 2.03 | 1.96, 1.97, 1.99 | q |
| Step response, late over early ringing, BW = 00 | 0.1 | 0.0069 | 0.0032 | 0.0072 | step |
| THD at 0.5 µA peak | 2% | 1.21% | 1.46% | 1.09% | thd |
| THD at 1 µA peak (stretch) | 1% | 2.41% | 2.91% | 2.18% | thd |

The mismatch run takes 20 fixed-seed samples at tt. For each it measures the detector offset from a
transient staircase, finds the code where the detector's decision turns from the sampled lowpass pair
(computed from AC runs at the tone's odd harmonics), and measures fo at that code in run mode. In
the CI run 18 samples lie between −2.96% and +0.64%, one misses at −3.45% and one stopped in its
offset transient, so the row `centre_mismatch` is open. The same bench estimates the noise of one
detector decision from `.noise` of the whole core, weighted for the sampled pair, at 0.29% to 0.42%
of fo rms. That is an estimate, because ngspice transients are noiseless. Note that the replay
takes the pair at exactly a quarter period from the AC response, so it leaves out the delays that the
`delay` cell centres. A nominal run of the mismatch bench at tt on 2026-12-24 read −1.08%, where
`whole` reads −0.46%.

The logic draws no power in these figures, because d_cosim runs it as an event model.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines. It runs every bench
of `signoff/aurtune.toml` at the three corners of `signoff/aurtune.limits.toml` and holds each figure
to its limit. Only its last line, SIGNOFF PASS, is signed off. Rows and parts not met or not built
yet stand in `signoff/pending` with their reasons, and while any stands the verdict is SIGNOFF OPEN.

## Set-up

On a machine with ngspice 45, Verilator, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT` and
`signoff`, two commands do the whole set-up from a fresh clone. Each installs the Python packages of
`requirements.txt`, builds the gm/ID tables and the Verilator model of the logic, and then:

| Command | Does |
|---|---|
| `make whole` | calibrates the whole circuit at tt and prints the code, the centre error, the calibration time and the power |
| `make test` | runs the tests of the measurement code and of the logic |

`.ci/run` runs `make test` and then `signoff run` on every configuration in `signoff/`. It took
16 minutes on 8 cores. The cell benches (`cccii`, `dac`, `lsup`, `detector`) hold no row, so
`signoff run` skips them. Run one with `signoff sim signoff/aurtune.toml cccii --corner tt`.

## Layout

| Path | Holds |
|---|---|
| `cells/` | one hand-written ngspice subcircuit a block; `biquad` and `core` are parents |
| `rtl/` | the calibration logic and its d_cosim wrapper |
| `benches/` | the benches that `signoff` runs, plain decks and Python commands |
| `tools/` | the gm/ID table generator, the bandpass and THD measurements, the bench runner |
| `tests/` | pytest tests, the logic benches and the planted fault |
| `doc/` | the design review table and the design notes |
