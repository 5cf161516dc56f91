Behavioural model
=================

The Verilog-A module ``aurtune_biquad`` (``model/aurtune.va``) holds the biquad's five conveyors, its
three capacitors, the input cell and highpass, and the code law of the dac. It is continuous-time
only. The logic, the tone and the detector are built around it in ngspice by ``tools/modelrun.py``,
and ``make model`` compiles it with OpenVAF to ``build/model/aurtune.osdi``. Long records run on it,
and the ``model`` bench checks it at every corner against the transistor core with the extracted
cccii, each calibrated on its own.

=====================  =====  ===========================================================
Port                   Dir    Function
=====================  =====  ===========================================================
iin                    in     photodiode current, into the input cell's X
n1                     inout  filter node N1, where the calibration tone goes in
lp, bp, hp             out    current outputs (c3, c4 and c5 Z), taken into the pin
c0 to c6, bw0, bw1     in     code and bandwidth pins, thresholds at ``vth``
half                   in     the dac's half step
done                   in     steers the highpass output onto N1
=====================  =====  ===========================================================

Equations
---------

Each conveyor with bias Io obeys the law below, with every current taken into the cell,
L = ln(Io/2 µA) and u = (Vx − Vy′)/(2·Rx·Io)::

   Ix  = Io·(exp((1 + skew)·u) − exp(−(1 − skew)·u)) / (1 + s·tx)
   Iz  = alpha·Ix / (1 + s·txz) + zoff·Io + (Vz − vref)·Io/vearly + s·cz·Vz
   Vy′ = Vy / (1 + s·tyx)
   Iy  = yoff·Io + (ky·(Vy − vref) + kyx·(Vx − vref))/Rx + s·(cy·Vy + cyx·Vx)
   Rx·Io = (rx0 + rx1·L + rx2·L²)·T/tfit

skew, alpha, cy, yoff and zoff are polynomials in L as well, and each lag is t(2 µA)·(Io/2 µA)^−p.
The X law is that of the mixed translinear loop. The npn13G2 side follows VT and the PMOS side n·VT,
so the small-signal Rx falls as DC current leaves X (skew is about −0.3 at 2 µA), and skew = 0 gives
back the symmetric sinh law. This matters because c2's Y terminal carries a DC current (from −3.4% of
Io2 at ss_cold to +2.1% at ff_hot), which N2 can only balance through c1's X. At ff_hot that puts
0.195 µA through the X of c1 and c4 and lowers their Rx by 2.9%. With the skew set to zero the model's
fo at ff_hot falls by 1.4%.

The X terminal holds two things at 2 MHz. The follower's output impedance rises with frequency, so
the cell itself looks inductive, and the model carries that as the lag tx on Ix rather than as a
negative capacitance, which would make nx unstable in a transient. The well of the loop pair's X-side
device (M4) sits on X as well, about 18 fF to the substrate, and the model carries it as the grounded
capacitance cx on every X node. Read as one lag, the two give a negative tx at low currents.

The nodes are::

   N1:  Ix1 + Ix4 + Iz2 + Iy5 + s·(cap1 + 2·cx)·V1 = highpass output (after done)
   N2:  Iz1 + Iy2 + s·cap2·V2 = 0
   NX:  Ix2 + Ix3 + s·(cnx + 2·cx)·Vx = 0
   N3:  Ix5 + s·(cap3 + cx)·V3 = 0

with c1 and c4 between N1 and vref, c2 from N2 (Y) to NX (X) into N1 (Z), c3 from vref to NX into LP,
and c5 from N1 to N3 into HP. The code law is::

   Io1 = iu1·(64 + CODE + halfstep·HALF)
   Io2 = ratio2·Io1,  Io3 = ratio3·Io1,  Io4 = ratio4·Io1·(1 + BW)/2

The input cell runs at io_in, and its Z current reaches N1 through a first-order highpass at fhp once
``done`` is high. Pins are read through tanh thresholds, so the module has no events.

Parameters
----------

The ``model`` bench fits every parameter at the corner it runs. The defaults in the module are the
fit at tt, so the logic bench and long records get a typical part without a fit.

======================  ==============================================================================
Parameters              Source at the corner
======================  ==============================================================================
iu1                     dac run: Io1 at codes 0, 32, 64, 96 and 127 (BW = 01), least squares on
                        Iu·(64 + CODE)
