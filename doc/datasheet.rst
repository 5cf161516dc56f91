aurtune datasheet
=================

aurtune is a self-calibrating current-mode bandpass filter in IHP SG13G2. It takes the current of
an optical transceiver's monitor photodiode and passes its 2.00 MHz supervisory tone to a
high-impedance current output. At start-up a successive-approximation loop trims the filter's bias
until the bandpass centre sits on a tone derived from the 8 MHz clock, so the centre lands within
±3% of 2.00 MHz at every corner without a trim at test.

The filter is the plus-type CCCII universal biquad of Minaei and Türköz ("Current-Mode Electronically
Tunable Universal Filter Using Only Plus-Type Current Controlled Conveyors and Grounded
Capacitors", section II): five CCCII+ cells and three grounded MIM capacitors, with lowpass, bandpass
and highpass outputs. Every cell is a mixed translinear conveyor (an npn13G2 pair and a
weak-inversion PMOS pair in the loop), so its X resistance falls as 1/Io and one 7-bit current DAC
moves the centre without moving Q. A 2-bit pin sets the bandwidth.

This issue of the datasheet is dated 2026-12-26. Each figure names the run that made it, and
whether it comes from the model, the schematic or the extracted cccii.

Block diagram
-------------

::

 IREF ─► bias ──► VREF, VDUMP, VLOAD, cascode gates, bias sinks, start-up hold
 CODE, BW ─► level shifters ─► DAC ──► Io1..Io4 (BW trims Io4)
 IIN ─► input cccii ─Z─► highpass ─► steer ─┬─► N1 (after CAL_DONE)
                                            └─► VDUMP (reset and calibration)
           calibration tone ──► N1 ──► biquad: 5 x cccii, C1 C2 C3
                                        │ BP, HP ─► pins
                                        └ c3 Z ─► steer ─┬─► LP pin (after CAL_DONE)
                                                          └─► Rcal ─► detector (calibration)
 CLK, RST_N ─► calibration logic (VDDD) ◄── detector sign
                 └── CODE, tone, auto-zero, strobe, cal, CAL_DONE

Pins
----

=========== ====== ========= ==========================================================
Pin         Dir    Level     Function
=========== ====== ========= ==========================================================
VDDA        supply 3.3 V     analog supply, 3.0 to 3.6 V
VDDD        supply 1.2 V     logic supply, 1.08 to 1.32 V
VSS         supply 0 V       ground of both supplies
IIN         in     analog    photodiode current, held near 1.4 V by the input cell
LP, BP, HP  out    analog    current outputs, into loads held near 1.4 V
IREF        in     analog    10 µA reference current into the pin
CLK         in     VDDD      8 MHz clock
RST_N       in     VDDD      low holds the logic in reset, rising starts calibration
BW[1:0]     in     VDDD      bandwidth setting, 01 by default, read after calibration
CODE[6:0]   out    VDDD      calibrated code, for test
CAL_DONE    out    VDDD      high once calibration is complete
=========== ====== ========= ==========================================================

The bandpass output is inverted with respect to IIN. Each output delivers its current into 10 kΩ
and 1 pF or less, held at 1.4 V, which is the load every result below was taken with.

Operating conditions
--------------------

======================================= =============================
Condition                               Range
======================================= =============================
VDDA                                    3.0 to 3.6 V
VDDD                                    1.08 to 1.32 V
Temperature                             −40 to 85 °C
IREF                                    10 µA, source impedance 10 MΩ or more
CLK                                     8.00 MHz, 200 ps edges
Photodiode average at IIN               −2 to +2 µA, 2 pF and 10 MΩ source
Supervisory tone at IIN                 up to 0.5 µA peak for the THD figure
======================================= =============================

The three corners are tt (3.3 V, 27 °C, typical models), ss_cold (slow, 3.0 V, −40 °C, passives and
HBT at wcs, VDDD 1.08 V) and ff_hot (fast, 3.6 V, 85 °C, passives and HBT at bcs, VDDD 1.32 V).

Calibration
-----------

Calibration starts on the rising edge of RST_N and needs no action from the host. While RST_N is
low the filter's input is steered to a dump node and the code sits at 64. The first clock edge
after reset release raises the calibration mode, and from the next one the logic runs as follows, in
clocks of CLK:

1. A ±1.5 µA square tone at CLK/4 (2.00 MHz), whole periods from the first, is injected into the
   filter, and the lowpass output is steered into a 10 kΩ resistor that the detector reads.
2. Seven trials of 16 clocks (four tone periods) set the code from the MSB down. Each trial is
   judged on the detector pair that ends in its fourth tone period: an auto-zero sample one clock
   after the tone's falling edge and a latched comparison one clock after the next rising edge. A
   bit is kept when the lowpass fell across the pair, which means that the centre is still below
   the tone.
3. Two votes of 20 clocks follow, each counting four decisions after dropping the first pair. The
   first, at the code the search left, steps the code one down when three or four decisions read
   "above". Otherwise the second is taken at the code above, which is kept when three or four
   decisions there read "below". So one wrong decision in the search can still be undone in either
   direction.
4. CAL_DONE rises on the 153rd clock edge after reset release (19.1 µs at 8 MHz when the release
   falls mid-period). The DAC then adds half an
   LSB, the BW pins take effect, the tone and detector power down, and the photodiode current is
   steered onto the filter.

During calibration the bandwidth is held at BW = 01 whatever the pins say, so the BW pins do not
move the lock point. A reset during calibration restarts it from the MSB trial. With the code held
after CAL_DONE the centre follows VDDA, by about +8% from 3.0 to 3.6 V at ss and −40 °C (the ss rows
of section 'Uncalibrated centre and code range'), so VDDA must have settled at its operating level
before RST_N rises, and a part whose VDDA moves afterwards must be recalibrated (RST_N pulsed).

Results
-------

Figures marked CI come from ``signoff run`` inside ``.ci/run`` on a clean clone of commit 6b9243a on 2026-12-25. The cccii cell is
drawn and its extracted netlist stands in all six positions, every other block is simulated from its
schematic with estimated wire loads, and the logic acts through d_cosim. A limit is the
specification's unless marked as the project's own.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - Centre error after calibration, worst of −2, 0, +2 µA average
     - ±3%
     - −0.40%
     - +0.60%
     - −0.25%
     - whole
   * - Calibrated code
     -
     - 61
     - 56
     - 62
     - whole
   * - Calibration time after reset release
     - 20 µs
     - 19.08 µs
     - 19.08 µs
     - 19.08 µs
     - whole
   * - Supply power of both supplies, calibrated
     - 2.6 mW at tt
     - 1.11 mW
     - 0.97 mW
     - 1.25 mW
     - whole
   * - Q at codes 0, 64 and 127, BW = 01
     - 1.6 to 2.4
     - 1.94, 1.97, 2.00
     - 1.94, 1.99, 2.02
     - 1.94, 1.96, 1.98
     - q
   * - Q under mismatch, 20 samples at codes 0, 64 and 127 (own row)
     - 1.6 to 2.4
     - 1.73 to 2.20
     -
     -
     - q
   * - Step response at BW = 00, late over early ringing
     - 0.1
     - 0.0076
     - 0.0067
     - 0.0062
     - step
   * - THD at 0.5 µA peak at fo
     - 2%
     - 1.36%
     - 1.62%
     - 1.20%
     - thd
   * - THD at 1 µA peak at fo (stretch, missed)
     - 1%
     - 2.71%
     - 3.24%
     - 2.40%
     - thd
   * - Centre error under mismatch, 20 samples, worst of −2, 0, +2 µA
     - ±3%
     - −0.51% to +0.48%
     -
     -
     - mismatch
   * - Model against transistors on calibrated fo, each at its own code
     - ±2%
     - +0.16%
     - +0.28%
     - −0.59%
     - model
   * - Model's code and the transistor replay's code
     -
     - 61, 61
     - 56, 56
     - 61, 62
     - model
   * - Model's code law against the dac (own row)
     - 0.5 LSB
     - 0.013 LSB
     - 0.020 LSB
     - 0.022 LSB
     - model_law
   * - Largest npn13G2 VCE over the run (own row)
     - 1.5 V
     - 0.844 V
     - 1.355 V
     - 0.965 V
     - whole
   * - N1, N2 from their operating point at reset release (own rows)
     - 20 mV
     - 2.8, 1.8 mV
     - 7.7, 9.0 mV
     - 1.8, 6.2 mV
     - startup

All figures in the table come from transistors with the extracted cccii and schematic blocks, except
the model rows, which compare the model (fitted at the corner) with the same transistors. The
mismatch row replays the calibration on each sample's own core (README, section 'Results'). The logic
passes its own bench (358 checks, 0 failures, ``logic``) and its Icarus reset test (0 unknown
registers or outputs). Routed by the kit's OpenROAD flow, it meets timing at the slow and fast
corners with a 5% derate (worst setup slack 4.71 ns, worst hold slack 0.137 ns) with no routing
violation (``flow``).
The README's results table holds the rest of the project's own rows.

Uncalibrated centre and code range
----------------------------------

The centre before calibration is that of code 64, where RST_N leaves it. The ``q`` bench gives it
on transistors at BW = 01:

=========================================  =============  ===========  ==========================
Case                                       fo at code 64  Error        Run
=========================================  =============  ===========  ==========================
tt                                         2.036 MHz      +1.8%        CI
ss_cold                                    2.130 MHz      +6.5%        CI
ff_hot                                     2.025 MHz      +1.2%        CI
ss, −40 °C, 3.6 V, passives wcs            2.307 MHz      +15.3%       crossings (RQ)
ff, 85 °C, 3.0 V, passives bcs             1.955 MHz      −2.3%        crossings (RQ)
ff, 85 °C, 3.3 V, passives wcs             1.633 MHz      −18.4%       crossings (RQ)
ss, −40 °C, 3.3 V, passives bcs            2.730 MHz      +36.5%       crossings (RQ)
tt, 85 °C, 3.3 V, cap wcs                  1.592 MHz      −20.4%       crossings (RQ)
=========================================  =============  ===========  ==========================

The crossings were run with ``signoff sim signoff/crossings/crossings.toml q --at code=64`` at the
five crossing corners on 2026-12-25 (RQ in the table), on the cccii layout before its well junctions
and two-finger mirrors, which moved the centre at code 64 by about −0.7% at the corners. They were
not run again.

Under mismatch at tt (the 20 fixed-seed samples of the ``mismatch`` bench in CI) the calibrated
codes run from 43 to 79. Referred back to code 64 through the fo-per-code law of ``q`` at tt
(fo ∝ (64 + CODE)^0.89), that is an uncalibrated centre of 1.81 to 2.35 MHz, or −9% to +17%.
These are derived, not simulated at code 64.

Over the corners, the crossings (on the earlier layout) and mismatch the calibrated codes run from
27 (ss, −40 °C, passives bcs) to 100 (tt, 85 °C, cap wcs), which is 74 of the 128 codes, or 58% of the range. That leaves 27
codes at each end, about ±15% of fo near the ends of the range.

Supply power
------------

=======================  =========  =========  =========  ==========================================
Supply                   tt         ss_cold    ff_hot     Source
=======================  =========  =========  =========  ==========================================
VDDA, calibrated         1.11 mW    0.97 mW    1.25 mW    ``whole``, extracted cccii (CI)
VDDD, analog side        0.00 mW    0.00 mW    0.00 mW    ``whole``, level shifters and dshift (CI)
=======================  =========  =========  =========  ==========================================

The routed calibration logic draws 16.3 µW from VDDD at the flow's slow corner (1.08 V, 125 °C), by
the flow's power report (``flow``, CI).

The specification's limit is 2.6 mW for both supplies at tt, 3.3 V and 27 °C, calibrated. The
``whole`` bench averages the supply currents over the last 2 µs of its run, after CAL_DONE, when the
detector and tone are powered down. It leaves the logic out, because d_cosim runs it as an event
model. The logic's figure is the flow's power report of the routed block at 8 MHz with OpenSTA's
default activity (every input toggling 0.1 times a clock period), which overstates the run mode,
where only the clock and the retiming flip-flops toggle.

Supply rejection
----------------

The ``psrr`` bench holds the core at its centring code, the code whose run-mode fo lies nearest
2.00 MHz, with +2 µA of photodiode average and the logic pins held at static levels. In run mode it
puts an AC source on VDDA and then on VDDD, and it refers the bandpass current at 2.00 MHz to the
input through the bandpass gain, so a figure in µA/V is the input current that would give the same
output. In the calibration state it reads the VDDA ripple across the detector's input pair and
divides it by the pair's change per % of fo for the calibration tone. That gives the apparent shift
of fo per volt of ripple at the worst phase between ripple and tone. The figures come from
``signoff sim signoff/aurtune.toml psrr --corner tt`` and ``--corner ss_cold,ff_hot`` on 2026-12-25,
with schematic blocks and the extracted cccii.

.. list-table::
   :header-rows: 1

   * - Figure at 2.00 MHz
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - VDDA in run mode, referred to the input (own row ``psrr``, not met)
     - 5 µA/V
     - 277.3 µA/V
     - 296.1 µA/V
     - 261.6 µA/V
   * - VREF ripple as a share of the VDDA ripple
     -
     - 50.8%
     - 50.3%
     - 51.5%
   * - VDDD in run mode, referred to the input
     -
     - 3.3·10⁻¹⁰ µA/V
     - 4.8·10⁻¹⁰ µA/V
     - 2.9·10⁻¹⁰ µA/V
   * - VDDA in the calibration state, apparent fo shift
     -
     - 2612% of fo/V
     - 2824% of fo/V
     - 2401% of fo/V
   * - Centring code
     -
     - 61
     - 55
     - 62

The centring code is found by AC runs, not by a calibration, so at ss_cold it sits one below the
code that ``whole`` calibrates to in CI (56).

.. image:: supply_rejection.png

The plot gives the same figures at tt over 100 kHz to 10 MHz (``psrr`` at tt, 2026-12-25,
schematic blocks with the extracted cccii). The dotted line is the row's 5 µA/V. The run-mode
figure is lowest near 300 kHz (125 µA/V) and rises to 1300 µA/V at 10 MHz. The calibration-state
figure peaks at 2.00 MHz, where the detector reads the tone. VDDD stays below 0.1 µA/V over the
whole sweep.

The ``whole_ripple`` bench calibrates the whole circuit with 10 mV peak of 2.01 MHz in series with
VDDA from power-up, once for each of four phases of the ripple at time zero, and then measures fo at
the calibrated code on a clean supply, worst of −2, 0 and +2 µA average. The run is
``signoff sim signoff/aurtune.toml whole_ripple --corner tt`` on 2026-12-25, with schematic blocks and
the extracted cccii. The clean-supply row is the ``whole`` bench in CI.

==========================  ======  ============
Ripple phase at power-up    Code    Centre error
==========================  ======  ============
0°                          63      +1.11%
90°                         31      −22.06%
180°                        0       −45.42%
270°                        95      +23.48%
No ripple (CI)              61      −0.40%
==========================  ======  ============

The 2.01 MHz ripple slips against the 2.00 MHz tone by only about 70° over the 19 µs of
calibration, so each starting phase pushes nearly every decision the same way. The search then ends
anywhere from code 0 to code 95, where the clean supply gives 61.

The project's own rows ``psrr`` (at most 5 µA/V at every corner) and ``centre_ripple`` (within ±3%
at tt, worst of the four phases) are not met yet, and both stand as pending in the sign-off. The
landed bias block takes the follower gate of VREF from a resistor string across VDDA, so VREF
carries half of the ripple into the filter. The gate's 0.62 pF to VDDA alone gives 94%
of the run-mode figure (``signoff sim signoff/aurtune.toml psrr_paths --corner tt``, 2026-12-25). In
calibration the same path reaches the detector, where 10 mV of ripple near 2 MHz looks like a shift
of fo of about 26%, far more than the search can resolve. A reference that does not divide VDDA is
being designed and is described in the design notes (section 'Supply-independent references').
By the calibration-state figure, 1 mV of ripple near 2 MHz already gives
an apparent shift of about 2.6%, so on this version VDDA must be far cleaner than that near 2 MHz
while the part calibrates. That bound is derived from the AC figure and was not simulated.

