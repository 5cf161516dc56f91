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

All figures below are from the schematic (no block is drawn yet), with the logic acting through
d_cosim in the `whole` bench. Each comes from `signoff sim signoff/aurtune.toml BENCH --corner
CORNER`, run on 2026-12-24 at the commit that added the sample delay. A limit is the
specification's.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Centre error after calibration, worst of −2, 0, +2 µA average | ±3% | −1.02% | +0.61% | −0.71% | whole |
| Calibrated code | | 60 | 55 | 61 | whole |
| Calibration time after reset release | 20 µs | 18.88 µs | 18.88 µs | 18.88 µs | whole |
| Supply power, calibrated | 2.6 mW (tt) | 1.06 mW | 0.92 mW | 1.19 mW | whole |
| Q at code 0, 64, 127, BW = 01 | 1.6 to 2.4 | 1.95, 1.97, 1.99 | 1.95, 1.99, 2.01 | 1.95, 1.95, 1.97 | q |
| Step response, late over early ringing, BW = 00 | 0.1 | 0.0067 | 0.0031 | 0.0071 | step |
| THD at 0.5 µA peak | 2% | 1.28% | 1.53% | 1.16% | thd |
| THD at 1 µA peak (stretch) | 1% | 2.56% | 3.05% | 2.32% | thd |

The logic draws no power in these figures, because d_cosim runs it as an event model. The mismatch
run and the rows not yet met are listed under Sign-off.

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

`.ci/run` runs `make test` and then `signoff run` on every configuration in `signoff/`.

## Layout

| Path | Holds |
|---|---|
| `cells/` | one hand-written ngspice subcircuit a block; `biquad` and `core` are parents |
| `rtl/` | the calibration logic and its d_cosim wrapper |
| `benches/` | the benches that `signoff` runs, plain decks and Python commands |
| `tools/` | the gm/ID table generator, the bandpass and THD measurements, the bench runner |
| `tests/` | pytest tests, the logic benches and the planted fault |
| `doc/` | the design review table and the design notes |
