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

Start-up and supply
-------------------

These were found with ``benches/startup.py`` (the ``startup`` bench) and hand-run decks of the whole
core with the logic held in reset, on the schematic.

The cells had no Io for 0.8 µs after the supply
   The DAC reference diode carries about 9 pF of gate, and the 10 µA of ``ib_dac`` alone took until
   0.8 µs after a 1 µs ramp to pull it down (tt). The filter cells sat unbiased meanwhile, so N1 and
   N2 were at 0.84 V and 0.35 V 1.8 µs into the run and still settling at reset release. When Io
   arrived, c1's npn13G2 reached 1.51 V VCE. A start-up circuit in ``bias`` now senses the DAC with
   64 copies of its unit stack. Until the DAC carries about a quarter of its current, the signal
   ``starting`` adds about 80 µA to ``ib_dac``. With a 1 µs ramp the cells now get Io 0.1 µs after the
   supply, and N1 and N2 sit within 12 mV and 16 mV of their operating point at reset release.

VREF overshot to 2.4 V while the supply ramped
   The vref follower's current source has its gate behind 540 kΩ with 1 pF to vdda, so the ramp kept
   that source off. The drive node then floated low, the push device turned fully on and took vref
   towards vdda. While ``starting`` is high the drive nodes of all three followers are now held at
   vdda, and a switch across the 540 kΩ holds the source gate on pbias. The outputs follow the gate
   string, whose 1 pF is split between vdda and vss in the ratio of the string, so it tracks the
   ramp instead of lagging it by 0.4 µs.

npn13G2 reached 1.69 V VCE on a 0.1 µs ramp, ff_hot
   vcn came up with the supply, so the cell collectors sat near 2 V while N1 was still at 0.4 V when
   Io arrived. vcn was then held at vss while ``starting`` was high, which gave 1.02 V. That hold has
   since been removed again, because the precharge below keeps N1 at vref instead.

The entries below come from ``signoff sim`` runs on 2026-12-25, with the extracted cccii in the six
cell positions, and from transients of the ``startup`` deck saving more nodes. The bench's reference
is now the settled operating point in reset (code 64, ``cal`` and ``done`` low), because that is the
state the core waits in until reset release, and the bench fails if ``hold`` is not low there.
Figures before a fix come from ``signoff sim signoff/aurtune.toml startup`` at each corner with bias
and core as they stood before these changes, and figures after it from the same bench and from
``whole`` at each corner on the final bias and core (all on 2026-12-25, run folders not kept).

Start-up sequence
   Bias now has two start-up states. ``starting`` is high until the DAC carries about a quarter of
   its current, as before. The new output ``hold`` stays high after that until ``stacked`` shows that
   the pbias diode carries 80% of its current, which needs vdda near 2.5 V at ss_cold. The signals act
   as follows.

   ===========================  =========  ====================================================
   Action                       Signal     Reason
   ===========================  =========  ====================================================
   kick into ``ib_dac``         starting   Io for the cells soon after the supply
   follower drives at vdda      starting   push devices off while the follower sources start
   vref gate filter bypassed    hold       source gate follows pbias while pbias still moves
   fast gate string on          hold       follower gate on its DC value within 50 ns
   vref 2 kΩ shorted            hold       precharge of C1 not slowed by the filter
   N1, N2 and IIN tied to vref  hold       filter and input cell start at their operating point
   ===========================  =========  ====================================================

   In normal operation every switch on ``hold`` is an NMOS with its gate at vss or a PMOS with its
   gate at vdda. The precharge switches see a few millivolts across them, so we expect only junction
   leakage of a few pA at ff_hot. By estimate they add a few femtofarads to each node, under 0.1% of
   C2, which calibration takes up, and release under 10 fC, about 3 mV on N2, which the loop removes
   well before reset release. Neither estimate has its own simulation. The ``stacked`` comparator draws
   2 µA all the time, and the fast string about 18 µA while ``hold`` is high only.

