CCCII+ cell layout
==================

The drawn CCCII+ cell is built by ``layout/cccii.py`` from the kit's devices and written to
``build/gds/cccii.gds`` (``make layout``). Sizes come from ``cells/cccii.spice``, so a change of
``w``, ``l`` or ``ng`` there flows into the next build. The cell is 82.5 µm by 33.1 µm (2729 µm²).

.. image:: cccii_layout.png
   :width: 100%

Placement
---------

The cell has two device rows with a routing channel between them.

The upper row holds every PMOS. On the left are the loop pair M2 and M4. Each of them has its well
on its own source (y and x), so they can't share a well. M2 is split into two halves of two fingers,
and the three wells sit in the order M2, M4, M2. That gives a common centroid along the row. To the
right, one vdda well holds the Z top mirror and its cascode next to the loop pair, then the cascode
replica and the three io copies (Mbase, Mio, Mstack).

The lower row holds the NMOS and the npn pair. The y sink and its reference (Mysink, Msink) sit
under the loop pair, followed by the npn pair with the collector cascode Mcas, then the bottom Z
mirror. Each matched MOS pair (Mtop and Mtopout, Mbot and Mbotout, Msink and Mysink) is placed side
by side, in the same orientation and with the same straps.

Q1 and Q3 are each two ``npn13G2`` units in parallel in the schematic (XQ1a and XQ1b, XQ3a and
XQ3b, all ``Nx=1``), so every unit carries half the current and the translinear loop keeps equal
current densities. The units are the kit's fixed cells from ``sg13g2_pr.gds``, in one orientation,
and are placed in the order Q1a, Q3a, Q3b, Q1b. The centres of Q1a and Q1b are at x = 19.62 µm and
47.22 µm, those of Q3a and Q3b at 27.12 µm and 39.72 µm, so both devices have their centroid at
x = 33.42 µm on the same row. Mcas sits in the gap between the two Q3 units, right under Mtop. We
put it there because pmirror turned out to be the most sensitive node of the loop (see below).
No dummy units are drawn, and the kit's DRC deck passes without them. The outer Q1 units still
have a different neighbourhood from the inner Q3 units, which a dummy at each end would even out.

Wiring
------

Every device terminal ends in a horizontal Metal2 strap across the device. Each net of a device has
one riser, which is Metal3 up from the lower row and Metal5 down from the upper row. The risers land
on a Metal4 track in the channel, one track for each net. The two riser layers can't cross each
other, so any column can carry a riser from either row. Terminals of one device on the same net
share a riser (the diode connections, and the base and collector of Q1).

Every npn unit has the same two Metal2 straps, on collector and base, 3.8 µm long. They reach past
the kit cell's own Metal2 on both sides, so the collector, emitter and base risers of a unit can sit
1.5 µm apart like those of the MOS. The emitter riser lands on the kit cell's emitter Metal2.

The riser pitch is 1.5 µm and the tracks are ordered by which row their terminals sit in. With the
first choice of 0.5 µm and alphabetical tracks, the parallel risers added enough coupling to make
the loop 0.6 ns slower (see below). Every wire is 0.21 µm wide, and the tracks are 0.3 µm wide, so
no wire is wide enough for the wide-metal spacing rules.

Ties
----

A ptap1 strip runs under the whole lower row and connects to vss. The farthest N+ area lies about
6.5 µm from it. Each well has an ntap1 strip along its top edge, tied to vdda, y or x. The tap strips
are 1 µm high so that the nBuLay that the ntap1 PCell adds meets NBL.a.

Ports
-----

Every port is a Metal4 track with a pin shape and a label in the top cell. ``base`` and
``collector`` are labelled as text too, because the cell bench probes them.

.. list-table::
   :header-rows: 1

   * - Port
     - Connects to
   * - y
     - emitters of Q1a and Q1b, source and wells of both M2 halves
   * - x
     - emitters of Q3a and Q3b, source and well of M4
   * - z
     - drains of Mtopcas and Mbotcas
   * - io
     - gates of Mio, Mbase and Mstack, drain of Mio
   * - vcn
     - gate of Mcas
   * - vcp
     - nothing (the schematic leaves it unused), a short track of its own
   * - vdda
     - sources of the vdda well and its ntap strip
   * - vss
     - NMOS sources and the ptap strip

Checks
------

``signoff run signoff/cccii.toml`` runs the kit's KLayout DRC deck and Magic with netgen for LVS.
In its run of 2026-12-25, and again inside the ``.ci/run`` of that day, DRC finds no error and LVS matches 22 devices and 8 ports (netgen
merges the parallel npn units). Antenna and density rules are not run on a cell. ``make rules``
runs ``tools/kitrules.py`` on the GDS and measures two kit rules on their own: LU.b (every N+ area
outside a well within 20 µm of a contacted substrate tie) and the wide-metal spacing on Metal1 to
Metal5 and TopMetal2. Both report no violation. The script's own tests are in
``tests/test_kitrules.py``.

