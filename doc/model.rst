Behavioural model
=================

The Verilog-A module ``aurtune_biquad`` (``model/aurtune.va``) holds the biquad's five conveyors, its
three capacitors, the input cell and highpass, and the code law of the dac. It is continuous-time
only. The logic, the tone and the detector are built around it in ngspice by ``tools/modelrun.py``,
and ``make model`` compiles it with OpenVAF to ``build/model/aurtune.osdi``. Long records run on it,
and the ``model`` bench checks it at every corner against the transistor core with the extracted
cccii.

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

The X terminal looks inductive at 2 MHz (its susceptance is negative, about −12 fF at 2 µA), because
the follower's output impedance rises with frequency. The model carries that as the lag tx on Ix
rather than as a negative capacitance, which would make nx unstable in a transient.

The nodes are::

   N1:  Ix1 + Ix4 + Iz2 + Iy5 + s·cap1·V1 = highpass output (after done)
   N2:  Iz1 + Iy2 + s·cap2·V2 = 0
   NX:  Ix2 + Ix3 + s·cnx·Vx = 0
   N3:  Ix5 + s·cap3·V3 = 0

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
tx, px                  cell run: X susceptance at 2 MHz, tx = −B/(ω·G)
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

The calibration deck around the model has an ideal store and latch. They sample at the rise and fall
delays of the ``delay`` cell, which a delay run measures at the corner with its ``lsup`` in front and
the detector as its load. The tone is ±1.5 µA into N1 and Rcal is 10 kΩ into 1.4 V.

The model bench
---------------

``benches/model.py`` runs, one ngspice run at a time, the dac, cell, capacitor and delay runs, fits
the model (``tools/modelfit.py``), calibrates it with the logic through d_cosim and Verilator, takes
the model's bandpass at its final code with the half step on, and then the transistor core in run
mode at that code. It prints ``fo_agreement_pct = 100·(fo_model/fo_transistor − 1)``, held to ±2% by
the specification, and beside it the model's code and calibration time, both centres and both Q, the
sample delay and the worst miss of the dac's code law in LSB. It takes about 30 s of one core a
corner.

Results
-------

The figures come from the model and from the core with the extracted cccii in its six positions and
every other block on its schematic. They were printed on 2026-12-25 by ``signoff sim`` of the
``model`` bench at each corner, from a configuration that includes ``signoff/aurtune.toml`` and adds
the bench's entry. The codes of the whole circuit are those of the CI run of commit cddc4d5.

=======================================  ========  ========  ========
Figure                                   tt        ss_cold   ff_hot
=======================================  ========  ========  ========
Model's calibrated code                  61        54        62
Code of the whole circuit (transistors)  61        55        61
Model calibration time, µs               18.88     18.88     18.88
Model fo at its code, MHz                2.0090    2.0027    2.0096
Transistor fo at that code, MHz          2.0066    1.9983    2.0080
fo agreement (limit ±2%)                 +0.12%    +0.22%    +0.08%
Model Q                                  1.976     2.007     1.964
Transistor Q                             1.990     2.008     1.977
Sample delay of the ``delay`` cell, ns   5.74      7.10      4.70
Worst miss of the code law, LSB          0.013     0.020     0.022
=======================================  ========  ========  ========

Run by hand on the same day with the bench's own functions, the agreement at codes 0 and 127 was
+0.18% and +0.04% at tt, +0.42% and +0.25% at ss_cold and +0.07% and −0.02% at ff_hot, so the model
follows the transistors over the whole code range and not only near the lock.

Where the model differs
-----------------------

The model's calibration lands within one code of the whole circuit's. Its detector is ideal apart
from the delay cell, so the tone switch, the Rcal pole, the preamp's lag and the detector's offset,
hysteresis and noise are left out, and so is the code-step residue of the real tone and dac. Near a
decision threshold that is worth a code, as at ss_cold and ff_hot above.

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

Planted fault
-------------

``tests/faults/dac_bit5_weight.patch`` gives the bit 5 stacks of the dac 32 units instead of 64, as if
the line had been copied from bit 4, so bit 5 weighs 16 Iu instead of 32. The dac run then misses its
code law by 10.8 LSB, the fitted iu1 falls by 8%, the model calibrates to code 71, 64 and 72, and
there the transistors run 7% faster than the model. With the patch applied to a copy of the project,
the ``model`` bench read −6.87% at tt, −6.76% at ss_cold and −6.90% at ff_hot, and
``signoff run --only faults`` on a configuration with the bench and the fault reported it caught by
``spec:model_agreement`` at all three corners (2026-12-25).
