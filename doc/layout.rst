Layout primitives
=================

Every layout is written with ``klayout.db`` by the generators in ``veelay/primitives``, because the kit's PCells do not load. ``make`` writes one GDS for each signed-off cell to ``build/gds``.

Rows of fingers
---------------

The transistor generator draws one row of LVT fingers on a shared diffusion. The caller gives the gate net of every finger and the net of every diffusion strip between and beside them, so a row can hold one device, an interleaved pair or a mirror. A finger whose gate and both diffusions are on one net is a dummy, and LVS drops it. Every finger has the same width and length.

Each diffusion strip is contacted along its whole width and taken down on met1 to a met2 track below the row. Each gate is contacted at its top and taken up on met1 to a met2 track above the row. A net that reaches both sides, such as the drain of a diode-connected device, gets a met1 strap at the left end of the row. The row's guard ring is tied to its own net by via1 where that net's track crosses the ring. Every track runs across the ring to the cell's edge, so a block can reach every net from the right.

.. list-table::
   :header-rows: 1

   * - Generator
     - Draws
     - Rule of the generator
   * - ``mosfet.draw``
     - one row with its tracks and guard ring
     - L of at least 0.35 um, W of at least 0.42 um per finger, on the 5 nm grid
   * - ``pair.draw``
     - a differential pair in two-finger units in ABBA order, a dummy at each end
     - a multiple of 4 fingers per side, so that the order is common-centroid
   * - ``mirror.draw``
     - a mirror whose branches share the reference's gate, units spread evenly, a dummy at each end
     - an even number of fingers per branch
   * - ``guard_ring.draw_into``
     - a tap ring around a box, p tap to the substrate or n tap in an n-well that covers the ring and all inside
     - an inside of at least 1 um each way
   * - ``mim_cap.draw``
     - one ``cap_mim_m3_1`` with via3 to a met4 top plate and a met3 strip for the bottom plate's port
     - sides of at least 1 um
   * - ``cap_array.draw``
     - a common-centroid array of ``cap_mim_m3_1`` units of one side inside a ring of dummy units, with its met2 and met4 tracks and buses (``doc/cap_array.rst``)
     - at most two capacitors in a row, at most one capacitor of a single unit, and sides of at least 1 um
   * - ``resistor.draw``
     - one ``res_xhigh_po`` with the kit's 0.19 by 2 um contact slots at each end
     - the kit's widths only, and L of at least 0.51 um

Dummies are tied to the net of the diffusion beside them, which is the common source of a pair and the rail of a mirror.

Blocks
------

A block stacks its rows with their right edges aligned and runs one vertical met3 bus for each net to the right of them. Every track of every row is extended on met2 to its net's bus and dropped onto it with via2. The ports are labelled on met3 at the tops of their buses. Subcells are placed without their own labels, so that Magic names no net of the block after a subcell's port.

The capacitor is held 2 um back from the buses, because Magic keeps unrelated met3 1.34 um away from capm. Its bottom plate is on the OTA's output, which is driven hard and can carry the plate's capacitance to the substrate, and its top plate is on the node between Cc and Rz.
