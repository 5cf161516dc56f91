Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the
plan. They worked concrete cases through it and reported faults with a failing case. A second
reading of the plan later added five cases, listed after the findings. Each row gives the failing
case, its severity, what the design does about it and the test or run that covers it. A row whose
fix is not built yet says so, and its item stands in ``signoff/pending``.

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
     - ``benches/detector.sp`` prints the largest VCE with ``cal`` low. The monitor over the whole
       run at ff_hot is not built yet and is pending.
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
     - estimate in place
     - The ``mismatch`` bench runs ``.noise`` at the Rcal node with the whole core in its calibration
       state and weights it by 4 sin²(ωT/4) for the sampled pair. Whether the tone must rise is
       decided on that estimate.
   * - 4
     - No block provides the centring that the fo budget relies on.
     - not built yet
     - A matched kit-gate delay in the auto-zero and strobe paths is not in the design yet, and the
       item is pending. At tt the calibrated centre reads +1.8% (``whole``).
   * - 5
     - The centre was measured only at +2 µA, which hides the low side.
     - fixed
     - ``whole`` repeats the AC at −2, 0 and +2 µA at the final code and reports the signed error of
       largest magnitude as fo_error_pct.