Noise
-----

The run-mode noise comes from ``.noise`` of the core at the centring code in the same ``psrr`` runs
(2026-12-25, schematic blocks with the extracted cccii). ngspice has no periodic noise analysis, so
the figures are estimates. The band figure is the output noise over 100 kHz to 10 MHz referred to
the input through the bandpass gain at 2.00 MHz, and the signal-to-noise ratio compares it with the
0.5 µA peak tone. The figures include the thermal noise of the output load's 100 Ω sense resistor,
which the bench reads as bandpass current, so they overstate the part's own noise.

=================================================  =============  =============  =============
Estimate, run mode                                 tt             ss_cold        ff_hot
=================================================  =============  =============  =============
Input-referred density at 2.00 MHz                 33.9 pA/√Hz    30.2 pA/√Hz    37.8 pA/√Hz
Input-referred over 100 kHz to 10 MHz              93.3 nA rms    82.7 nA rms    104.0 nA rms
Signal-to-noise ratio of a 0.5 µA peak tone        11.6 dB        12.6 dB        10.6 dB
=================================================  =============  =============  =============

The noise of the calibration itself, and its share of the fo budget, is the detector noise of one
decision (section 'Detector noise').

Detector noise
--------------

ngspice has no periodic noise analysis and its transients are noiseless, so the noise of a
detector decision is an estimate. The ``mismatch`` bench runs ``.noise`` of the whole core in its
calibration state between the Rcal node and VLOAD and weights it by 4 sin²(ωT/4) for the sampled
pair. Over the 20 samples of CI it reads 0.32% to 0.43% of fo rms a decision, against the
0.44% line of the fo budget (design review, section 'Fo budget after the highpass'). The final
votes take three of four decisions to step, so a single noisy decision does not move the code.

