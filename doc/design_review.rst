Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the
plan. They worked concrete cases through it and reported faults with a failing case. A second
reading of the plan later added five cases, listed after the findings. Each row gives the failing
case, its severity, what the design does about it and the test or run that covers it. A row whose
fix is not built yet says so, and its item stands in ``signoff/pending``.

The figures of the findings and the second reading come from the schematic, before the cccii was
drawn. Centre, Q, VCE and noise figures there that cite CI come from ``signoff run`` inside
``.ci/run`` on a clean clone on the morning of 2026-12-25, and cell figures from
``signoff sim signoff/aurtune.toml BENCH --corner CORNER`` with the cell benches on 2026-12-24. The
delay of the ``delay`` cell and the vref impedance come from hand-run decks of those cells, which are
not kept as benches. The later sections name their own runs. From the review of the first cut on,
the cccii is simulated from its extracted netlist wherever a run says so, and every other block
from its schematic. Figures from before a fix name the run of that time and are not rerun.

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
     - ``tests/logic/sign_decoder_tb.sv`` (through pytest); ``whole`` at every corner; the ``logic``
       bench, whose calibrations run around the model with the cells' fitted lags and end within
       one code of the model's nearest code from 21 starting points over the code range.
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
     - The ``model`` bench fits the model at the corner, calibrates it with the logic and then runs
       the transistor core in AC at the model's code, about 30 s of one core a corner. It reads
       +0.12%, +0.22% and +0.08% at tt, ss_cold and ff_hot (document 'Behavioural model', section
       'Results').
     - ``model`` row (model_agreement) at every corner.
   * - 8
     - CI time was underestimated.
     - medium
     - The planted circuit faults aim at ``q`` and ``model``, the logic fault at ``logic``. Bench
       run times are recorded below.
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
     - ``tests/logic/sign_decoder_tb.sv`` checks the run-mode BW. ``whole`` with BW = 11
       (``signoff sim signoff/aurtune.toml whole --corner tt --at bw=3``, outside CI, 2026-12-25,
       extracted cccii) calibrates to code 61 as with BW = 01 and reads +0.39% at the worst of −2, 0
       and +2 µA, against +0.36% with BW = 01, with Q at 1.38.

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
       four decisions. The first pair after each code change is dropped. CAL_DONE came 152 clocks
       (19 µs) after reset release, and 153 since the first tone period was made whole (finding 24). The sign-decoder bench has a case for a wrongly kept last bit, a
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

Review of the first cut
-----------------------

