CCCII+ cell layout
==================

The drawn CCCII+ cell is built by ``layout/cccii.py`` from the kit's devices and written to
``build/gds/cccii.gds`` (``make layout``). Sizes come from ``cells/cccii.spice``, so a change of
``w``, ``l`` or ``ng`` there flows into the next build. The cell is 93.53 µm by 36.07 µm (3374 µm²).
``make wells`` then writes the netlist that every simulation of the cell uses: Magic's extraction
with the junction of each NWell to the substrate added (see "Well junctions" below).

.. image:: cccii_layout.png
   :width: 100%

The picture is drawn by ``layout/snapshot.py`` from the GDS of 2026-12-25 (``klayout -zz -r
layout/snapshot.py -rd gds=build/gds/cccii.gds -rd png=doc/cccii_layout.png -rd width=1600``). The
device names are texts on the kit's TEXT layer that the script places at each device.

Placement
---------

The cell has two device rows with a routing channel between them.

The upper row holds every PMOS. On the left is the loop pair, M2 on y and M4 on x, each split into
two halves that are interleaved as M2a, M4a M4b, M2b. M2 and M4 have their wells on their own
sources, so M2a, M2b and the two M4 halves sit in three wells. To the right, one vdda well holds
Mstack, the Z top mirror (Mtop, Mtopout, Mtopcas), the cascode replica (Mrep2, Mrep1), Mbase and Mio.

The lower row holds the NMOS and the npn pair. Under the loop pair are Mysink, the bottom Z mirror
(Mbot, Mbotout, Mbotcas) and Mncb, so that the gate, nmirror and ncascode nets stay short. Then come
the npn pair with the collector cascode Mcas and, on the right, Mrepsink and Msink.

Loop pair
~~~~~~~~~

Every half of M2 and M4 is one stripe of the kit's PCell with four gates of 5 µm: a dummy gate,
the two fingers of the half, and another dummy gate. The dummy gates are contacted under the source
bar, and the diffusions outside them are on the source as well, so each dummy is off and LVS drops
it. The four stripes are the same device drawn four times, so every finger of both devices has the
same surroundings. With 1/LOD taken as 1/(SA + L/2) + 1/(SB + L/2), every finger of M2 and M4 reads
1.17 µm⁻¹ (before, the M2 halves read 2.49 and M4 1.63 µm⁻¹). M4a and M4b are 0.6 µm apart in their
well and share their straps and risers.

npn pair
~~~~~~~~

Q1 and Q3 are each two ``npn13G2`` units in parallel in the schematic (XQ1a and XQ1b, XQ3a and
XQ3b, all ``Nx=1``), so every unit carries half the current and the translinear loop keeps equal
current densities. The units are the kit's fixed cells from ``sg13g2_pr.gds``, in one orientation.
The row is placed about one axis:

.. list-table::
   :header-rows: 1

   * - Device
     - Centre from the axis (µm)
   * - Qdummy1, Qdummy2
     - −21.3, +21.3
   * - Q1a, Q1b
     - −13.8, +13.8
   * - Q3a, Q3b
     - −6.3, +6.3
   * - Mcas (gate)
     - 0

Both devices have their centroid on the axis, and Mcas, with its drain between its two fingers,
sits on it too. The dummy units have every terminal on vss. Each active unit now has another
npn13G2 at 7.5 µm on its outer side, while the inner Q3 units face Mcas on theirs. A second pair of
dummies between Q3 and Mcas would even that out as well, but it moves Q3 13.8 µm from the axis and
lengthens the x and collector nets, which the loop delay cannot afford. The axis is placed under
Mtop, so that the pmirror risers of Mcas and Mtop share one column. pmirror is the most sensitive
node of the loop, at about 0.04 ns per fF at ff_hot.

Wells
-----

Each loop well encloses its stripes and its ntap by 0.62 µm, the kit's NW.c1 and NW.e1 under thick
oxide. The ntap runs under the stripes, 0.75 µm below the active to stay clear of the pSD, and is
0.6 µm high, which gives its nBuLay the 1 µm of NBL.a. Metal1 ties it straight to the source bars,
so the well tie needs no risers of its own. Every well is at least 0.9 µm inside the cell boundary,
so two abutted cells keep the 1.8 µm of NW.b1 between wells of different nets. The thick-oxide
layer over the upper row runs to the cell edge, so that it merges with a neighbour's.