N2 was 1.14 V off at reset release on a 0.1 µs ramp, ss_cold
   The cells started with N1 near 0 V, and charging C1 (35.5 pF) through c1 and c4 drove N2 towards
   vdda, so the filter was still ringing 1 µs after the ramp (``startup`` before the fix: 1143 mV at
   ss_cold, 30 mV at ff_hot and 69 mV at tt). NMOS switches in ``core`` now tie N1 and N2 to vref
   while ``hold`` is high. The figures are now 3.95 mV, 6.89 mV and 1.81 mV.

VREF overshot by 511 mV on a 3 µs ramp, ss_cold
   ``starting`` cleared at 1.6 V of vdda. The pbias and vcp diodes had no headroom until about
   2.5 V, so pbias kept falling behind vdda, and the 540 kΩ source-gate filter lagged it by up to
   0.3 V. The vref follower lost its source current, and its push device took vref up (``startup``
   before the fix). The bypass of that filter now follows ``hold``, and the overshoot is 0 mV on
   that ramp. The worst case is now ff_hot on the 0.1 µs ramp at 17.4 mV.

VREF was 25 mV low at reset release after a 0.1 µs ramp, tt
   The follower gate string settles with about 0.4 µs, and its 1 pF is split in the ratio of its
   resistors (0.62 of vdda), while its DC value also carries the replica VGS (0.73 of vdda at tt). The
   gate therefore started 0.26 V low and was still 30 mV low at reset release. vref was 25 mV low,
   and N1 followed it (79 mV off in ``startup`` before the fix). A copy of the string at a tenth of
   the resistance now drives the gate through a transmission gate while ``hold`` is high. Its bottom
   switch leaves it without current afterwards.

The precharge of C1 crept up for microseconds
   With the follower drives held at vdda until ``hold`` cleared, vref was a bare source follower
   behind 2 kΩ, and N1 and vref were still 0.15 V below their settled value when the precharge let
   go (tt, 0.1 µs ramp). The drives are now released with ``starting``, so the follower loop supplies
   the charge, and an NMOS shorts the 2 kΩ while ``hold`` is high.

The first headroom sense never cleared at ss_cold
   A 0.8 µm wide NMOS copy of iref against a 2 µm PMOS copy of pbias left ``stacked`` at 0.58 V, so
   ``hold`` stayed high. The sense is now one finger of the pbias diode (2.5 µA) against a 2 µm copy of
   iref (2 µA).

The vcn hold left the cells unbiased after ``hold`` cleared
   vcn recovers through its string in about 0.3 µs, so with vcn held at vss until ``starting``
   cleared the cells could not hold N1 when the precharge let go, and N1 fell by 0.1 V (tt,
   0.1 µs ramp). The vcn hold is removed, since N1 no longer starts low.

Input cell npn13G2 reached 1.53 V VCE on a 3 µs ramp, ss_cold
   The cascoded sinks of ``bias``, ``ib_in`` among them, carry no current until the pbias stack has
   headroom. Until then the photodiode's 2 µA pulled IIN to −0.7 V, and once vcn was no longer held,
   the input cell's collector came up against it. IIN is now tied to vref while ``hold`` is high as
   well.

c1's npn13G2 reached 1.511 V VCE in the whole run, tt
   In the CI run of ``whole`` the peak was on c1 during power-up, while the filter nodes still
   charged. With the precharge the largest VCE over the whole run is 0.85 V at tt, 1.36 V at ss_cold
   (detector pair) and 0.93 V at ff_hot. In the ``startup`` bench it is 0.85 V, 1.36 V and 1.19 V.

Mismatch replay
---------------

The ``mismatch`` bench replays the calibration on each sample's own core. An AC search on the
lowpass pair places the first codes, an up and a down staircase into Rcal gives the detector's
offset and hysteresis, and a transient with the tone, the auto-zero and the strobe running reads the
pair at two or three neighbouring codes until the decision turns between two of them. The selected
code is then measured in run mode at −2, 0 and +2 µA, as in ``whole``. The pair is read at the latch
input just as the strobe fires and is referred back to the Rcal step through the staircase's line,
so it carries the tone switch, the level shifters, the ``delay`` cell, the Rcal pole and the
preamp's lag. The replay differs from the circuit in these points:

