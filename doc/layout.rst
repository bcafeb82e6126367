Layout of integrator 2
======================

Integrator 2 is drawn as one leaf cell, ``integ2``, by ``scripts/core.tcl``.
The script places the kit's generated devices (``magic::gencell
sg13g2::...``) and draws every wire itself. It writes
``build/core/integ2.gds`` and the ``.mag`` files beside it, and nothing of
it is committed but the script. You build and check the cell with::

    make core

which draws the cell, runs ``signoff run signoff/integ2.toml --only
drc,lvs,pex``, extracts the cell with ``signoff extract signoff/integ2.toml
integ2`` (``build/extracted/integ2.spice``) and lists the coupling of the
CB2 plate nets to the summing nodes with ``scripts/layout_coupling.tcl``.
It took 12.3 s here. ``signoff run signoff/integ2.toml`` adds the lock,
the stability row on the extracted cell and the planted fault.

.. image:: integ2_layout.png

The picture is made from the drawn layout by ``make core-figure``
(``scripts/layout_plot.py`` in KLayout's batch mode, with the kit's layer
colours). It needs only KLayout with its Python module.

Floorplan
---------

The cell is 519.8 µm wide and 249.7 µm high. ``signoff`` reports an area
of 129,797 µm² (``integ2.area_um2``). Every transistor is drawn finger for
finger as in its schematic, because the kit's models depend on the finger
width (``doc/design_notes.rst``).

.. list-table::
   :header-rows: 1

   * - region
     - contents
   * - top, left of centre
     - ``carray2``: 12 rows of 21 units of 5.77 µm, 8.0 µm by 11.0 µm pitch,
       inside a ring of dummy units on vss
   * - beside the array
     - vertical trunks that take the array's nets down to the channel:
       TopMetal1 for top plates, Metal4 for bottom plates
   * - below the array
     - the 14 CMFB capacitors (8.1 µm) in four groups
   * - middle
     - the channel: 58 horizontal Metal3 tracks, one or more for each net
   * - bottom
     - the device row: CB2 switches, the six fractional array cells, the
       summing-node switches, the OTA input pair and tail, the
       transmission gates and the CMFB switches
   * - right, above the channel
     - a second device row: the OTA's PMOS current sources and cascodes
       and its NMOS sinks and cascodes
   * - outer edges of both rows
     - vdd and vss rails on Metal2

Every device reaches its channel track by a Metal4 stub, and no two stubs
of different nets share a place. Each transistor has its own guard ring
(a substrate tie for NMOS, an N-well tie for PMOS), tied to its rail, so
that every N+ area outside a well lies inside a ring of substrate ties.
The source and gate stubs of each transistor rise beside it, about 1 µm or
more from its drain stub, because stubs on neighbouring contact columns
(0.51 µm apart) coupled a switch's two sides by about 10 fF over the
height of the channel.

Array
-----

Each row holds one half and at most two top-plate nets, as a left and a
right segment that leave the array on their own side. A row therefore has
one TopMetal2 band over the middle of its units, and no summing-side
track runs over a plate of another net. The halves alternate from the
bottom row up as p n n p, and the rows of each net lie about the centre
row. Within a net, units are placed in pairs mirrored through the array
centre, from the centre out, and shared among its capacitors in
proportion.

.. list-table::
   :header-rows: 1

   * - row (bottom up)
     - half
     - left segment
     - right segment
   * - 0
     - p
     - gp, 21 (CB2p in column 0)
     -
   * - 1
     - n
     - gs2n, 21 (filler in column 0)
     -
   * - 2
     - n
     - gn, 21 (CB2n in column 0)
     -
   * - 3
     - p
     - gs2p, 21
     -
   * - 4
     - p
     - gs2p, 7
     - y2p, 14
   * - 5
     - n
     - gs2n, 8
     - y2n, 13
   * - 6
     - n
     - y2n, 13
     - gs2n, 8
   * - 7
     - p
     - y2p, 13
     - gs2p, 8
   * - 8
     - p
     - gs2p, 21
     -
   * - 9
     - n
     - gn, 17
     - y2n, 4
   * - 10
     - n
     - gs2n, 21
     -
   * - 11
     - p
     - gp, 18 (filler in column 0)
     - y2p, 3