Area
----

``build/venv/bin/python tools/area.py`` gives the drawn cccii from its GDS and estimates every
other block from its schematic devices (run on 2026-12-25 on the layout of commit 4e1647c):

=============================  ========  ===========  ====================================================
Block                          Count     µm²          Source
=============================  ========  ===========  ====================================================
cccii                          6         20,242       drawn (93.5 × 36.1 µm each)
biquad capacitors C1, C2, C3   1         33,192       estimated, plates plus a 0.6 µm border
dac                            1         72,497       estimated
bias                           1         28,001       estimated
detector, caltone, highpass    1 each    17,097       estimated
steer, delay, lsup, dshift     18        6,281        estimated
precharge switches in core     3         149          estimated
calibration logic              1         24,618       flow, die at 30% core utilization (CI)
Total                                    202,077
=============================  ========  ===========  ====================================================

The estimate takes each device's footprint with its contacts and multiplies it by the fill factor
that the drawn cccii shows over its own devices (6.52). That factor comes from a small cell full of
ties, dummies and short devices, so it is pessimistic for the dac's long, regular stacks. The devices alone
take 60,006 µm² outside the cccii, which bounds the estimate from below. The logic's standard cells
take 4,763 µm² of its 24,618 µm² die. The whole comes to about 0.20 mm².

