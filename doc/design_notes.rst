Design notes
============

Failures met while building the first cut, each with its cause and fix. All of them were found on
the schematic at tt unless a corner is named, with ``signoff sim`` runs of the project's benches or
hand-run decks of single cells on 2026-12-24. Figures after a fix that cite CI come from the
``.ci/run`` of 2026-12-25.

Cell and filter
---------------

Rx·Io read 187 mV
   The collector cascode of Q3 had its gate and source swapped, so it was off. Fixed the pin order.

Z mirror copied 2.4% high
   The replica cascode had its well on its source while the real cascode had it on vdda, so their
   thresholds differed. Both wells now go to vdda.

Rx·Io jumped at 40 µA, ss_cold
   The Y-side sink had 0.27 V of headroom and the X-side PMOS 0.2 V. The sink is now 8/2 and the
   bottom mirror 2 µm wide.

Reference outputs were 3 kΩ at 2 MHz
   The Miller capacitor of the bias followers (0.3 pF) was too large and the followers too weak.
   Now 0.1 pF with wider followers, 520 to 630 Ω at 2 MHz with 1 pF of load.

Operating point failed with NaN on every node
   The npn13G2 self-heating limiter returns NaN at zero collector current, which the powered-down
   detector and the first operating point both reach. Self-heating is switched off on every
   npn13G2 (``selft=0``). At the largest collector current, 20 µA in c5 at about 0.8 V, it would
   raise the junction by less than 0.2 K.

Operating point failed at −40 C
   With code 64 or 127 at ss_cold, gmin and source stepping both failed. A 100 GΩ shunt from every node
   (``rshunt``) lets them converge and costs 14 pA at 1.4 V against currents of 30 nA and up. A 1 TΩ shunt was tried first and left the run-mode operating point of one mismatch sample unsolved.

The whole transient took 14 times longer than needed
   ``reltol=1e-4`` made the 3 µs start of the whole run take 227 s, against 16 s at the default
   ``reltol``. The core benches run at the default. The cell benches keep ``1e-4`` for their delays.

DAC, level shifters
-------------------

Output ratios matched poorly
   With I_DAC = 2·Io1 and single NMOS units, io4/io1 had σ = 1.2% over eight fixed seeds. With
   I_DAC = 4·Io1 and stacked units it is 0.65%, at 47 ns of settling and about 6 µA more current.

The first lsup was lopsided
   With l = 2 µm loads the output rose in 0.3 ns and fell in 2.7 ns. Stronger loads and wider
   pull-downs give 1.26 ns, and it still toggles at VDDD = 0.95 V, ss, −40 C and 3.6 V.

Detector, tone, steering
------------------------

Latch repeated its last decision
   The set-reset NAND gates loaded the two StrongARM outputs differently, depending on the stored
   sign. Equal inverters now sit between the StrongARM and the set-reset latch.

Offset from the latch kick
   When the strobe rose, the floating storage nodes dropped by about 0.4 V together, and the step
   reached the preamp bases through the cascode gate. Because ``in`` sees 10 kΩ and ``vload`` a low
   impedance, it became a 2.5 mV differential step. A second gain stage with its own offset storage
   shields the first, and the cell bench shows less than 5 µV of offset.

Collectors floated when powered down
   With the tail off, the collectors sat between two off junctions and the transient operating point
   left one at 5.8 V. Switches now tie each collector to its base while ``cal`` is low.

Tone switch nodes swung 0.6 V
   The unused tone current went to the rails. It now goes to a dump node held near 1.4 V.

Detector noise was 1.7% of fo a decision
   The vref follower's noise, and the cells' Y-terminal noise in its output impedance, reached Rcal
   through c1 and c3. The follower now runs at four times its current behind a 2 kΩ, 5 pF lowpass,
   and the tone is three times larger, which gives 0.35% at tt.

The larger tone moved the ss_cold lock two codes down
   With the ±1.5 µA tone the preamp output swings by ±1.3 V at ss_cold. The NMOS az switches are
   barely on at latchref there, so the stores did not settle within the az phase. PMOS halves on
   azbar make them transmission gates, and the lock is back at code 55.

Benches
-------

Mismatch bench took the pair difference as monotonic
   The sampled lowpass pair is a dispersion curve over code. It falls below the lock and rises
   through zero, so a check for a monotonic value rejected a good sample. The bench now checks that
   the decision turns once.

Some mismatch samples stopped in the offset transient
   Three of 20 samples stopped with 'timestep too small' on a preamp npn13G2 at a strobe edge. With
   ``reltol=2e-3`` those passed, but seven others then stopped on the input cell's npn13G2. The
   offset transient now runs at the default tolerance with 100 iterations a step, and runs once more
   at ``reltol=2e-3`` only when the first run stops. The bench prints which one it used
   (``offset_reltol``). The staircase steps are read at the Rcal node itself, so the tolerance does
   not enter the offset.

One mismatch sample left the run-mode operating point unsolved
   Gmin and source stepping failed after calibration was switched off. The node shunt went from
   1 TΩ to 100 GΩ, which solved it.

Mismatch moves the centre between calibration and run
   In one sample of 20 (seed 1) the code chosen in calibration gives −3.8% in run mode, while the
   other 15 measured samples lie between −0.3% and −1.6%. Its N2 node moves by 12 mV when the
   steering switches to run mode, because the input cell's Z output carries a DC offset of about
   1.6 µA into N1, which acts like a photodiode average. The input cell's bias went from 10 µA to
   4 µA, which halves the offset and brings the sample to −3.2%. The rest of the shift is not
   explained yet, and the row stays pending.

Detector npn13G2 reached 1.76 V VCE at ss_cold
   The new VCE monitor of the ``whole`` bench read 1.76 V on the preamp pair during power-up, while
   calibration mode was already on and the cascode gate capacitor was still charging. The logic now
   enters calibration one clock after reset release, on a settled supply, which brought it to
   1.53 V about 1 µs after calibration starts. Wider diodes in the cascode-gate stack lower the
   collectors by about 0.1 V (1.07 V in the detector bench at ss_cold, against 1.19 V).

Whole transient stopped at ff_hot when calibration started
   Connecting Rcal and the detector to VLOAD pulls it down by 155 mV for about 50 ns, and the default
   tolerance stopped with 'timestep too small'. A looser ``reltol=2e-3`` got through it but stopped
   at ss_cold on the input cell instead. The transient of the ``whole`` bench now keeps the default
   tolerance and runs with 100 iterations a step and a 2 ns step limit.
