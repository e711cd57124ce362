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
     - a mirror whose branches share the reference's gate, or take a gate net each, units spread evenly, a dummy at each end
     - an even number of fingers per branch, and one branch with its gate on its own drain
   * - ``tgate.draw``
     - a transmission gate (an NMOS row over a PMOS row) or an NMOS switch, each main switch with a dummy of half its width on each terminal gated by the other phase, and a finger held off at one end of each row, wired to met3 buses
     - a whole number of units of four fingers per row, at least one, and the row rules above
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

Dummies are tied to the net of the diffusion beside them, which is the common source of a pair, the rail of a mirror, and the source or the drain of the single device of the ``guard_ring`` cell. The dummies of a switch are not of that kind. Their source and drain are on a terminal of the switch and their gate is on the other phase, so LVS keeps them, and the end finger of each switch row has its gate on the row's rail.

Blocks
------

A block stacks its rows with their right edges aligned and runs one vertical met3 bus for each net to the right of them. Every track of every row is extended on met2 to its net's bus and dropped onto it with via2. The ports are labelled on met3 at the tops of their buses. Subcells are placed without their own labels, so that Magic names no net of the block after a subcell's port. The buses are drawn by ``veelay.route``, which sits beside ``veelay.geometry`` below the primitives, because the transmission gate and the MIM array are wired the same way.

The capacitor is held 2 um back from the buses, because Magic keeps unrelated met3 1.34 um away from capm. Its bottom plate is on the OTA's output, which is driven hard and can carry the plate's capacitance to the substrate, and its top plate is on the node between Cc and Rz.

The OTA's bias mirror keeps XM8, XM5 and XM7 interleaved in one row, with the gates of XM7's fingers on nb instead of IBIAS, so the row gains one gate track. The hold devices are drawn in three rows of their own at the same sizes in every design. The NMOS row of XM9 and XM13 sits under the second stage, so that the n2 bus grows by one row only, and the PMOS row (XM10, XM12 and XM14) and the row of the pass NMOS XM11 sit under the capacitor. Under it they make the cell of ``ota`` 14949 um2 in ``signoff run signoff/postfilter.toml --only drc,lvs,pex`` (at d6c8e6e). Beside it (at ec68215) the cell was 12568 um2, but their tracks ran under the bottom plate, which added 4 to 5 fF from OUT to nb and to IBIAS in the extraction and cost the OTA rows up to 0.5 degrees more phase margin. Each ends in dummy fingers, on VSS and VDD for the first two, on nb at the right end of the PMOS row and on IBIAS for the pass row, whose terminals are both signals. The buses of HOLD, holdb and nb are the last three to the right, so that the buses of the amplifier keep their places.

The OTAs' sizes are read from the tables ``[ota]``, ``[ota2]`` and ``[ota_deglitcher]`` of ``veelay/ota_sizes.toml`` by the layout generator (``veelay.blocks.ota.draw``), which draws each as a cell of the table's name, and by the schematic generator. ``make ota-schematic`` runs ``python -m veelay.blocks.ota --schematic cells/ota.spice`` and the same with ``--design ota2`` and ``--design ota_deglitcher``, which rewrite the committed schematics, and tests hold those files to what the generator writes. A sizes file is refused, with the key named, when it is missing or is not TOML, when a table or key is missing or unknown, when a size is off the 5 nm grid or below the rules of the rows, the resistor or the capacitor, and when a finger count is odd or the pair's is not a multiple of 4 per side. ``--sizes FILE --design TABLE --gds PATH`` draws another design as the cell ``ota``.

The OTA generator was run through ``signoff run signoff/postfilter.toml --only drc,lvs,pex`` and ``python -m veelay.layout_check build/gds/ota.gds`` over the range below, with every size a multiple of 0.05 um. The seven designs of ``tests/cases/ota_edges.toml`` (every part at its smallest, every part at its largest, and mixtures of large and small parts) were each written by ``python -m veelay.blocks.ota --sizes tests/cases/ota_edges.toml --design NAME --gds build/gds/ota.gds --schematic cells/ota.spice`` in place of the committed layout and schematic, and each passed DRC, LVS, parasitic extraction and the layout check.