Responses
---------

The plots are drawn by ``make plots`` (``tools/plots.py``) from the runs of ``make records``
(its steps, run one by one on 2026-12-25). The responses and the calibration come from the transistors with the extracted cccii,
the THD from the model.

.. image:: bandpass_codes.png

.. image:: bandpass_bw.png

At CODE = 61 the four BW settings give Q of 2.61, 1.99, 1.62 and 1.38 with fo within 0.05% of each
other (``q`` at tt).

.. image:: calibration.png

.. image:: thd_model.png

The drawn cccii cell, with the npn13G2 pair in common centroid, is shown in the document 'cccii
layout'.

Long records on the model
-------------------------

Records too long for CI run on the Verilog-A model, with the parameters that the ``model`` bench
fits at each corner, as the make target ``make records``. The figures below come from its steps, run one by one on
2026-12-25. The model calibrates with
the logic through d_cosim and its fo is read from an AC run at its final code. The model and where
it differs from the transistors are described in the document 'Behavioural model'.

Calibrated centre error against IREF, the reference current scaled with every bias current it
feeds:

===========  ==============  ==============  ==============
IREF         tt              ss_cold         ff_hot
===========  ==============  ==============  ==============
8 µA         +0.20% (92)     −0.25% (83)     +0.08% (93)
9 µA         +0.47% (75)     +0.02% (67)     +0.43% (76)
10 µA        +0.45% (61)     +0.14% (54)     +0.48% (62)
11 µA        −0.01% (49)     −0.06% (43)     +0.10% (50)
12 µA        +0.39% (40)     −0.11% (34)     +0.58% (41)
===========  ==============  ==============  ==============