halfstep                dac run: step of Io1 at code 64 when ``done`` rises, over iu1
ratio2, ratio3          dac run: Io2/Io1 and Io3/Io1, mean over the five codes
ratio4                  dac run: Io4/Io1 at BW = 0 to 3, least squares on ratio4·(1 + BW)/2
io5, io_in, vref        dac run: ``ib_c5`` and ``ib_in`` into the io pins of their cells, ``vref``
rx0, rx1, rx2           cell run: X conductance at 1 kHz
skew0 to skew2          cell run: X conductance with 0.1·Io of DC current into X and out of it
alpha, alpha1           cell run: Z current over X voltage at 1 kHz, times Rx
tx, px                  cell run: X susceptance at 2 MHz less that of cx, tx = (cx − B/ω)/G
cx                      the netlist under test: capacitors from the cccii's X to vss (well and wiring)
txz, pxz                cell run: phase of the Z current over the X voltage at 2 MHz, less tx
tyx, pyx                cell run: phase of the X current over the Y voltage at 2 MHz (X held), less tx
ky, kyx                 cell run: Y current over the Y and the X voltage at 1 kHz, times Rx
cy, cy1, cyx            cell run: the same at 2 MHz, as capacitances
yoff0 to 2, zoff0 to 1  cell run: Y and Z DC currents with no X current, over Io
vearly, cz              cell run: Z admittance at 1 kHz (times Io) and at 2 MHz
cap1, cap2, cap3, cnx   capacitor run: each cap_cmim unit of ``biquad`` in AC at 2 MHz and 1.4 V, plus
                        the wire loads that ``biquad`` gives (10 fF on every node)
tfit                    the corner's temperature
fhp, leak               design values: the highpass's 1 MΩ and 1.6 pF (100 kHz), no DC leak
vth, vslope             VDDD/2 of the corner, 20 mV
======================  ==============================================================================

The dac run is ``bias`` and ``dac`` as in the core, with the code, BW and ``done`` through ``lsup``
level shifters and every sink into the io pin of a cccii, and it fails if the start-up ``hold`` is
still high. The cell run takes vref, vcn and vcp from that run's operating point and sinks Io from
0.25 to 40 µA. Its laws are fitted from 0.5 to 12 µA, the span of c1 to c4 over code and BW. c5 at
20 µA takes their extrapolation, because ss_cold bends above 12 µA (Rx·Io is 6% above the smooth law
at 40 µA) and c5 only loads N1 through its Y terminal. A fit that misses its points by more than a
set share (0.5% for Rx·Io and alpha) stops the bench. The raw quantities of each current are kept in
``cell/quantities.csv`` in the run folder.

Detector
--------

The calibration deck around the model (``tools/modelrun.py``) has an ideal detector with the delays
and lags of the real one. The lowpass output goes through Rcal (10 kΩ) into 1.4 V, as in the core,
and the tone is ±1.5 µA into N1. The store and the comparator each see the Rcal node through a
buffer and a first-order lag, so neither loads Rcal. The store tracks while the delayed auto-zero is
high and holds when it falls, and the latch takes the sign of the lagged node against the held value
at the delayed strobe. The store's switch (1 Ω onto 1 pF) adds 1 ps.

The bench fits the four detector figures at the corner from one transient of the ``delay`` and
``detector`` cells, with the auto-zero and strobe through their ``lsup`` level shifters and the
detector biased at 10 µA. A 1 mV step into Rcal is applied once while the auto-zero is high and once
after the store holds.

==================  ==============================================================================
Figure              Source at the corner
==================  ==============================================================================
sample_delay_ns     rise of the auto-zero at the ``delay`` output after the ``lsup`` output
sample_fall_ns      the same for its fall, so the store holds this long after the logic's edge
store_lag_ns        the preamp output (prea − preb) after the first step
compare_lag_ns      the latch input (lata − latb) after the second step
==================  ==============================================================================

Each lag is the area between the settled step and the response, which is the first moment of the
stage's impulse response (``modelfit.step_lag``). At 2 MHz a lag of a few ns acts as a pure delay,
so this one figure describes a response of any order. It carries Rcal with the detector's input
capacitance, the preamp and, for the compare lag, the second stage. The store lag is the larger one
because during the auto-zero the preamp drives its store capacitors into clamped nodes, and after it
they float. A response that has not settled within 2% over the last fifth of its window stops the
bench.