.. list-table::
   :header-rows: 1

   * - Part
     - W per finger (um)
     - L (um)
     - Fingers
   * - input pair
     - 4 to 20
     - 0.5 to 2
     - 8, 12 or 16 a side
   * - mirror load
     - 2 to 10
     - 0.5 to 3
     - 2 to 8 a side, even
   * - second stage
     - 2 to 8
     - 0.35 to 1
     - 8 to 32, even
   * - bias mirror
     - 2 to 6
     - 1 to 3
     - IBIAS 2, tail 4 to 16, OUT 8 to 48, even
   * - Rz
     - 0.35
     - 1 to 8
     -
   * - Cc
     - 8 to 24 (side)
     - 8 to 24 (side)
     -

Each row keeps its tracks below and above the diffusion, inside its guard ring, so the middle of a wide finger is about W / 2 + 3 um from the nearest tap. With the other committed sizes kept, a pair finger of 23.5 um passes DRC and one of 24 um fails the latch-up rule LU.3, which keeps every p diffusion within 15 um of an n tap.

Bias cell
~~~~~~~~~

The bias cell is drawn by ``veelay.blocks.bias.draw`` from the same description of rows and capacitors that ``python -m veelay.blocks.bias --schematic cells/bias.spice`` writes as the schematic, so a change of the description moves both. Each row is one ``mosfet.draw`` row with its guard ring on VSS for NMOS and on VDD for PMOS, and each capacitor a ``mim_cap.draw``. The rows are stacked in the order of the description, with the capacitors below them, and are wired as the OTA is. A net gets a bus when it is a port or when more than one part reaches it. The inner nodes of the NAND, the NOR3 stacks and the start-up stack stay on their row's tracks.

The buses of the reference's nodes (S, G, D, Q) and of the outputs sit next to the parts, then VSS, the switched node sa, VDD, the switched node sb and K, then the switching nets. Their order is taken from the description and never from a set, because an order that followed string hashing drew a different layout on each build and moved the reference current by 8 percent between two extractions. The pulls of EN, the switches of CA and CB and the ready counter are in rows of their own, so that no gate line runs on the tracks of a row next to a phase. The counter's rows are the last rows and its capacitors the first capacitors, so that u and T stay short.

Every row ends in a dummy finger whose gate and diffusions are on the net of the diffusion at that end, which is a rail for most rows. Three rows end on a signal net (startup_p on K, startup_n on D and ready_n on u). These dummies are left out of the schematic and dropped by LVS, but their gates still load the net and appear in the extracted netlist. The largest is the 0.42 by 10 um PMOS on K.

Capacitors of one side are interleaved with the others and kept at least their side plus 1.48 um apart, because the layout check would otherwise read them as an array and ask for a ring of dummy units.

Layout check
------------

``python -m veelay.layout_check GDS...`` reads each GDS file, flattens its one top cell and checks every MOSFET row and every MIM array in it. ``make layout-check`` runs it on every built GDS, and ``make test`` calls that target. A file passes when it holds at least one row or array and each of them passes. The command exits with 1 unless every file passes.

Nets are traced with ``klayout.db.LayoutToNetlist`` through the kit's stack. Diffusion, tap and poly connect through licon to li, and li connects through mcon, met1, via1, met2, via2, met3 and via3 up to met4. The diffusion under a gate and the poly under the resistor marker (66/13) do not conduct. A via3 on capm joins the top plate to met4, and any other via3 joins met3 to met4. A net is named by the labels of the top cell that reach it, and labels in subcells are dropped, as they are when a block places its rows.

MOSFET rows
~~~~~~~~~~~

