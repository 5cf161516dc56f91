Input highpass
==============

The filter must see nearly the same DC at N1 in calibration and in run mode, because a mismatched
part's centre moves by up to about 1% per µA of DC at N1. In the first cut the input cell's Z output
went straight to N1 after calibration, so the photodiode average (up to ±2 µA) and the input cell's
own Z offset (up to about 1.3 µA in the CI mismatch samples) reached the filter only in run mode,
where calibration could not see them. We now pass the input through a current-mode highpass, the
``highpass`` cell, so that neither reaches N1.

Signal path
-----------

::

   IIN ─► input cccii ─Z─► highpass ─► steer ─┬─► N1      (done = 1)
                                              └─► VDUMP   (done = 0)

The highpass is fed by the input cell at all times, so its lowpass has settled to the photodiode
average by the end of calibration and nothing steps when the output moves to N1. The steering now
follows ``done``, the logic's CAL_DONE shifted to VDDA, and no longer ``cal``, so the input is kept
off N1 from power-up until calibration ends. ``core`` gains the port ``done`` for this, and the dac's
half step follows ``done`` as well.

Circuit
-------

The highpass subtracts a lowpassed copy of its input from a direct copy.

- An 8 µA PMOS source (from a new 8 µA sink ``ib_block`` in ``bias``) feeds the input node, which is
  the gate and drain of an NMOS diode (sg13_hv_nmos, W/L = 2/8). The input cell's Z adds its current
  there, so the diode carries 8 µA plus the input, between 3.7 and 12.3 µA over the input range.
- A direct copy of the same size sinks 8 µA plus the input from the output.
- A second copy takes its gate through a 1 MΩ rhigh resistor and a 1.6 pF cap_cmim to ground
  (100 kHz at tt), so it carries 8 µA plus the input's average. It feeds a PMOS diode (W/L = 8/4),
  and a matching PMOS output sources that current back into the output.
- The output therefore carries minus the input's AC above the corner (the bandpass output is
  inverted with respect to IIN), plus a static residual from the mismatch of the two legs.

The input node sits at 1.13 to 1.60 V over corners and the input range, and the input cell's Z
delivers ±4.3 µA within 0.1 µA from 0.79 V up to at least 2.29 V at every corner, so the Z complies.
These and the figures below come from the ``highpass`` and ``zcompliance`` benches at tt, ss_cold and
ff_hot (``signoff sim`` and the ``.ci/run`` of 2026-12-25, schematic).

Budgets that change
-------------------

- Return to run. The ±2 µA average and the input cell's offset no longer reach N1. In their place
  N1 receives the highpass residual in run mode only, which calibration does not see. Its systematic
  part is 20 to 52 nA over corners, and the review estimated its spread at about 120 nA rms with
  shorter devices than these. We book ±0.3 µA, or ±0.3% of fo at the mismatch slope of 1% per µA.
  The −0.4% centring that was set against the one-sided shift is dropped.
- The lowpass corner runs from 62 kHz (ss_cold) to 174 kHz (ff_hot). At 2 MHz the highpass adds
  at most 2.2° and its magnitude slope moves the bandpass peak by under 0.03%.
- Supply current. The block draws four 8 µA legs, about 0.11 mW at 3.3 V.
- Z output resistance on N1. Both outputs are above 15 MΩ, in parallel with a node of about 4 kΩ.
- Area. About 310 µm of 0.5 µm rhigh and 1060 µm² of capacitor.