The first cut was reviewed by rerunning the benches of a clean clone with one change each and by
reading the netlists and the ``whole`` waveforms. Its six measured faults and what became of them
are below. Where a figure names a mismatch seed, note that the seed redraws a different part once
the netlist has changed, because a sample is its seed together with the order of the devices.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The photodiode average moved a mismatched part's centre by up to about 1% per µA. ``whole``
       with the draws of CI samples 6, 3 and 7 read −3.73, −3.38 and −3.11% at +2 µA. The average
       and the input cell's Z offset (1.30 µA in sample 6) reached N1 only in run mode, where the
       calibration could not see them.
     - high
     - The input now passes through the ``highpass`` cell and reaches N1 only after CAL_DONE (see
       the input highpass review below). ``whole`` with the mismatch libraries at seeds 6, 3, 8, 7
       and 16 (``benches/whole.py`` run by hand with a sample header, on the schematic with the
       first highpass sizing, 2026-12-25) reads +0.53, −0.29, −0.31, −0.91 and +0.27% at the worst
       of −2, 0 and +2 µA, and the three averages differ by at most 0.08% in each part.
     - ``mismatch`` (row centre_mismatch); ``highpass`` (rows highpass_leak, highpass_input_low and
       highpass_input_high); ``whole`` at every corner.
   * - 13
     - The mismatch replay held the tone static (1.5 µA of DC on N1), sampled the pair at exactly
       ±T/4 and read run mode at 0 µA only, so it chose codes two or three below the whole circuit.
     - high
     - The replay now runs the calibration's own timing. An AC search on the pair (tone held low, its
       1.5 µA sink cancelled at N1 by a bench source) only places the first transient. A transient
       with the tone, auto-zero and strobe running then reads the latch input at each strobe at two
       or three neighbouring codes until the decision turns, so the pair carries the tone switch, the
       level shifters, the ``delay`` cell, the Rcal pole and the preamp's lag. Run mode is read at
       −2, 0 and +2 µA and the worst is reported, as in ``whole``.
     - ``mismatch`` (row centre_mismatch, 20 samples). ``make replay-check`` runs ``whole`` on
       samples of a mismatch run; see the table below.
   * - 14
     - VREF overshot to 2.4 V while the supply ramped, N1 and N2 were still settling at reset release,
       and c1's npn13G2 reached 1.511 V during power-up.
     - high
     - The cause was the DAC reference, whose 9 pF of gate left every cell without Io for 0.8 µs, and
       the vref follower's filtered source gate, which kept it off during the ramp. A start-up circuit
       in ``bias`` raises ``ib_dac`` and holds the follower drives until the DAC is up, and a second
       signal ``hold`` stays high until the pbias diode carries 80% of its current. While ``hold`` is
       high a fast copy of the gate string drives the followers, the vref filter is bypassed and
       N1, N2 and IIN are tied to VREF, so the filter starts at its operating point.
     - ``startup`` (rows startup_n1, startup_n2, startup_vref, startup_npn_vce) at every corner for a
       0.1 µs and a 3 µs ramp; ``loops`` (row bias_loops); ``whole`` (row npn_vce).
   * - 15
     - At tt, 85 C and cap wcs the ``whole`` transient stopped with 'timestep too small' on the input
       cell's Q1 when the steering switched.
     - medium
     - The steering was already make-before-break, because the level shifter moves ``cal`` and
       ``calb`` in the right order. The case did not repeat with the first-cut bias (code 99,
       −1.53%), and the start-up changes remove the large step at N1 that the steering met.
     - ``make crossings`` (corner tt_hot_cap_wcs): the ``whole`` transient runs to its end and reads
       −0.73% at code 100.
   * - 16
     - At ff, 85 C and VDDA 3.0 V the centre read −2.82% at +2 µA against −0.84% at 3.6 V.
     - medium
     - With the start-up changes the same crossing read −0.55% at 0 µA and −1.07% at +2 µA
       (``whole``, code 66), before the highpass. The cause was not isolated. A filter still settling
       when calibration starts is the likely one, and it no longer happens.
     - ``make crossings`` (corner ff_hot_low): −0.95% at code 66 with the highpass and the start-up
       hold.
   * - 17
     - The offset staircase of sample 11 turned twice (F F F F F F F T F T T T T T T T) and the row
       could not be read.
     - medium
     - The offset now comes from an upward and a downward staircase of 120 µV steps, each decision
       after its own auto-zero. Each threshold is read by counting, a decision against its side is
       accepted only within 70 µV of the threshold, and the hysteresis is printed.
     - ``mismatch`` prints the offset and its hysteresis per sample.

Replay against the whole circuit
--------------------------------

``make replay-check`` runs ``benches/whole.py`` by hand with the header and cells of a sample of a
mismatch run, so the whole circuit calibrates the same draw with its logic acting. The table comes
from a 20-sample ``signoff sim`` run of ``mismatch`` at tt and ``make replay-check`` on samples 3, 6
and 8 of it, both on a frozen copy of the tree of 2026-12-25 with the extracted cccii and the
highpass (before the start-up ``hold`` signal was added to bias). The centres agree exactly
because both take them from the same run-mode deck on the same draw once the codes agree.

.. list-table::
   :header-rows: 1

   * - Sample
     - Whole code
     - Replay code
     - Whole centre at −2, 0, +2 µA
     - Replay centre at −2, 0, +2 µA
   * - 3
     - 40
     - 40
     - −0.00, +0.04, +0.06%
     - −0.00, +0.04, +0.06%
   * - 6
     - 57
     - 57
     - −0.05, −0.01, +0.02%
     - −0.05, −0.01, +0.02%
   * - 8
     - 53
     - 53
     - −0.87, −0.84, −0.82%
     - −0.87, −0.84, −0.82%