* The tone, auto-zero, strobe and code bits are bench pulses through 1 kΩ with 200 ps edges, as the
  logic's bridges in ``whole``, and the code steps by one code with four tone periods a code, where
  the search steps by up to 32 codes. The residue of a one-code step is about 15 µV, or 0.01 code.
* The AC search, the staircase and the noise run hold the tone low and cancel its 1.5 µA sink with a
  bench source into N1, so N1 carries the tone's nominal average of zero.
* Transients are noiseless, so a lock within the noise of a decision of the next code can land on
  either code in the circuit.

Replay was biased low
   The former replay held the tone switch static, which put 1.5 µA of DC on N1 in its AC runs, took
   the pair at exactly ±T/4 and measured run mode at 0 µA only. In CI it chose codes 68, 48, 42, 62
   and 56 for seeds 6, 3, 7, 8 and 16, where ``whole`` with the same mismatch chose 71, 50, 44, 61
   and 58. The bench now reads the pair from the tone transient and reports the worst of the three
   averages. The AC search, even with N1 at the tone's average, still locks one to two codes below
   the tone transient, so it only places the first transient (``ac_code`` and ``lock_code`` are
   both printed).

Offset staircase could not be read
   The single upward staircase of seed 11 decided F F F F F F F T F T T T T T T T in CI. The bench
   now runs an upward and a downward staircase of nine 120 µV steps from −480 to +480 µV, each
   decision after its own auto-zero, and reads each threshold by counting the low decisions. A
   decision against its side is accepted within 70 µV of the threshold and fails the run farther
   out, as does a threshold without a clean decision beyond that band on both sides. The offset is
   the mean of the two thresholds and the hysteresis their difference, which is printed in steps of
   120 µV. A first range of −400 to +300 µV in 100 µV steps left the threshold at its upper end
   (+150 to +300 µV) in four samples.

Staircase stopped with 'timestep too small'
   With the default tolerance and a 2 ns step limit, seed 1 stopped on the preamp's npn13G2 as a
   strobe fired. ``reltol=1e-4`` got through it at 1.6 times the time, and ``trtol=1`` at 1.4 times.
   ``method=trap`` ran in half the time but read a latch gain of −71 against −50 and flipped two
   decisions, so it is not used. Every transient of the bench runs at the default tolerance first and
   again at ``reltol=1e-4`` when it stops, and prints which one it used (``stair_reltol``,
   ``tone_reltol``). In the 20-sample run of the bench the staircase of seeds 4 and 9 and the tone
   transient of seeds 12 and 16 needed the second run, and every second run went through.

Replay takes over 5 minutes a sample
   A sample took 290 to 530 s in the 20-sample run (about 320 s without a second run): 45 s for the
   seven AC operating points, 150 s for the 10.5 µs staircase, 105 s for the 7 µs tone transient and
   20 s for run mode and noise. The transients run at about 14 s a µs with the input highpass and the
   extracted cccii. This is not fixed yet. The staircase range and the AC search are the first places
   to cut.

Input highpass
--------------

These were found with ``signoff sim`` runs of ``q``, ``highpass`` and ``whole`` at tt on
2026-12-25, on the schematic with the first forms of the ``highpass`` cell.

The input never reached the filter
   The first wiring gave the steering ``doneh`` where it takes ``cal``, so after calibration the
   input went to VDUMP and the bandpass gain from IIN was 0.003 instead of 0.5 (``q``). The steering
   now gets ``doneb`` on its ``cal`` pin.

The centre stepped at CAL_DONE
   In the reviewed form the highpass input was dumped during calibration, so at CAL_DONE the direct
   copy took the whole input DC at once while the 32 kHz lowpass still held its calibration value.
   The review worked out 2% of fo still left 20 µs after reset release for a part with 3.3 µA of
   input DC. The highpass now takes the input at all times and its output is steered instead, with
   the corner raised to 100 kHz so that the lowpass settles from power-up well before CAL_DONE.
   ``whole`` reads the lowpass node 0.14 mV from the input average at the end of the run (tt).

q rejected the response as not a bandpass
   With the corner at up to 174 kHz (ff_hot) the response from IIN rises almost two decades a decade
   at 100 kHz, where every sweep started, and the extractor refused it. The sweeps of ``q``, ``whole``, ``thd`` and
   ``mismatch`` now start at 300 kHz, where the bandpass alone sets the slope.