.. list-table:: Wells and their junctions (``make wells``, 2026-12-25)
   :header-rows: 1

   * - Well
     - Area (µm²)
     - Perimeter (µm)
     - Bias (V)
     - Junction (fF)
   * - M2a (y)
     - 36.89
     - 24.90
     - 1.19
     - 14.04
   * - M4a, M4b (x)
     - 68.92
     - 33.34
     - 1.19
     - 18.23
   * - M2b (y)
     - 36.89
     - 24.90
     - 1.19
     - 14.04
   * - vdda
     - 535.64
     - 130.60
     - 3.00
     - 56.08

The previous layout had 132.5 µm² of well on y and 82.5 µm² on x, which the same model gives as
36.1 fF on y and 19.9 fF on x. The sidewall carries most of the junction, so the saving on x is
small: M4 in two stripes with dummies needs nearly the perimeter that one four-finger stripe had.

Well junctions
~~~~~~~~~~~~~~

Neither the kit's MOS model nor Magic's extraction has the junction between a well and the
substrate. The kit has no model of a plain NWell, and we use its nearest, ``ddnwpsub`` in
``diodes.lib``, which is the outer junction of an isolation box. We take it with the PWell right at
the well's edge (``xd = 0``). That gives 70 aF/µm² of bottom, 471 aF/µm of sidewall and 5.6 fF of
corners for a four-cornered well at 0 V.

``tools/wells.py`` reads the model's terms from the kit's file and each merged NWell region from the
GDS, with its net from a ``well=NET`` text on the TEXT layer (63/0) that ``layout/cccii.py`` places
in every well. It takes each junction at the lowest reverse bias its net sees at any corner (vref at
ss_cold, 1.19 V, for y and x) and at 27 C, and adds one capacitor per well from its net to vss to
Magic's netlist. ``make wells`` runs ``signoff extract`` for Magic's netlist and then the script, and
writes ``build/wells/cccii.spice``. Both ``signoff/cccii.toml`` and the ``[[cell]]`` entry of
``signoff/aurtune.toml`` name that file as ``extracted``, so the cell bench, ``q`` and every other
bench simulate the junctions. A well without a name, a net missing from the netlist or a model the
script cannot read stops the build.

The script's figure for 82.516 µm² and 36.44 µm at 1.19 V, 19.847 fF, equals an ngspice AC run of
the kit's ``ddnwpsub`` with the same area and perimeter at 27 C. The same run gives 5.6% less at
−40 C and 0.6% more at 85 C. At tt and ff_hot the wells sit 0.2 to 0.45 V higher than at ss_cold,
which takes up to 7% off, so the netlist leans toward more capacitance. signoff does not accept
``ddnwpsub`` itself in an extracted netlist (it reports it as not defined), so a fixed capacitor per
well stands in for the junction.

Ties
----

A ptap1 strip runs under the whole lower row and connects to vss. Each loop well has its ntap under
its stripes, and the vdda well has an ntap1 strip along its top edge with a riser at each end.
``make rules`` measures LU.b on the GDS (see below).

Wiring
------

Every device terminal ends in a horizontal Metal2 strap across the device. Each net of a device has
one riser, which is Metal3 up from the lower row and Metal5 down from the upper row, and the risers
land on a Metal4 track for each net. Riser columns are 1.5 µm apart. The channel tracks are 0.2 µm
wide at a 1.0 µm pitch, because the coupling between long neighbouring tracks cost more delay than
longer risers (see "Drawn cell in the design" in the design notes). Three quiet nets of the upper row (vdda, io, replica) have
their tracks above the cell, and three of the lower row (sink, vcn, vcp) below it, which keeps them
out of the channel.

A few nets never reach the channel. pout runs from the drain of Mtopout to the source of Mtopcas,
and nout from Mbotout to Mbotcas, through a Metal3 jog between the two devices. The two cascodes
have their source between their fingers, on that node. Mtop and Mtopout share one gate strap.

Ports
-----

Every port is a Metal4 track with a pin shape and a label in the top cell. ``base`` and
``collector`` are labelled as text too, because the cell bench probes them.

.. list-table::
   :header-rows: 1

   * - Port
     - Connects to
   * - y
     - emitters of Q1a and Q1b, source and well of M2a and M2b
   * - x
     - emitters of Q3a and Q3b, source and well of M4a and M4b
   * - z
     - drains of Mtopcas and Mbotcas
   * - io
     - gates of Mio, Mbase and Mstack, drain of Mio (track above the cell)
   * - vcn
     - gate of Mcas (track below the cell)
   * - vcp
     - nothing (the schematic leaves it unused), a short track below the cell
   * - vdda
     - sources of the vdda well and its ntap strip (track above the cell)
   * - vss
     - NMOS sources, the dummy npn13G2 units and the ptap strip