The top plates (the MIM's top plate, first in the kit's model) sit on the
summing-side nets (gp, gn, gs2p, gs2n, y2p, y2n) and the bottom plates on
the driven nets. C2 has 57 whole units a half, Ch2 30, CF2 28, CF3 9 and
CB2 one. The fractional cells of C2, CF2 and CF3 (1.92, 1.88 and 1.67
units, in the generator's shape of equal perimeter-to-area ratio) sit in
the device row beside the switches of their summing node.

CB2 sits at the left edge of the array, both halves in column 0 with a
filler between them, so that no other plate of a summing node lies beside
either. Both CB2 plate nets leave on the left, where the CB2 switches are
placed, so that their channel tracks cross no summing-node stub. Every
top-plate net has a free track and a ground track on each side in the
channel.

Ports and breaks
----------------

Every port is labelled on its Metal3 track in the channel, at the track's
left end. The port order is that of ``spice/integ2.spice``.

.. list-table::
   :header-rows: 1

   * - ports
     - notes
   * - ``otap``, ``otan`` beside ``outp``, ``outn``
     - OTA outputs and array outputs, drawn apart; the level above joins
       them, which opens the differential loop in the stability bench
   * - ``cmo`` beside ``cmc``
     - CMFB output and the OTA's common-mode input, drawn apart; the level
       above joins them, which opens the common-mode loop
   * - ``gp``, ``gn``
     - summing nodes, so that the stability bench can hold them
   * - ``v1p``, ``v1n``, ``inp``, ``inn``
     - integrator 1's output and the filter input
   * - ``p1`` to ``p2db``, ``rst``, ``rstb``
     - phases and reset
   * - ``bp``, ``bpc``, ``bnc``, ``bref``, ``vocm``, ``vicm``
     - bias lines and references
   * - ``vdd``, ``vss``
     - supplies; vss is also the substrate

The wire-load estimates (``cw*``) are gone from ``spice/integ2.spice``,
because the extraction replaces them. The match reads ``carray2`` from
``build/core/carray2_lvs.spice``, which ``mk/core.mk`` writes from the
netlisted schematic without its plate-parasitic estimates, for the same
reason.

Results
-------

All figures below come from the drawn layout, the rule check and the
match of ``make core`` and the extracted netlist that it writes.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - rule check (the kit's KLayout deck)
     - no error
   * - match (Magic and netgen)
     - circuits match uniquely, 92 devices and 49 nets after merging
   * - cell area
     - 129,797 µm²
   * - wiring capacitance, all nets
     - 2,914 fF (``integ2.wiring_fF``)
   * - wiring capacitance on gp, gn
     - 144 fF, 153 fF

The extraction gives every unit 0.54 fF between its own plates through the
edge of its TopMetal1 plate. It is the same in every unit, so it scales
every capacitor alike and leaves the ratios alone. CB2's coupling is
therefore judged by what it has beyond a unit (the mean of CF2's units)
and by its coupling to the other half's summing node. DR11 bounds both by
0.15 fF.

.. list-table::
   :header-rows: 1

   * - coupling
     - extracted
     - beyond a unit
   * - cb2p to gp
     - 0.542 fF
     - −0.001 fF
   * - cb2n to gn
     - 0.549 fF
     - 0.006 fF
   * - cb2p to gn
     - 0.041 fF
     -
   * - cb2n to gp
     - 0.041 fF
     -

The planted fault ``tests/faults/core_trunk_via.patch`` draws the TopVia1
at the foot of each top-plate trunk as plain Metal5, so that the array's
top plates float. The match catches it (``signoff run
signoff/integ2.toml``, check ``faults``).