Drawn cell in the design
------------------------

The extracted npn13G2 simulate with self-heating
   The schematic sets ``selft=0`` on every npn13G2 because the self-heating limiter stopped the
   first operating points. Extraction does not carry that parameter, so the extracted cccii cells
   simulate with self-heating on, as silicon would. Every bench of ``signoff/aurtune.toml``
   converged with it at the three corners and the five crossings (``signoff sim`` and
   ``make crossings`` runs of 2026-12-25), so nothing was changed.

Splitting the npn pair for the common centroid raised the loop delay
   Q1 and Q3 are now two npn13G2 units each, which doubles their junction capacitance on the base,
   collector and X nodes. The extracted loop delay rose from 1.64 to 1.86 ns at tt and to 1.99 ns at
   ff_hot, against the 2.0 ns of the ``cccii`` row. Q at the default setting moved from 1.98 to 2.00
   at code 64 (``q`` at tt).

Drawn cell layout
-----------------

These were found on the drawn cell with ``signoff run signoff/cccii.toml`` and ``signoff sim`` runs
of its cell bench, on 2026-12-24 and 2026-12-25. Loop delays are from the extracted cell.

M2.b on 48 notches
   The Metal2 straps were 0.20 µm high and the via pads on them 0.21 µm, which left 5 nm steps
   between neighbouring pads. Straps and risers are now exactly as wide as the pads.

Loop delay 2.23 ns at tt on the first layout
   With the loop pair at the far end of the upper row, the gate and mirror nets crossed the cell,
   and each device's risers ran 0.29 µm apart over the whole channel. Moving the loop pair over the
   y sink and the top mirror next to it gave 2.10 ns. A riser pitch of 1.5 µm gave 1.76 ns, and
   tracks ordered by row gave 1.64 ns.

Spec row open while bias was undrawn
   signoff holds a row to drawn layouts of every cell its bench instantiates, and the old bench
   instantiated bias. The row now runs on ``benches/cccii_cell.sp``, which holds the cell alone.

Loop delay 2.17 ns at ff_hot after the npn split
   The first A B B A layout kept Mcas to the right of the npn pair, 15 µm from Mtop, and the wiring
   on pmirror grew from 5.0 to 9.6 fF. Moving Mcas between the Q3 units, under Mtop, gave 1.99 ns.

The well junctions put the loop delay over 2.0 ns
   Neither the kit's MOS model nor Magic gives the junction of a well to the substrate. With the
   kit's ``ddnwpsub`` junction added for each well, the previous layout read 2.076, 1.884 and
   2.246 ns at tt, ss_cold and ff_hot. The sidewall term carries most of the capacitance, and the
   M4 halves with their dummies need nearly the old perimeter, so the new x well at the enclosure
   rule is only 1.6 fF smaller. The fixes are the next three notes, and the row now reads 1.825,
   1.655 and 1.975 ns.

The interleaved layout was first 0.23 ns slower
   The first cut with dummy gates had npn13G2 dummies on both sides of every unit and the bottom
   mirror right of the npn pair. The cell grew to 101 µm, Mcas sat 17 µm from Mtop, and z, nmirror
   and pcascode gained 11 to 13 fF each, for 2.087 ns at tt before the junctions. Keeping one dummy
   at each end of the pair, placing its axis under Mtop and the bottom mirror under the loop pair
   gave 2.125 ns at ff_hot with the junctions.

Packing the channel tracks made the loop slower
   Putting nets with disjoint spans on one track cut the channel from 19 to 12 tracks, but the x
   track then ran between the long y and ncascode tracks and gained 7 fF, for 2.191 ns at ff_hot
   against 2.108. Each net keeps a track of its own, and the pitch went from 0.5 to 1.0 µm
   (2.050 ns), since coupling along the tracks costs more than the longer risers. Moving Mysink,
   Mncb and Mstack so that the gate and ncascode nets stay short gave 2.027 ns at a 0.8 µm pitch.