A row is one connected diffusion region (65/20) that holds at least one gate, which is poly over diffusion. A row passes when both of the following hold:

* Its diffusion lies inside a hole of one merged tap (65/44) polygon. Tap shapes that meet only at a corner point are not joined, so a ring with an open side, a gap of any width down to one 5 nm grid step, or a corner that touches at a point is not closed.
* The first and the last gate along the row are dummies. A finger is taken as a dummy when the diffusion strips on its two sides are one net. Its gate may be on any net, because a finger with its source shorted to its drain carries no current.

The ends can only be found when the diffusion is a rectangle and every gate crosses it fully. Any other row is reported as not checked and fails. A row runs along x or along y, whichever way its gates cross it.

MIM arrays
~~~~~~~~~~

Every capm (89/44) shape is one unit, and it must be a rectangle. Units of one size that lie less than their longer side plus 1.48 um apart belong to one array. A unit with no such neighbour is a single capacitor (the Miller capacitor of the OTA, for example) and is not checked. The units of an array must lie on a regular grid, whose pitch is the least distance between their corners along each axis. Every position of the outermost ring of that grid must hold a dummy.

A unit is a dummy when its top plate (capm, the via3 on it and the met4 they reach) and its bottom plate (the met3 under it) are one net in the drawn cell. Two plates that are only labelled alike, but are not connected, do not make a dummy.

``layout_check.mim_units`` returns every unit of a GDS file or cell with its box, the names of its two plate nets and whether they are one net. The centroid figures of an array are taken from it.

Output
~~~~~~

One line is printed for each file, then one line for each problem, then a count of the files that pass.

.. list-table::
   :header-rows: 1

   * - Line
     - Printed when
   * - ``pass FILE: CELL: found``
     - the cell passes
   * - ``FAIL FILE: CELL: found``
     - the cell has at least one problem
   * - ``FAIL CELL: the row of N gates at (X, Y) problem``
     - a row fails, placed by the lower left corner of its diffusion in um
   * - ``FAIL CELL: the MIM array of N units at (X, Y) problem``
     - an array fails, placed by the lower left corner of its units in um
   * - ``FAIL CELL: holds no MOSFET row and no MIM array to check``
     - there is nothing to check
   * - ``FAIL FILE: reason``
     - the file is missing, empty, not GDS or unreadable, or it has other than one top cell
   * - ``layout check: N of M files pass``
     - always, last

The found part gives the number of rows and the gates of each, how many rows lie in closed tap rings and how many have dummies at both ends, then the arrays with their grid size and unit count, and the number of single MIM units. The problems are these:

.. list-table::
   :header-rows: 1

   * - Problem
     - Meaning
   * - ``has no closed tap ring``
     - no unbroken tap loop encloses the row's diffusion
   * - ``has no dummy finger at its left end (S and D beside the first gate)``
     - the end finger is live, and the nets on its two sides are given (``right``, ``bottom`` and ``top`` for the other ends)
   * - ``misses the dummy unit at column I, row J of its ring``
     - a ring position of the array's grid is empty, counted from 1 at the lower left
   * - ``has a live unit at column I, row J of its dummy ring (top A, bottom B)``
     - a unit of the ring has its plates on two nets
   * - ``has units off a regular grid``
     - the array's ring cannot be found
   * - ``has a diffusion that is not a rectangle``, ``has a gate that is not a rectangle`` or ``has a gate that does not cross its diffusion``
     - the row's ends cannot be found

The fault ``ota_no_guard_ring`` of ``signoff/postfilter.toml`` draws every guard ring without its tap, and the check of ``ota.gds`` must then print ``has no closed tap ring``.

Not checked
~~~~~~~~~~~

The extracted coupling into a virtual ground is not checked, because no cell holds a virtual ground yet. The check does not look at the type of the tap, its contacts or the net that it is tied to, and it reads no rule that the sign-off DRC already covers.