The spec row of this configuration is the loop delay of the cell bench (X to Z at Io1, plus Y to X
and X to Z at Io2), at most 2.0 ns. The bench ``benches/cccii_cell.sp`` holds the extracted cell
alone. Io is sunk by a bench current source, vcn and vcp come from bench sources through 1 kOhm,
and Y is driven from a vref source through 20 Ohm. The source values are the bias block's outputs
at each corner, as ``benches/cccii.sp`` prints them (``signoff sim signoff/aurtune.toml cccii``,
2026-12-25, after the bench's bias block was given the dac's reference diode as its load), written
into the corners of ``signoff/cccii.toml`` as offsets from vdd (vcn, vcp) and a fraction of vdd (vref).

.. list-table:: Bias values of the cell bench
   :header-rows: 1

   * - Corner
     - vcn (V)
     - vcp (V)
     - vref (V)
   * - tt, 3.3 V
     - 2.943
     - 1.107
     - 1.411
   * - ss_cold, 3.0 V
     - 2.695
     - 0.588
     - 1.191
   * - ff_hot, 3.6 V
     - 3.193
     - 1.634
     - 1.637

With the single npn layout, the cell bench gave the same loop delay as the old bench with the bias
schematic to within 2 ps at every corner (1.642, 1.500 and 1.774 ns).

The table below gives the figures of the current layout. The extracted columns come from
``signoff run signoff/cccii.toml`` on 2026-12-25 with the corrected vref at tt and ss_cold, and the
schematic column from ``signoff sim signoff/cccii.toml cccii --schematic`` earlier that day with the
old vref, which was not rerun. Both have the split npn pair.

.. list-table:: Cell bench figures
   :header-rows: 1

   * - Corner
     - Loop delay, schematic (ns)
     - Loop delay, extracted (ns)
     - Rx·Io at 2 µA (mV)
     - alpha
     - Z resistance at 2 µA (MOhm)
     - npn VCE max (V)
   * - tt
     - 1.59
     - 1.853
     - 17.02
     - 0.9791
     - 49.6
     - 0.745
   * - ss_cold
     - 1.47
     - 1.695
     - 14.38
     - 0.9805
     - 39.8
     - 0.825
   * - ff_hot
     - 1.71
     - 1.993
     - 19.27
     - 0.9778
     - 56.9
     - 0.726

Note that the row is met at ff_hot by only 7 ps. Splitting the npn pair costs about 0.12 ns in the
schematic alone (the notes list 1.47, 1.36 and 1.59 ns for the single units), because each device now has two units of
junction capacitance at the same current. Removing the wiring capacitance of one net at a time from
the extracted ff_hot netlist showed where the rest goes: pmirror 0.23 ns, nmirror 0.16 ns, x 0.14 ns, pout
0.12 ns, base 0.10 ns and collector 0.08 ns. nmirror runs from M4 at the left of the upper
row to Mbot on the right of the lower row, so a shorter nmirror track is the next place to gain.

The planted fault ``tests/faults/cccii_swapped_pair.patch`` crosses the emitters of the second half
of the pair, so Q3b has its emitter on y and Q1b on x. LVS fails on it, with four npn units in the
layout against two in the schematic after merging, and the base and collector nets unmatched.

Failures met
------------

M2.b on 48 notches
   The Metal2 straps were 0.20 µm high and the via pads on them 0.21 µm, which left 5 nm steps
   between neighbouring pads. Straps and risers are now exactly as wide as the pads.

Loop delay 2.23 ns at tt on the extracted cell
   With the loop pair at the far end of the upper row, the gate and mirror nets crossed the cell,
   and each device's risers ran 0.29 µm apart over the whole channel. Moving the loop pair over the
   y sink and the top mirror next to it gave 2.10 ns. A riser pitch of 1.5 µm gave 1.76 ns, and
   tracks ordered by row gave 1.64 ns, for 100 µm² more area. A track pitch of 1.2 µm was slower,
   because the risers grow longer.

Spec row open while bias is undrawn
   signoff holds a row to drawn layouts of every cell its bench instantiates, and the old bench
   instantiated bias. The row now runs on ``benches/cccii_cell.sp``, which holds the cell alone.

Loop delay 2.17 ns at ff_hot after the npn split
   The first A B B A layout kept Mcas to the right of the npn pair. That moved it 15 µm away from
   Mtop, and the wiring on pmirror grew from 5.0 to 9.6 fF (2.02, 1.86 and 2.17 ns at tt, ss_cold and
   ff_hot). Spreading the npn risers to 1.5 µm gave 2.00, 1.84 and 2.15 ns. Moving Mcas between the
   Q3 units, under Mtop, gave 1.85, 1.70 and 1.99 ns. Moving Mbot and Mbotout to the left of the
   lower row, to shorten nmirror, shifted the npn pair away from Mtop and gave 2.33 ns at ff_hot,
   so that was not kept.