Single-finger mirrors left whole drains on pmirror and pout
   Single-finger mirror devices put a whole 2 or 4 µm drain on pmirror, pout, nmirror and nout.
   Mtop, Mtopout, Mcas, Mbot and Mbotout now have two fingers around a shared drain, and Mtopcas and
   Mbotcas a shared source, at the same width and length. That gave 1.990 ns at a 0.8 µm track
   pitch and 1.975 ns at 1.0 µm.

``make wells`` added the junctions twice
   With ``extracted`` set in the configuration, ``signoff extract`` writes that file again instead
   of Magic's netlist, so the script read its own output and ngspice stopped on a duplicate device.
   ``make wells`` now extracts with ``-D wells=``, which takes the entry away.

The kit's DRC deck did not see the wells of two abutted cells
   On pairs of the previous layout, whose wells of different cells were 1.0 and 1.2 µm apart, the
   deck reported only TGO.e and no NW.b1. ``tools/kitrules.py --wells`` measures NW.b1 from the
   well names, and ``make pair`` runs it beside the deck. The thick oxide, 0.4 µm inside the edge
   before, now runs to the edge.

signoff would not take the kit's well junction as a device
   ``ddnwpsub`` in the extracted netlist was refused as not defined, and a plain diode as no kit
   device. Each well is a capacitor at the lowest bias of its net instead.

Model, logic bench and flow
---------------------------

These were found while building the Verilog-A model, its calibration deck and the logic bench, with
hand-run decks and ``signoff sim`` runs of ``model`` and ``logic`` on 2026-12-25.

The model's first operating point was NaN
   The sinh law of the X terminals overflowed while Newton started from 0 V on every node, 1.4 V
   from VREF. Beyond four times its small-signal range the law now goes on as a straight line.

Every code bit of the model's calibration came out 1
   The deck's own auto-zero and strobe bridges wrote to digital nodes named as those that
   ``benchrun.logic`` gives the logic's outputs, so two drivers met on each and az and strobe sat
   at half of VDDD. The deck's nodes now have names of their own.

The model read −1.8% against the transistors at ff_hot
   The symmetric sinh law missed that c2's Y terminal carries DC (+2.1% of Io2 at ff_hot), which
   N2 can only balance through the X of c1, and that the mixed loop's Rx falls as DC leaves X. The
   X law is now the mixed translinear one with a fitted skew. The cell runs also took vref 27 mV
   low from a bias block left in its start-up hold, so they now take vref, vcn and vcp from the dac
   run's operating point. The bench reads +0.12%, +0.22% and +0.08% (document 'Behavioural model',
   section 'Results').

The model's X node rang in a transient
   The X terminal looks capacitive with a negative value at 2 MHz, and as a negative capacitance it
   made NX unstable. It is now a lag on Ix.

The model's calibration never settled its operating point
   With the comparator's input exactly at its threshold, the analog and event solutions alternated
   until ngspice gave up. The comparator has an offset of 1 µV.

The logic bench ended two codes low at the top of the range
   With the first model the calibration deck decided about 0.7% of fo below the tone, which is two
   codes where one code is 0.5% of fo, and six of the 21 convergence cases missed. The logic acted
   correctly on the decisions it got. The model now carries the cells' fitted lags, the deck samples
   5.74 ns after the auto-zero and strobe edges (the ``delay`` cell at tt, from the model bench's
   delay run), and every case ends on the nearest code or the one above it (``python3 benches/logic.py``, 2026-12-25). The deck has no tone switch, Rcal
   pole or preamp, which the ``delay`` cell centres in the circuit, so the model's lock stays about
   half a code high.

The flow's setup slack is set by the sign input
   The latch output reaches the logic asynchronously and is retimed by two flip-flops. The flow's
   constraints give it a 5 ns input bound and no hold check, so the worst setup slack (4.72 ns at
   the slow corner) is that bound's, and register paths keep about 98 ns of the 125 ns period.

The cccii bench ran its bias block in start-up hold
   Its bias sinks went into a fixed 2.5 V source, so the start-up circuit, which senses the dac's
   reference diode on ib_dac, never saw the dac come up and held ``hold`` high. vref then sat 27 mV
   low at tt and ss_cold, and Rx·Io read 0.3% high. Found by the model bench's dac run, which has the
   real dac. ib_dac now goes into a copy of the dac's reference diode, ``hold`` reads 0 and vref
   1.411, 1.191 and 1.637 V (``signoff sim signoff/aurtune.toml cccii``, 2026-12-25). The cell bench
   of ``signoff/cccii.toml`` takes the new vref at tt and ss_cold.