The code is given in parentheses. Calibration absorbs IREF over ±20% at every corner.

The photodiode average does not reach the filter's integrators, so the calibrated centre moves by
less than 0.1% over −2 to +2 µA at every corner (+0.41% to +0.48% at tt, +0.10% to +0.16% at
ss_cold, +0.44% to +0.51% at ff_hot). Calibration with the 0.5 µA supervisory tone present at IIN
on −2, 0 and +2 µA of average ends on the same code as without it at every corner, because the
input is steered to the dump node until CAL_DONE. In the model that steering is ideal. The
transistor ``whole`` bench calibrates with the tone and +2 µA present at every corner.

The centre drifts with temperature after calibration, because Rx follows VT while the reference
current does not. Calibrated at 27 °C (code 61, tt):

===========  ==============  =============================
Temperature  Model           Transistors at code 61 (q)
===========  ==============  =============================
−40 °C       +29.2%          +25.0%
0 °C         +10.4%          +9.0%
27 °C        +0.45%          +0.33%
50 °C        −6.7%           −6.0%
85 °C        −15.8%          −14.4%
===========  ==============  =============================

The transistor column comes from the ``q`` bench at tt with only the temperature changed
(``signoff sim signoff/aurtune.toml q --corner tt --at code=61 --at temp=-40,0,50,85``,
2026-12-25). The model takes Rx·Io in proportion to absolute temperature from its fit at 27 °C and
overstates the drift by up to a sixth, because the cells' Rx·Io does not follow VT exactly. So the
centre stays within ±3% for about ±9 °C around the calibration temperature. A part that must hold
its centre over a wider swing must be recalibrated (RST_N pulsed) after the temperature has moved.