The former deck stored the Rcal node itself through 1 kΩ onto 1 pF, which loaded Rcal and lagged
about 10 ns, and it had no preamp lag. It calibrated to codes 61, 54 and 62 at tt, ss_cold and ff_hot,
against 61, 55 and 61 now. The defaults of ``modelrun.detector`` are the fit at tt, for the logic
bench, which runs without a fit.

The model bench
---------------

``benches/model.py`` runs, one ngspice run at a time, the dac, cell, capacitor and detector runs,
fits the model (``tools/modelfit.py``) and calibrates it with the logic through d_cosim and
Verilator. It then calibrates the nominal transistor core, on the same header and cells, with the
replay of the ``mismatch`` bench: the AC search, the offset staircase and the tone transients of
``benches/mismatch.py``, which ``make replay-check`` holds against the ``whole`` transient. Both
bandpass centres are taken in run mode at 0 µA of average, each at its own code, and the
transistors' also at the model's code when the two codes differ.

The row ``model_agreement`` compares the two calibrated centres, so a fault in the model's filter,
code law or detector moves it. The fixed-code figure beside it has both at the model's code, as the
row did before, and judges the filter alone. The two are equal while the codes agree.

==================================  ==========================================================================
Figure                              Meaning
==================================  ==========================================================================
fo_agreement_pct                    100·(fo_model/fo_transistor − 1), each calibrated, ±2% by the
                                    specification (row ``model_agreement``)
fo_fixed_code_agreement_pct         the same with the transistors at the model's code
model_code, transistor_code         the calibrated codes
transistor_lock_code                the replay's code plus its fractional crossing above it
code_law_error_N_lsb                Io1/iu1 − (64 + N) at code N = 0, 32, 64, 96, 127, BW = 01, in LSB
code_law_error_lsb                  the largest of the five in magnitude
sample_delay_ns, sample_fall_ns,    the detector figures above
store_lag_ns, compare_lag_ns
fo_model_mhz, fo_transistor_mhz,    centres, the last with the transistors at the model's code
fo_transistor_model_code_mhz
q_model, q_transistor,              Q at the same points
q_transistor_model_code
model_cal_time_us                   the model's calibration time
==================================  ==========================================================================

The replay prints its own figures too (``stair_*``, ``tone_reltol``), which no row judges.

The project's own row ``model_code_law`` holds ``code_law_error_lsb`` to 0.5 LSB at every corner. It
is judged on the ``model_law`` bench, which runs ``benches/model.py --law``, that is the dac run
alone in about 20 s of one core, so a fault on the row does not rerun the replay. The row sees a
wrong bit weight directly. The least-squares unit takes up part of a miss, so a single code short by
0.6 LSB reads −0.54 LSB and is caught.

A corner takes 4.6 to 5.4 min of one core (user time of ``signoff sim`` runs at tt, ss_cold and
ff_hot on 2026-12-25, with up to three other simulations on the machine), of which the replay is
about 4 min and the rest about 35 s. The bench's limit
is 20 minutes, as for the ``mismatch`` bench that runs the same replay, because a loaded CI machine
has run that replay up to three times slower.

Results
-------

The figures come from the model and from the core with the extracted cccii (its well junctions
included) in its six positions and every other block on its schematic. They were printed by
``signoff run`` inside ``.ci/run`` on a clean clone of commit 6b9243a on 2026-12-25, as were the
codes of the whole circuit.

=======================================  =========  =========  =========
Figure                                   tt         ss_cold    ff_hot
=======================================  =========  =========  =========
Model's calibrated code                  61         56         61
Transistors' code, replay                61         56         62
Transistors' lock, replay                61.94      56.73      62.12
Code of the whole circuit (transistors)  61         56         62
Model fo at its code, MHz                1.9961     2.0170     1.9843
Transistor fo at its code, MHz           1.9929     2.0115     1.9961
fo agreement, calibrated (limit ±2%)     +0.16%     +0.28%     −0.59%
fo agreement at the model's code         +0.16%     +0.28%     +0.11%
Model Q                                  1.958      1.984      1.947
Transistor Q                             1.970      1.982      1.957
Code law error at code 0, LSB            +0.012     +0.017     +0.022
Code law error at code 32, LSB           +0.011     +0.017     +0.015
Code law error at code 64, LSB           +0.006     +0.010     +0.006
Code law error at code 96, LSB           −0.001     −0.002     −0.003
Code law error at code 127, LSB          −0.013     −0.020     −0.016
Sample delay, rise and fall, ns          5.73/5.79  7.10/7.22  4.70/4.70
Store lag, ns                            8.88       13.92      5.55
Compare lag, ns                          1.82       2.67       1.23
Model calibration time, µs               19.08      19.08      19.08
=======================================  =========  =========  =========