The model's X lag came out negative with the well junctions
   With the cell's well junctions in its netlist, the first CI run of the merged tree stopped the
   ``model`` bench at every corner with 'a power law needs positive values'. The X admittance at
   2 MHz had been read as one inductive lag, and the 18 fF of M4's well on X now outweighs the
   follower's inductive part below about 2 µA (−1.0 ns at 0.25 µA at tt). The bench now reads the
   grounded capacitance on X from the netlist under test (19.6 fF), takes it out of the lag and
   gives it to the model as ``cx`` on every X node. The lag is positive again (0.18 ns at 0.25 µA),
   and the agreement reads +0.16, +0.28 and −0.59% (``signoff sim signoff/aurtune.toml model
   --corner tt,ss_cold,ff_hot``, 2026-12-25).

The flow hung in ABC under a bare environment
   A clean-clone run of ``.ci/run`` with TERM unset stopped the ``flow`` bench at its ten-minute
   limit inside Yosys's ABC pass, whose temporary folder sat 56 characters deep in the run folder.
   ABC hangs on a long TMPDIR when TERM is unset or dumb. ``flow/run.py`` now gives the flow a
   short temporary folder under /tmp and removes it afterwards.

Reset release raced a clock edge
   The ``whole`` bench and the model's calibration deck released reset at 2.0 µs, exactly on a
   rising clock edge, so whether that edge counted depended on how ngspice and d_cosim order two
   events at one time. Both now release 50 ns after the edge, as the logic bench already did, and
   the calibration time reads 19.08 µs.

Calibration logic and its checks
--------------------------------

The logic starts the tone with the first clock after reset release. Its count waits one clock, until
``cal`` is high, so the first tone pulse is two clocks wide like every other and the first trial has
its sixteen clocks. Each bit is decided on the pair whose auto-zero falls in the third tone period of
its trial and whose strobe falls in the fourth. The strobe in clock 2 comes before any auto-zero, and
no vote or decision counts it. Clock k is the one that starts at the k-th rising edge after release.

=========================================  ==========================================
Event                                      Clocks after reset release
=========================================  ==========================================
tone high                                  4m+1 and 4m+2
strobe                                     4m+2
auto-zero                                  4m+3
trial j (j = 0 to 6)                       16j+1 to 16j+16
decision of trial j                        auto-zero in 16j+11, strobe in 16j+14
first vote, at the search result           113 to 132, strobe 114 dropped, 118 to 130 counted
second vote                                133 to 152, strobe 134 dropped, 138 to 150 counted
CAL_DONE high                              from 153
=========================================  ==========================================

A vote steps on three of its four counted decisions. The first vote steps one code down on three
for above (never below 0), and otherwise the second vote tries the code above (never above 127) and
steps up on three for below. After a step down the second vote runs at the new code and cannot step.

The first tone pulse was one clock wide
   The count ran from the first clock edge after release while the tone register decoded the count's
   next value, so the first tone period began half way through and its strobe came before any
   auto-zero (design review, finding 24). The count now starts on the second edge. CAL_DONE moved
   from clock 152 to 153. The ``whole`` run at tt reads code 61, +0.357% and CAL_DONE 19.00 µs
   after release, on the schematic (``signoff sim signoff/aurtune.toml whole --corner tt``,
   2026-12-25). The flow's worst setup slack is 4.71 ns at the slow corner and its worst hold slack
   0.137 ns at the fast corner, with no routing violation (``make flow``, 2026-12-25).

The reset test missed an unknown vote counter
   It looked only at the outputs, and with the vote counter out of reset the unknown reached them only
   through an ``if``, which Icarus takes as false (design review, finding 23). The test now applies
   ``$isunknown`` to every register and output in reset, for 120 clocks after release, in a second
   reset during the first vote and for 200 clocks after it. The bench finds the registers of the RTL
   by their non-blocking assignments and counts any that the test does not name as unknown.