THD of the bandpass output for a tone at the model's own fo, at the calibrated code:

=============  ========  ========  ========  ========  ========  ========
Peak           0.25 µA   0.5 µA    0.75 µA   1 µA      1.5 µA    2 µA
=============  ========  ========  ========  ========  ========  ========
tt             0.67%     1.35%     2.02%     2.69%     4.01%     5.31%
ss_cold        0.80%     1.59%     2.38%     3.17%     4.73%     6.25%
ff_hot         0.63%     1.25%     1.88%     2.50%     3.74%     4.95%
=============  ========  ========  ========  ========  ========  ========

The distortion grows in proportion to the amplitude, so the second harmonic of the mixed loop's
lopsided X law sets it at these levels. At 0.5 and 1 µA the model lies within about 5% of the transistors' ``thd`` bench
(1.37% and 2.73% at tt in CI). By the model, the specification's 2% holds up to about 0.6 µA peak at
every corner, and the 1% stretch figure only up to about 0.3 µA peak.

Known limits
------------

* THD at 1 µA peak misses the stretch figure of 1% at every corner (2.4% to 3.3% on transistors).
  It is printed and gates nothing.
* The centre tracks temperature after calibration (section 'Long records on the model'). Background
  recalibration while the link carries traffic is not part of this version.
* The centre also tracks VDDA after calibration. At ss and −40 °C, code 64 gives 2.130 MHz at 3.0 V
  and 2.307 MHz at 3.6 V, about +8% (section 'Uncalibrated centre and code range'). VDDA must have
  settled at its operating level before RST_N rises, and a part whose VDDA moves within its range
  afterwards must be recalibrated (RST_N pulsed).
* Every block but the cccii is simulated from its schematic with estimated wire loads, and the area
  outside the cccii is an estimate.
* VDDA ripple near 2.00 MHz reaches the bandpass output at 262 to 296 µA/V referred to the input,
  against the project's own 5 µA/V, and 10 mV of it during calibration moves the centre by up to
  −45% at tt (section 'Supply rejection'). VREF follows half of VDDA through the bias block's
  follower gate string. The rows ``psrr`` and ``centre_ripple`` are pending until the reference is
  rebuilt.
* The detector noise and the run-mode noise are estimates from ``.noise``.
