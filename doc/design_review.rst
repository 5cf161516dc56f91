Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the
plan. They worked concrete cases through it and reported faults with a failing case. A second
reading of the plan later added five cases, listed after the findings. Each row gives the failing
case, its severity, what the design does about it and the test or run that covers it. A row whose
fix is not built yet says so, and its item stands in ``signoff/pending``.

Every figure here comes from the schematic. Centre, Q, VCE and noise figures that cite CI come from
``signoff run`` inside ``.ci/run`` on a clean clone on 2026-12-25. Cell figures come from
``signoff sim signoff/aurtune.toml BENCH --corner CORNER`` with the cell benches on 2026-12-24. The
delay of the ``delay`` cell and the vref impedance come from hand-run decks of those cells, which are
not kept as benches. Figures from before a fix name the run of that time and are not rerun.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Code-step residue. A decision taken on the third tone period after a code step still sees 3 to
       6% of the step transient, which moves it by up to 0.8% of fo and can reject the right code.
     - high
     - ``cal_ctrl`` decides each bit on the pair that ends in the fourth period only, and the tone
       starts with the MSB trial at reset release.
     - ``tests/logic/sign_decoder_tb.sv`` (through pytest); ``whole`` at every corner.
   * - 2
     - One-sided truncation. The search leaves fo 0 to 1 LSB below the tone.
     - medium
     - The dac adds Iu/2 when calibration ends (``half`` follows ``cal`` low), so the error becomes
       ±0.5 LSB.
     - ``benches/dac.sp`` prints the half step (0.500 LSB at tt); ``whole`` fo_error_pct.
   * - 3
     - Return to run raises fo. The ±2 µA input average flows through the X terminals of c2 and c3.
     - medium
     - The ``whole`` bench takes its AC at −2, 0 and +2 µA and reports the signed error of largest
       magnitude (second-reading case 5).
     - ``whole``; the crossing run with cap bcs at −40 C has not been run yet.
   * - 4
     - Detector noise. Transients in ngspice are noiseless, so no row shows a noisy decision.
     - medium
     - Two votes of four decisions after the search (case 2 below). The ``mismatch`` bench estimates
       the noise of the sampled pair from ``.noise`` of the whole core in calibration, and prints it
       as an estimate.
     - ``mismatch`` (noise_estimate_fo_pct_rms).
   * - 5
     - Cell delays were missing from the timing line of the fo budget.
     - medium
     - Measured on the cell bench: X to Z 1.12 ns and Y to X 0.34 ns at Io1 (tt).
     - ``benches/cccii.sp``.
   * - 6
     - Rx·Io is about 15 mV, not 31 mV, which would halve the currents.
     - medium
     - Measured Rx·Io runs from 15.2 mV at 0.25 µA to 24 mV at 40 µA (tt), because the PMOS
       followers leave weak inversion. The capacitors are sized from the measured 17.0 mV at Io1 and
       19.6 mV at Io2: C1 = 35.5 pF, C2 = 3.86 pF, C3 = 8.88 pF.
     - ``benches/cccii.sp`` at every corner.
   * - 7
     - The model bench had no transistor fo to compare with.
     - medium
     - Not built yet. The model and its bench are pending.
     - ``model`` row, pending.
   * - 8
     - CI time was underestimated.
     - medium
     - The planted fault aims at ``q``. Bench run times are recorded below.
     - Run times table.
   * - 9
     - Excess phase around the biquad loop raises Q.
     - medium
     - Loop delay (c1 X to Z, c2 Y to X and X to Z) is 1.72 ns at tt, 1.87 ns at ff_hot.
     - ``benches/cccii.sp``; ``q`` at codes 0, 64 and 127; ``step`` at BW = 00.
   * - 10
     - Detector npn13G2 overstress after power-down.
     - medium
     - The preamp collectors sit behind ground-referred cascodes whose gate is pulled low when ``cal``
       falls.
     - ``benches/detector.sp`` prints the largest VCE with ``cal`` low. The ``whole`` bench prints
       the largest VCE of every npn13G2 over the whole run at every corner, held by the project's
       own row ``npn_vce`` (at most 1.5 V).
   * - 11
     - The BW pins move the calibrated fo.
     - low
     - ``cal_ctrl`` drives BW = 01 to the dac while calibrating and passes the pins through at
       CAL_DONE.
     - ``tests/logic/sign_decoder_tb.sv`` checks the run-mode BW. The ``whole`` run with BW = 11 has
       not been run yet.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 54

   * - Case
     - Failing case
     - Status
     - What was done
   * - 1
     - The 3.3 V detector output reached 1.2 V flip-flops with no down-shifter.
     - fixed
     - A ``dshift`` cell (sg13_hv input devices, supplied from VDDD only) sits between the detector
       and the logic in ``core``. It works at VDDD = 1.08 V, ss and −40 C with a 3.0 V input
       (``benches/lsup.sp``), and the ``whole`` bench includes it.
   * - 2
     - The final vote could only step down, so a falsely rejected bit stayed rejected.
     - fixed
     - After the search the logic votes at CODE and then at CODE + 1, stepping down or up on three of
       four decisions. The first pair after each code change is dropped. CAL_DONE comes 152 clocks
       (19 µs) after reset release. The sign-decoder bench has a case for a wrongly kept last bit, a
       wrongly rejected last bit and a wrongly rejected MSB next to the lock.
   * - 3
     - The noise budget left out the biquad's own noise.
     - fixed
     - The ``mismatch`` bench runs ``.noise`` between the Rcal node and VLOAD with the whole core in
       its calibration state and weights it by 4 sin²(ωT/4) for the sampled pair. At tt it first
       estimated 1.46 mV rms a decision, or 1.7% of fo. Most of that came from vref. The follower's
       own noise reached the Rcal node through c1 and c3, and the Y-terminal noise of the cells
       flowed into its output impedance, which peaked at 15 kΩ near 45 MHz. The vref follower now
       runs at 8 µA and drives the cells through a 2 kΩ, 5 pF lowpass, and the tone is ±1.5 µA
       instead of ±0.5 µA. The detector's az switches are transmission gates, so that its stores
       settle at ss_cold with the larger swing. The estimate is now 0.90 mV rms on a pair that moves
       2.1 mV a code, or 0.35% of fo a decision at tt. Over the 20 mismatch samples of CI it reads 0.29
       to 0.42%, so two samples sit just above the 0.4% line. The figure is an estimate
       from ``.noise``, because ngspice transients are noiseless.
   * - 4
     - No block provided the centring that the fo budget relies on.
     - fixed
     - A ``delay`` cell of four loaded sg13_hv inverters (hand-run deck: 5.9 ns at tt, 7.3 ns at ss_cold, 4.8 ns at
       ff_hot) sits in both the auto-zero and the strobe paths, after the level shifters. Without it
       the whole circuit locked about four codes high, at +1.8% (tt), +2.87% (ss_cold) and +1.21%
       (ff_hot). With it, and with the later noise changes, CI reads −0.46%, −0.72% and −0.84%. The lock
       shift was larger than the case computed. The delay of the tone switches may explain the rest, but
       it was not measured on its own.
   * - 5
     - The centre was measured only at +2 µA, which hides the low side.
     - fixed
     - ``whole`` repeats the AC at −2, 0 and +2 µA at the final code and reports the signed error of
       largest magnitude as fo_error_pct.

Bench run times
---------------

CPU time of one run on one core, measured with ``signoff sim`` on the schematic. The ``whole``
bench is the longest single run, and ``mismatch`` the largest in total. The whole of ``.ci/run``
took 16 minutes on 8 cores and 110 CPU minutes, the planted fault included.

.. list-table::
   :header-rows: 1

   * - Bench
     - Time
   * - whole
     - about 5 min a corner, with the 2 ns step limit
   * - mismatch
     - about 2 min 40 s a sample, 20 samples at tt
   * - thd
     - 1 min 10 s a corner
   * - q
     - about 20 s a code, three codes a corner
   * - step
     - about 15 s a code, three codes a corner
   * - detector
     - about 100 s a corner
   * - cccii, dac, lsup, logic
     - a few seconds each