The logic bench could not see the votes
   With one code of tolerance, a vote threshold of 2 and a counted dropped pair both passed (design
   review, finding 22). The bench now reads the sign that the logic saw in every tone period (the node
   ``seen`` ahead of its input bridge) and runs the search and the votes on those signs in its own
   Python reference. The code in every clock from release on must equal the reference's exactly. The
   convergence check against the model's nearest code keeps its one code, because the model's lock
   sits about half a code high.

The bench's cases, from ``signoff sim signoff/aurtune.toml logic --corner tt`` on 2026-12-25 (the
model around the logic in d_cosim, and Icarus):

=============================================  ===============================================
Cases                                          What they show
=============================================  ===============================================
default and 20 locks over the range            convergence within one code, exact codes
11 locks at code − 0.5 (63.5, 31.5, 95.5 ...)  a trial code on the detector's threshold; 63.5,
                                               95.5 and 47.5 gave 2 to 2 votes, 31.5, 59.5,
                                               79.5 and 111.5 gave 3 to 1 or 1 to 3
6 runs with signs planted in the votes         2 to 2, 3 to 1 and 1 to 3 in each window, with
                                               the dropped pair on the losing side of each 2 to 2
BW pins 00, 10, 11 and 4 resets                bandwidth, restart on the clean run's code
sign decoder bench (Icarus, 19 cases)          leading and lagging tone, wrong search decisions,
                                               split votes and wrong dropped pairs in both
                                               windows, each with its expected code
reset test (Icarus)                            every register and output known
=============================================  ===============================================

The planted signs drive ``seen`` in place of the latch output from a quarter into the strobe's
clock to a quarter into the next. The search in those runs is the model's own, and a run whose search
ends at 0 or 127 counts as a failure, because its votes could not step both ways.

Planted faults, each applied to a copy of the project, with ``make cosim`` and then ``signoff run
signoff/aurtune.toml --only =spec --items=ROW`` on 2026-12-25 (the clean worktree passes both rows):

================================  ============  ==============================================
Patch                             Row           Caught by
================================  ============  ==============================================
``search_trial_stale``            logic_bench   77 failed checks: the decoder bench and every
                                                model run but the three that end at 127
``vote_majority_two``             logic_bench   8 failed checks: the decoder bench (four 2 to 2
                                                cases), the two 2 to 2 planted runs, and locks
                                                63.5, 95.5 and 47.5
``vote_dropped_pair_counted``     logic_bench   8 failed checks: the decoder bench (the two
                                                cases with a wrong dropped pair) and the same
                                                model runs
``vote_counter_not_reset``        logic_reset   ``votes`` unknown from the first sample in reset
================================  ============  ==============================================

With the vote counter out of reset the logic bench itself passes, because Verilator starts every
register at zero.

Supply-independent references
-----------------------------

The landed bias block still takes its follower gate and VCN from rhigh strings across VDDA, so VREF
carries half of the VDDA ripple. The ``psrr`` bench reads 277 µA/V referred to the input at tt
(``signoff sim signoff/aurtune.toml psrr --corner tt``, 2026-12-25), and ``psrr_paths`` puts 94% of
it on the gate's 0.62 pF to VDDA. The rows ``psrr`` and ``centre_ripple`` stay in
``signoff/pending`` until a new reference lands. We built and simulated three versions of it on the
schematic, on a branch outside the landed design, all at tt unless named. The figures below come from
``signoff sim signoff/aurtune.toml startup``, ``psrr``, ``loops`` and ``psrr_paths`` runs one corner at a
time, and from operating-point and AC decks of our own written into those runs' folders, on
2026-12-25. Neither the branch nor its decks are kept. They share the
following parts, which worked:

- The follower gate is the drain of a PMOS copy of pbias feeding an NMOS replica at the followers'
  density over a resistor of rppd, so VREF is the current times the resistor (1.20, 1.27 and 1.12 V
  at tt, ss_cold and ff_hot in the first version; 3.0 to 3.6 V moves it about 36 mV through pbias
  itself). VCN is a second
  copy over a wide replica of the cells' cascode and a longer rppd string, so the collectors sit
  about 0.35 V above X at code 127 at both resistor corners.