The replay differs from the circuit in its drives (bench pulses through 1 kΩ with 200 ps edges in
place of the logic's bridges), in stepping one code at a time where the search jumps by up to 32
codes (about 0.01 code of residue), in the bench source that cancels the held tone's sink at N1
during its AC search, staircase and noise runs, and in being noiseless. Two of the 20 samples lock
within 0.11 code of the next code, where the noisy circuit can land on either.

Review of the input highpass
----------------------------

The ``highpass`` cell is a change of architecture, so it was reviewed before it was built by one
reviewer who had only the specification, the plan and the first form of the change (the note
'Input highpass'). The reviewer worked the cases by hand and with decks of the cell alone. The change was
then revised as below before it went into ``core``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The input node (NMOS diode 2/4 at 3.7 to 12.3 µA) spans 0.92 to 1.27 V at ff, 85 C, below the
       VREF ± 0.3 V over which the plan holds the Z compliance.
     - high
     - The input cell's Z was measured. It delivers ±4.3 µA within 0.1 µA from 0.80 to 2.29 V at
       ss_cold, 0.71 to 2.6 V at tt and 0.63 to 2.6 V at ff_hot. The diode is now 2/8, which puts the
       input node at 1.12 to 1.66 V over every corner and crossing.
     - ``zcompliance`` (rows z_compliance_low and z_compliance_high); ``highpass`` (rows
       highpass_input_low and highpass_input_high).
   * - H2
     - At CAL_DONE the direct copy stepped by the input's DC while the lowpass still held the
       calibration value, so a part with 3.3 µA of input DC was 2% off at 20 µs after reset release.
     - medium
     - The highpass is now fed at all times and its output is steered, so its lowpass has settled to
       the input average long before CAL_DONE and nothing steps. The corner moved from 32 kHz to
       100 kHz at tt (62 kHz at ss_cold), which gives at least seven time constants from power-up to
       CAL_DONE.
     - ``whole`` prints highpass_settle_mv, the lowpass node against the average of the input node
       over the last four tone periods.
   * - H3
     - The direct copy's cascode bias was not given, and a 2/4 cascode at 1.8 V moved the residual by
       0.4 to 0.6 µA between calibration and run.
     - medium
     - The cell has no cascodes. Its copies are long devices (NMOS 2/8, PMOS 8/4) whose output
       resistance of 17 to 30 MΩ at 8 µA holds the leak of the input's DC to 0.05 to 0.41% over
       corners and crossings.
     - ``highpass`` (row highpass_leak).
   * - H4
     - The residual is not exactly the same in calibration and in run mode (±150 nA at the extremes
       of the input range in 200 samples).
     - low
     - The output is now dumped during calibration, so the whole residual is left uncalibrated. It is
       booked at ±0.3 µA, or ±0.3% of fo at the mismatch slope of 1% per µA. Its systematic part is
       20 to 52 nA over corners.
     - ``mismatch`` and ``whole`` with mismatch seeds.
   * - H5
     - The −0.4% centring of the fo budget was set against the one-sided return-to-run shift, which the
       highpass removes.
     - low
     - Dropped from the budget. The circuit never had a separate centring term beyond the ``delay``
       cell.
     - ``whole`` fo_error_pct at every corner.
   * - H6
     - Supply current, resistor length and time constant were misstated.
     - low
     - Corrected in the note 'Input highpass': four legs of 8 µA (0.11 mW), 310 µm of rhigh for 1 MΩ, and
       the corner per corner from the ``highpass`` bench.
     - ``highpass`` (corner_khz).

The reviewer also found sound: the PMOS output's headroom at ss, −40 C and 3.0 V, the output
resistance on N1, the input range against the 8 µA bias, the mode changes, the absence of any loop
or self-bias, THD at the highpass output (0.62% second harmonic at 1 µA peak), the tone
rectification (12 to 30 nA), the noise on N1 and the area.

Crossings
---------

``make crossings`` runs each block's shortest bench and then ``whole`` at five crossings of the
specification's ranges, defined in ``signoff/crossings/crossings.toml``. The figures below come from
one such run on 2026-12-25 (``signoff sim``, extracted cccii, every other block on its schematic).
Every row of ``signoff/aurtune.toml`` that the short benches and ``whole`` print was met at every
crossing. The ``whole`` centre is the worst of −2, 0 and +2 µA.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, VDDA, temperature, passives
     - Code
     - Centre
     - Largest npn13G2 VCE
     - Power
   * - ss_cold_high
     - ss, 3.6 V, −40 C, wcs
     - 46
     - +0.79%
     - 1.11 V
     - 1.16 mW
   * - ff_hot_low
     - ff, 3.0 V, 85 C, bcs
     - 66
     - −0.95%
     - 0.80 V
     - 1.03 mW
   * - ff_hot_passives_wcs
     - ff, 3.3 V, 85 C, wcs
     - 97
     - +0.18%
     - 0.67 V
     - 1.22 mW
   * - ss_cold_passives_bcs
     - ss, 3.3 V, −40 C, bcs
     - 27
     - +0.65%
     - 1.17 V
     - 1.01 mW
   * - tt_hot_cap_wcs
     - tt, 3.3 V, 85 C, cap wcs
     - 100
     - −0.73%
     - 0.77 V
     - 1.22 mW

The calibrated codes run from 27 to 100, inside the 0 to 127 range. The ``q`` bench puts fo at
code 127 at 2.27 MHz or more and at code 0 at 1.47 MHz or less over the crossings, so the range
covers them. Over the short benches Q lies between 1.94 and 2.09, the step ratio at most 0.019,
the start-up N2 offset at most 19.6 mV (ff_hot_passives_wcs, against 20 mV), the follower ring
ratio at most 0.07 and the highpass input node between 1.12 and 1.66 V, where the input cell's Z
complies from 0.80 V up.

Fo budget after the highpass
----------------------------

The plan's fo budget gave detector noise a line of ±0.6% at 3σ after the final majority, which is
0.4% of fo rms a decision at the plan's ratio of 1.5 between the two. It also gave the return to
run with ±2 µA of average a line of ±0.43%. Since the highpass keeps the average off N1, ``whole``
reads the −2, 0 and +2 µA centres within 0.08% of each other at every corner and in five mismatch
draws (CI run of commit 65903c9 and the ``whole`` runs listed under 'Review of the input
highpass'). That line is now ±0.1%, and the 0.33% it frees goes to the noise line, which becomes
±0.66%, or 0.44% rms a decision. The worst-case sum falls from 2.59% to 2.32% of 3%.

.. list-table::
   :header-rows: 1

   * - Error in calibrated fo
     - Plan
     - Now
   * - SAR quantization after the Iu/2 step, CODE ≥ 12
     - ±0.66%
     - ±0.66%
   * - deterministic terms after centring
     - ±0.6%
     - ±0.6%
   * - code-step residue of the last-period pair
     - ±0.2%
     - ±0.2%
   * - detector offset after auto-zero
     - ±0.1%
     - ±0.1%
   * - detector noise, 3σ after the final majority
     - ±0.6%
     - ±0.66%
   * - return to run with ±2 µA average
     - ±0.43%
     - ±0.1%
   * - Worst-case sum
     - 2.59%
     - 2.32%

The ``.noise`` estimate of one decision reads 0.24% to 0.42% of fo rms over the 20 mismatch samples
of CI (commit 65903c9), so every sample is inside the new line. Sample 3 at 0.42% had stood in
``signoff/pending`` against the old line. No circuit was changed for this, and the specification's
rows are untouched: the measured centres of that run lie within −0.87% to +0.70% over corners and
mismatch.

Review of the built design
--------------------------

The built design was reviewed after the corners and the model had landed, by rerunning a clean
clone's benches with one change each, by AC and noise runs of the run-mode core against supply
ripple, by ``whole`` at other temperatures with the code held, and by reading the model, the logic
and its benches, the layout script and its extracted netlist. It found that three checks could not
see the faults they exist for and that the drawn cell's signed-off netlist left out a capacitance.
Supply rejection and temperature (18, 19 and 30 to 34) belong to the supply and temperature stages
and are listed here with what will cover them. Figures marked CI come from ``signoff run`` inside
``.ci/run`` on a clean clone of commit 6b9243a on 2026-12-25; the others name their own run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - 2.00 MHz ripple on VDDA reached BP at 278 µA/V referred to the input at tt, because VREF
       follows half of VDDA through the follower gate string and C1 to C3 return to VSS.
     - high
     - Not built yet. References that do not divide VDDA belong to the supply stage; three versions
       were simulated outside the landed design (design notes, 'Supply-independent references').
     - Row ``psrr`` (at most 5 µA/V at every corner), judged in CI and listed in
       ``signoff/pending``: 277 µA/V at tt (``signoff sim signoff/aurtune.toml psrr --corner tt``,
       2026-12-25).
   * - 19
     - A part calibrated at 27 C read +25.0% at −40 C and −14.4% at 85 C with its code held.
     - high
     - Not built yet. A PTAT blend in the DAC reference belongs to the temperature stage.
     - Row ``drift`` (±0.6%), listed in ``signoff/pending``. The datasheet gives today's drift and
       says a part must be recalibrated after a larger swing.
   * - 20
     - ``model_agreement`` ran the transistor core at the model's code, so a 30 ns late sample in
       the model still read +0.12%.
     - high
     - The ``model`` bench now calibrates the nominal transistor core with the mismatch bench's
       replay and compares the two calibrated centres, each at its own code. The fixed-code figure
       is printed beside it.
     - Row ``model_agreement``; fault ``model_sample_late`` (the model's store and latch 30 ns late)
       reads −4.90, −4.30 and −4.93% and fails the row at every corner (``signoff sim`` of a patched copy
       on the cccii layout before its well junctions, 2026-12-25; caught again in CI), while the fixed-code figure stays at
       +0.08 to +0.23%.
   * - 21
     - The model's store (1 kΩ, 1 pF) loaded Rcal, its detector lag was typed in, and its code law
       passed errors of about 0.5 LSB.
     - medium
     - The store and the comparator read Rcal through buffers and two lags fitted from a detector
       run at the corner (1 mV step into Rcal). The code law's error is printed at codes 0, 32,
       64, 96 and 127. The temperature law belongs to the temperature stage.
     - Row ``model_code_law`` (at most 0.5 LSB, every corner) on the ``model_law`` bench, which
       reads 0.013 to 0.022 LSB (CI); fault ``dac_bit5_weight`` reads 10.82 LSB and fails it.
   * - 22
     - With ±1 code of tolerance the logic bench gave 0 failures for a vote threshold of 2 and for
       a dropped pair that was counted.
     - high
     - ``benches/logic.py`` recomputes the expected code of every calibration from the signs the
       logic saw, through the search and the two votes, and compares it exactly. Cases place the
       lock on each boundary and force split votes. The sign decoder's bench has votes split 2 to
       2, 3 to 1 and 1 to 3 in both windows, and a wrong sign in the dropped pair.
     - Row ``logic_bench``; faults ``vote_majority_two`` and ``vote_dropped_pair_counted`` fail it.
   * - 23
     - Removing the vote counter from the reset branch passed the reset test, because the unknown
       reached the outputs only through an ``if``.
     - medium
     - The Icarus reset test checks every register of ``cal_ctrl`` with ``$isunknown`` in reset
       and for 200 clocks after release.
     - Row ``logic_reset``; fault ``vote_counter_not_reset`` fails it.
   * - 24
     - The first tone pulse was one clock wide and the first strobe had no auto-zero before it.
     - medium
     - The count starts once ``cal`` is high, so the tone starts on a whole period and every counted
       decision follows its own auto-zero. CAL_DONE comes on the 153rd clock edge after release, 19.08 µs in ``whole`` (CI).
     - ``logic`` case on the first period; ``whole`` row ``cal_time``.
   * - 25
     - The NWell-to-substrate junctions of the drawn cell were in no simulation, and with them the
       loop delay read 2.020, 1.837 and 2.183 ns at tt, ss_cold and ff_hot.
     - high
     - ``make wells`` adds each well's junction, from its area and perimeter in the GDS and the
       kit's ``ddnwpsub`` law at the lowest voltage its net sees, to Magic's netlist, and every
       configuration simulates that netlist. The wells were shrunk, the wiring shortened and the
       Z mirrors given two fingers (see the layout note).
     - Row ``cccii_loop_delay``: 1.825, 1.655 and 1.975 ns at tt, ss_cold and ff_hot with the
       junctions (CI);
       ``tests/test_wells.py``.
   * - 26
     - Wells 0.6 µm inside the boundary left 1.2 µm between wells of two abutted cells, and the
       kit's DRC of one cell could not see it.
     - medium
     - Every well is at least 0.9 µm inside the boundary. ``make pair`` writes two cells side by
       side, mirrored and stacked, and runs the kit's DRC deck on one thread and our own NW.b1
       measure, because the deck did not flag NW.b1 between the old cells.
     - ``make pair`` in ``.ci/run``: it failed on the old layout (6 NW.b1 spacings, 2 TGO.e) and
       passes on the new one.
   * - 27
     - The loop pair had equal centroids but different surroundings and no dummies. The npn13G2
       cascode sat 0.735 µm off the pair's axis and the pair had no dummies.
     - medium
     - The loop pair is drawn M2a, M4a, M4b, M2b, four identical stripes with a dummy gate at each
       end (every finger 1.17 µm⁻¹ of 1/LOD). Mcas sits on the npn axis, with a dummy npn13G2 at
       each end of the row.
     - Layout picture with device labels; row ``q_mismatch``. The two inner units still face Mcas
       rather than another npn13G2, as the layout note says.
   * - 28
     - Q under mismatch was never run, and the Q budget had no mismatch line.
     - medium
     - ``q`` runs 20 fixed-seed samples at codes 0, 64 and 127 at tt. The spread stays inside
       ±20%, so the mirrors were not enlarged (section 'Q budget' below).
     - Row ``q_mismatch`` (every sample within 1.6 to 2.4): 1.73 to 2.20 over the 60 values (CI). Fault
       ``cccii_loop_pair_narrow`` (loop pair at a fifth of its width) fails it at 1.571 while the
       nominal Q stays at 1.90 to 1.98.
   * - 29
     - ``make setup`` stopped with 'externally-managed-environment' where python3 is the system's
       own.
     - medium
     - ``make setup`` makes a virtual environment under ``build/venv`` and installs
       ``requirements.txt`` into it. Make and ``.ci/run`` put it first on PATH, because the benches
       call python3.
     - A clean clone with HOME empty and ``/usr/bin`` first on PATH (Debian's Python 3.13):
       ``make setup gmid`` passes, and the environment imports every package (2026-12-25).
   * - 30
     - The VREF line of the supply budget was too small by more than two, and the follower and
       IIN had no lines.
     - high
     - Not built yet, supply stage.
     - ``psrr`` prints VREF's share at the cells: 51% at tt on the landed design (same run), 0.18 to
       0.32% on the third simulated reference.
   * - 31
     - A blend weighted by fo ∝ Io/(VTn·C) leaves about 4% of drift.
     - high
     - Not built yet, temperature stage.
     - ``drift``, in ``signoff/pending``.
   * - 32
     - ``drift`` as first defined would pass while the claim fails, and could not see an offset in
       the PTAT core.
     - high
     - Not built yet. ``drift`` is defined as fo(T)/fo(Tcal) − 1 within ±0.6%.
     - ``drift`` and the mismatch bench's drift figures, in ``signoff/pending``.
   * - 33
     - Start-up does not wait for a PTAT core.
     - high
     - Not built yet, temperature stage.
     - ``startup`` with the PTAT core forced into its zero state, when the core exists.
   * - 34
     - ``psrr`` in run mode alone misses the calibration.
     - medium
     - Not built yet, supply stage.
     - ``psrr``'s calibration-state figure (2612% of fo per volt at tt on the landed design) and the
       row ``centre_ripple`` (``whole_ripple``, four phases at tt), both in ``signoff/pending``.
   * - 35
     - Code held, VDDA from 3.0 to 3.6 V moved the centre about +8% at ss, −40 °C, unstated in
       the datasheet.
     - medium
     - Datasheet asks for settled VDDA before RST_N rises, and recalibration after VDDA moves.
     - ``q`` (CI, crossings).

Q budget
--------

The plan's Q budget summed the deterministic terms to +13% and −8% of the ±20% row. Mismatch now has
its own line. Over 60 fixed-seed samples at code 64 and tt (``signoff sim signoff/aurtune.toml q
--corner tt --samples 60 --at code=64``, 2026-12-25, extracted cccii with its well junctions, every
other block on its schematic) Q has a σ of 0.100 about 1.97, or 5.1%, so ±15% at 3σ. The loop pair is
not the main part of it: at a fifth of its width (the planted fault) σ rises only to 0.122, and the
Z mirrors at a quarter of their width leave it at 0.11. The rest comes from the npn13G2 pair and the
other devices of the loop.

.. list-table::
   :header-rows: 1

   * - Error in Q at BW = 01, any code
     - Budget
     - Measured
   * - excess delay around the loop, at most 3 ns
     - +10%
     - 1.943 to 2.023 over corners and codes, −2.9% to +1.2% (``q``, CI)
   * - Z output resistance on N1 and N2
     - −2%
     - 
   * - parasitic capacitance on N1 and N2
     - −3%
     - 
   * - mirror ratios Io2/Io1 and Io4/Io1
     - ±3%
     - 
   * - mismatch, 3σ
     - ±15%
     - 1.73 to 2.20 in 20 samples at three codes (CI)
   * - Sum of the nominal spread and 3σ
     - 
     - −18.1% to +16.4% of ±20%


Review of the supply stage
--------------------------

Finding 40 was measured on the built design before the supply stage. The rebuilt references are a
change of architecture, so their plan was reviewed before they were built by one reviewer who had
only the specification and the changed plan, by hand calculation (findings 41 to 51). The plan was
then changed as the fix column says, and three versions were simulated outside the landed design
(design notes, 'Supply-independent references'). None has landed, because each missed the start-up
rows or lost its operating point, so every finding below is still open on the landed design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - ``whole`` at tt with 10 mV of 2.01 MHz in series with VDDA decided every bit downward and ended at
       code 0 and −45% (code 61 on a clean supply). The code depends on the ripple's phase at
       power-up.
     - high
     - References that do not divide VDDA (not landed).
     - Row ``centre_ripple``: ``whole_ripple`` calibrates from 0, 90, 180 and 270 degrees side by side
       and takes the worst, at tt in CI, and ``make ripple-corners`` at ss_cold and ff_hot. In
       ``signoff/pending``.
   * - 41
     - VCN built as a current times rppd on top of VREF's level exceeds VDDA at 3.0 V, ss, −40 C with
       the resistor 10% high, leaving the npn collectors near saturation.
     - high
     - VREF lowered to about 1.2 V at tt, VCN's source without a cascode and its replica wide, so VCN
       sits 0.18 V below VDDA there and the collectors 0.35 V above X at code 127 (operating point of
       the first version).
     - ``npn_vce`` in ``whole`` and ``startup`` once a version lands.
   * - 42
     - A source cascoded on vcp falls out of saturation at 3.0 V, and its output conductance then
       passes ripple.
     - medium
     - Long-L sources without a cascode.
     - ``psrr`` on the third version with its 500 kΩ filter: 0.61, 1.52 and 0.46 µA/V.
   * - 43
     - An RC-filtered source gate carries ripple through its capacitance to nodes that do not follow
       VDDA.
     - high
     - Found larger than estimated: the sources' own Cgd left pbias 1% off VDDA. The sources take a
       diode of their own size at their current.
     - Single-node AC runs of the second and third versions (design notes).
   * - 44
     - A slow gate drifts after ``hold`` falls and moves the first decisions.
     - high
     - A start-up slice of four more source, replica and resistor units while holding, and a
       filter shorted while holding. Not yet enough: N1 30 to 387 mV off at reset release over the
       versions.
     - ``startup`` prints the reference gate's distance and ``hold``'s fall at each ramp.
   * - 45
     - A grounded copy does not sense the replica.
     - medium
     - A ratio sense with its source on the tap, then a timer. Both released ``hold`` before IREF had
       stopped ramping.
     - ``startup`` (design notes, attempts 2 and 3).
   * - 46
     - The ``psrr`` limit alone does not protect ``centre_ripple``.
     - medium
     - ``centre_ripple`` is its own row, and ``psrr`` prints the calibration-state figure (3.3 to 13.3%
       of fo per volt on the third version, at most 0.13% at 10 mV).
     - ``centre_ripple``; the calibration-state figure.
   * - 47
     - Reference noise reaches the input unfiltered at 2 MHz.
     - medium
     - VREF's output resistor raised to 50 kΩ (pole 0.64 MHz) in the simulated versions.
     - ``psrr`` prints the run-mode core's input-referred noise from ``.noise`` (an estimate).
   * - 48
     - The spread table left out rppd's temperature coefficient and IREF's tolerance.
     - low
     - Levels taken from operating points at the three corners and at 3.0 and 3.6 V.
     - Design notes, first version's levels.
   * - 49
     - VDUMP and VLOAD were missing from the ripple budget.
     - low
     - They hang on the same filtered gate; their loops need 0.3 pF at the drive node.
     - ``bias_loops`` (0.089 at tt on the versions with 0.3 pF).
   * - 50
     - The replica's density differed from the followers'.
     - low
     - Replica at the followers' 0.5 µA/µm.
     - Operating points of each version.
   * - 51
     - The area was half the estimate.
     - low
     - Restated once a version lands; the third version adds about 19 pF of MIM.
     - Area table, when built.

Fo budget with supply ripple
----------------------------

10 mV of ripple at 2.01 MHz moves the lock by the calibration-state figure times 10 mV. On the
landed design that is 26% of fo, so the fo budget does not hold on a supply with such ripple. On
the third simulated reference it would be 0.05% at tt and 0.03 to 0.13% over the corners, which the
budget's margin of 0.68% covers. The line enters the budget once a reference lands.

Bench run times
---------------

Wall time of one run in the ``.ci/run`` of 2026-12-25 on a clean clone of commit 65903c9, with the
machine shared by the crossings run, so the times are up to twice those of an idle machine. The
``model``, ``logic`` and ``flow`` rows come from the ``.ci/run`` on a clean clone of commit 1838a86,
which took 24 minutes on 8 cores with nothing else running, the three planted faults included
(62 s for the faults). The runs of commits 3fa99e0 and 28d985c took 27 and 31 minutes and printed
the same figures. The ``model``, ``model_law`` and ``q`` mismatch rows below come from the runs that
name them. The ``whole`` bench is the longest single run and ``mismatch`` the largest in total.
The ``.ci/run`` of commit 6b9243a took 47.5 minutes on 8 cores with nothing else running, over the
40 minutes aimed at. Its spec rows took 28 minutes and its eight planted faults 18. Each fault runs at
one core, so ``model_sample_late``, which reruns the ``model`` bench with its transistor replay at
three corners one after another, is the last to finish.

.. list-table::
   :header-rows: 1

   * - Bench
     - Time
   * - whole
     - 14 to 15 min a corner (about 9 min on an idle machine)
   * - mismatch
     - 9 to 15 min a sample, 20 samples at tt (about 5 min 20 s on an idle machine)
   * - startup
     - 2 to 3 min a corner, two ramps
   * - thd
     - about 2 min a corner
   * - loops
     - about 1 min a corner
   * - q, step
     - under 30 s a code, three codes a corner
   * - model
     - about 6.5 min a corner with its replay of the transistor calibration (``signoff sim`` of
       three corners at once on an idle machine, 2026-12-25)
   * - model_law
     - about 20 s a corner
   * - q with 20 mismatch samples at three codes
     - 4.7 min of CPU in all (``signoff sim ... q -j 2``, 2026-12-25)
   * - logic
     - about 25 s, 28 calibrations of the model and the Icarus reset test
   * - flow
     - about 2 min, no corners
   * - cccii, dac, lsup, highpass, zcompliance
     - a few seconds each (detector about 100 s)