At ff_hot the transistors' lock lies 0.12 code above code 62 and the model's just below, so the two
calibrations land one code apart and the calibrated figure carries that code's 0.7%.

Run by hand with the bench's own functions on the earlier detector, the agreement at codes 0 and 127
was +0.18% and +0.04% at tt, +0.42% and +0.25% at ss_cold and +0.07% and −0.02% at ff_hot, so the
model's filter follows the transistors over the whole code range and not only near the lock. That
was on the cccii layout before its well junctions, and it was not run again.

Where the model differs
-----------------------

The model's calibration lands on the transistors' code at tt and ss_cold and one code below it at
ff_hot, where the transistors' lock lies 0.12 code above a code. Its detector has the
delay cell's delays and the two fitted lags, and leaves out the tone switch, the preamp's offset,
hysteresis and noise, its large-signal behaviour, and the code-step residue of the real tone and
dac. Where a lock lies near a code, as at ff_hot, a tenth of a code between the two detectors
moves one calibration by a code, about 0.7% of fo.

These are left out of the filter as well:

* Start-up. The model has no bias, no supply ramp and no precharge, and it starts from its own
  operating point. The start-up rows stay with the ``startup`` bench.
* The highpass's DC residual and its corner over corners (fhp is the design 100 kHz and leak is 0).
  The average at IIN still moves the model's centre slightly through the input path, by −0.04% and
  +0.03% for −2 and +2 µA at tt, against −0.04% and +0.03% on transistors at code 61.
* The vref node's 2 kΩ and 5 pF, and the other blocks on N1. In a hand-run deck of the core at tt and
  code 61 the steering, tone, highpass and precharge devices add 42 fF to N1 (0.12% of C1, about
  −0.06% of fo), and the Y currents of c1, c3 and c4 leave 0.3% of V(N1) on vref in quadrature.
  We expect these and the cells' own terms that the fit smooths over behind the +0.1% to +0.4% that
  the model reads high, but they have not been separated.
* Distortion beyond the X law. Mirror nonlinearity and Z compliance are not in the model. Its THD at
  0.5 and 1 µA peak at its own fo was 1.35% and 2.69% at tt, 1.59% and 3.17% at ss_cold and 1.25% and
  2.50% at ff_hot (hand-run transients), against 1.37% and 2.73%, 1.65% and 3.28%, 1.22% and 2.44%
  from the ``thd`` bench in the CI run that the README cites. So the THD at the calibrated point holds
  within about 5%. It was not compared at other codes or levels.
* Supply, noise and mismatch. Every parameter is taken at the corner's VDDA, the model is noiseless,
  and the bench fits it to the nominal devices only.

Planted faults
--------------

``tests/faults/model_sample_late.patch`` gives the model's auto-zero path its own delay model, 30 ns
longer than the delay cell's, so the store holds 30 ns late. With the patch applied to a copy of the
project, the ``model`` bench (``signoff sim`` at each corner, 2026-12-25, on the cccii layout before
its well junctions) read:

=====================================  ========  ========  ========
Figure                                 tt        ss_cold   ff_hot
=====================================  ========  ========  ========
Model's calibrated code                54        49        54
Transistors' code, replay              61        55        61
fo agreement, calibrated (limit ±2%)   −4.90%    −4.30%    −4.93%
fo agreement at the model's code       +0.12%    +0.23%    +0.08%
=====================================  ========  ========  ========

So ``model_agreement`` fails at every corner, while the fixed-code figure, which the row used to be,
does not move.

``tests/faults/dac_bit5_weight.patch`` gives the bit 5 stacks of the dac 32 units instead of 64, as if
the line had been copied from bit 4, so bit 5 weighs 16 Iu instead of 32. With the patch applied to
a copy of the project, ``model_law`` read a largest miss of 10.82 LSB at every corner (+5.42, −9.23,
+10.82, −3.83 and −1.22 LSB at the five codes, tt), so ``model_code_law`` fails. The fault is aimed
at that row because both calibrations would still centre fo. The ``model`` bench itself stops at tt
with this patch, because the dac then has a gap between codes 63 and 64 that holds the lock, and the
replay's tone transients never try those two codes.

Both faults were run as patched copies with ``signoff sim``, and not through ``signoff run --only
faults``.