- The followers' compensation capacitors go to VDDA rather than to their outputs. VDUMP and VLOAD
  need 0.3 pF there to keep ``bias_loops`` at 0.089 (0.22 with 0.1 pF). VREF's output resistor is
  50 kΩ, so its 5 pF pole sits at 0.64 MHz. The cells' Y inputs draw 0.1 to 0.6 µA through it.

Ripple on the reference's own source was the main remaining path, found by AC runs of single nodes:

- PMOS sources copying pbias with 80 µm of gate have about 25 fF of Cgd to nodes that do not follow
  VDDA, which left pbias 1% off VDDA at 2 MHz and the gate at 2%, so VREF carried 0.55%. An RC from
  pbias with 4 pF to VDDA only halved it, because the same Cgd loads that node. A PMOS diode of the
  sources' own size at their current (20 µA from a cascoded iref copy) brought it to 0.3%.
- A filter of 500 kΩ and 8 pF (pole 40 kHz) between that node and the follower gates, shorted while
  holding, then gave psrr 0.61, 1.52 and 0.46 µA/V at tt, ss_cold and ff_hot, VREF 0.18, 0.32 and
  0.17% of the ripple, and 4.8, 13.3 and 3.3% of fo per volt in the calibration state.

Start-up is where every version failed. The three versions and how each ended:

1. A tenth-resistance fast copy drove the gate while holding, and a comparator of the two taps with a
   latch held ``hold`` low once it had fallen. The operating point failed at ss_cold with 3.6 V and in
   the calibration state, because the latch gives the core two DC states.
2. One 20 µA reference with 8 pF on its gate, and a ratio sense (a quarter of the replica against 80%
   of a quarter of the source) that releases ``hold`` with no latch (psrr 1.42 µA/V and VREF 0.33% at
   tt). The sense cannot be finer than about 80% without mismatch keeping ``hold`` high in some
   parts, and at 80% the gate is still 240 mV short and settles with its 0.4 µs only after reset
   release: N1 read 262 mV off its settled value at release (``startup``, 0.1 µs ramp). Four more
   units of source, replica and resistor switched in while holding speed the node up five times to
   the same level (1.3 mV apart in an operating point). N1 then read 34, 30 and 30 mV off at release
   at tt, ss_cold and ff_hot with the 0.1 µs ramp and 49 and 61 mV at tt and ss_cold with the 3 µs
   ramp, against the row's 20 mV.
3. The own source diode and the filter above, first with the ratio sense, whose trip inverter read the
   sense node's middle level as settled and let ``hold`` fall 0.2 µs after the ramp (N1 387 mV off),
   then with a timer of 0.6 µs after the reference's own bias is up and a 100 kΩ filter. That left N1
   68 mV off at release at ff_hot, because the bench ramps IREF with the supply and ``hold`` falls
   while IREF is still rising. A second timer that kept the slice on after ``hold`` made the
   operating point fail, and without it the operating point still failed at code 69 and in the
   calibration state.

The next attempt keeps the last version's supply paths and gives the start-up a reference level that
does not wait on a time constant: the fast path must stay on until IREF and VDDA have stopped moving,
and the operating point must have one solution with ``hold`` low. Each change runs ``startup`` at
all three corners and ``psrr`` and ``loops`` at tt before anything else.

The supply benches' measurements are tested in ``tests/test_supply.py``. Each case below was planted
by hand in a copy of the project on 2026-12-25 and caught by that file (``pytest -q
tests/test_supply.py``), and none of the patches is kept:

==============================================================  ==========================
Planted slip                                                    Caught
==============================================================  ==========================
``psrr_ua_per_v`` multiplies by the gain instead of dividing    6 cases fail
``shift_pct_per_v`` leaves out the tone's amplitude             1 case fails
``input_noise_a_rms`` leaves out the gain                       1 case fails
``whole_ripple`` takes the largest error, not the largest size  2 cases fail
==============================================================  ==========================

The rows ``psrr`` and ``centre_ripple`` are shown failing by the landed design itself, whose
VREF divides VDDA (``.ci/run`` on a clean clone of commit 276c90a: 261.6 to 296.1 µA/V and −45.4%).