Checks
------

``signoff run signoff/cccii.toml`` on 2026-12-25 passed DRC (the kit's KLayout deck), LVS (Magic and
netgen, with the dummies dropped), the pex check of ``build/wells/cccii.spice``, the loop delay row
at the three corners and the planted fault. Antenna and density rules are not run on a cell.

``make rules`` runs ``tools/kitrules.py`` on the GDS and measures LU.b (every N+ area outside a well
within 20 µm of a contacted substrate tie) and the wide-metal spacing on Metal1 to Metal5 and
TopMetal2. Its run of 2026-12-25 reports no violation.

``make pair`` writes ``build/pair/cccii_pair.gds`` with four pairs of abutted cells: side by side,
mirrored side by side, stacked, and stacked with the upper one mirrored. It measures NW.b1 on the
pairs with ``tools/kitrules.py --wells``, runs the kit's ``run_drc.py`` on one thread, and fails on
any error of either. The previous layout was checked with ``make -o layout pair
PAIR_GDS=FILE``, on a GDS from the previous ``layout/cccii.py`` with only the well names added. The kit's deck found no NW.b1 on the pairs of the previous layout,
whose wells of different cells were 1.0 and 1.2 µm apart, which is why our own measure runs beside
it.

.. list-table:: ``make pair`` on 2026-12-25
   :header-rows: 1

   * - Layout
     - NW.b1, own measure
     - Kit DRC deck
   * - previous (wells 0.6 µm inside, well names added for the run)
     - 6 violations (1.0 and 1.2 µm)
     - TGO.e, 2 errors (thick oxide 0.4 µm inside)
   * - this one
     - 0
     - 0

Cell bench
----------

The spec row of this configuration is the loop delay of the cell bench (X to Z at Io1, plus Y to X
and X to Z at Io2), at most 2.0 ns. The bench ``benches/cccii_cell.sp`` holds the cell alone. Io is
sunk by a bench current source, vcn and vcp come from bench sources through 1 kOhm, and Y is driven
from a vref source through 20 Ohm. The source values are the bias block's outputs at each corner, as
``benches/cccii.sp`` prints them, written into the corners of ``signoff/cccii.toml`` as offsets from
vdd (vcn, vcp) and a fraction of vdd (vref).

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

The loop delay below comes from ``signoff sim signoff/cccii.toml cccii --corner CORNER`` on
2026-12-25 on the schematic (``--schematic``), on Magic's netlist alone (``-D
wells=build/wells/magic/cccii.spice``) and on the netlist with the well junctions, which is what
``signoff run`` judges. The other columns are from the last of these.

.. list-table:: Cell bench figures
   :header-rows: 1

   * - Corner
     - Loop delay, schematic (ns)
     - Loop delay, Magic only (ns)
     - Loop delay, with wells (ns)
     - Rx·Io at 2 µA (mV)
     - alpha
     - Z resistance at 2 µA (MOhm)
     - npn VCE max (V)
   * - tt
     - 1.509
     - 1.620
     - 1.825
     - 17.02
     - 0.9774
     - 44.7
     - 0.745
   * - ss_cold
     - 1.389
     - 1.482
     - 1.655
     - 14.39
     - 0.9778
     - 35.8
     - 0.825
   * - ff_hot
     - 1.624
     - 1.743
     - 1.975
     - 19.27
     - 0.9769
     - 51.4
     - 0.727

The junctions add 0.17 to 0.23 ns, most of it through the x well, and the row is met at ff_hot by
25 ps. The previous layout with the same junctions read 2.076, 1.884 and 2.246 ns. Against the
previous layout, alpha is about 0.17% lower and the Z resistance about 10% lower, from the two-finger
mirrors and cascodes. The Z mirrors' replicas (Mrep1, Mrep2) stay single 1 µm fingers.

With this netlist in all six positions, ``signoff sim signoff/aurtune.toml q --corner tt --out
build/sim/q_tt`` on 2026-12-25 read Q = 1.945, 1.972 and 1.997 at codes 0, 64 and 127, within the
row's 1.6 to 2.4 (extracted cccii, every other block on its schematic).

The planted fault ``tests/faults/cccii_swapped_pair.patch`` crosses the emitters of the second half
of the pair, so Q3b has its emitter on y and Q1b on x. LVS fails on it, with four npn units in the
layout against two in the schematic after merging, and the base and collector nets unmatched.
