Common-centroid MIM array
=========================

The capacitors of one OTA input are drawn together as one array of ``cap_mim_m3_1`` units of one size. Each capacitor is a whole number of units from the capacitor plan (``veelay/filter/cap_plan.toml``), and the units of every capacitor are placed so that their centroid is exactly the centre of the array. A complete ring of dummy units surrounds the active grid, so that every live unit has a unit of the same size on all four sides. ``cap_array.draw`` draws any group of the plan. The signed-off cell ``cap_array`` is the group of OA1, which holds C11 (8 units), C12 (9 units) and CA (362 units) of 3.71 um, or 29.799 fF each at the nominal corner, as ``python -m veelay.filter`` writes them in the plan.

In the biquad the top plate (met4) of CA, C11 and C12 faces OA1's virtual-ground side, and the bottom plate (met3, which carries the plate's capacitance to the substrate) faces the driven side. CA_BOT is on V1, C11_BOT is switched to VIN and C12_BOT to V2.

Ports
-----

Every port is labelled on its met3 bus beside the array. The schematic is ``cells/cap_array.spice``, which ``python -m veelay.primitives.cap_array oa1`` writes from the plan.

.. list-table::
   :header-rows: 1

   * - Port
     - Bus
     - Connects
   * - C11_TOP, C12_TOP, CA_TOP
     - left of the array
     - the met4 top plates of the capacitor's units
   * - C11_BOT, C12_BOT, CA_BOT
     - right of the array
     - the met3 bottom plates of the capacitor's units
   * - VSS
     - right of the array
     - both plates of every dummy unit

Unit and pitch
--------------

Each unit is one ``mim_cap.draw`` cell with its own met3 bottom plate. The plate encloses the capm by 0.14 um (capm.3) and reaches 0.45 um past it on the left, where the via2 and via3 cuts land at least 0.14 um from the capm. Neighbouring plates are 1.2 um apart (capm.2b), which also keeps every plate 1.34 um from the capm of its neighbour, as Magic requires of unrelated met3 (capm.11). The pitch is therefore the unit side plus 1.79 um horizontally and plus 1.48 um vertically. No met3 other than the plates lies inside the array.

Placement
---------

The active grid has an odd number of rows and of columns, and its centre unit is the origin. The largest capacitor of the group (the filler) may sit in any row. Every other capacitor is given whole rows, mirrored about the centre row, and shares them with the filler only. Units are placed in pairs at (i, j) and (-i, -j), spread evenly along their rows, so each pair has its centroid at the origin.

A capacitor with an odd count takes the centre unit (C12 in ``cap_array``). A single-unit capacitor must take it, so a group with two such capacitors is refused. Any further capacitor with an odd count takes three units at (p, c), (p, -c) and (-2p, 0), whose positions add up to zero, and their mirror image goes to the filler or stays dummy. The filler takes the remaining cells nearest the centre, so the spare dummies of the grid end in its corners. The grid is the smallest that holds such a placement with a width-to-height ratio between 1/1.5 and 1.5.

In ``cap_array`` the grid is 17 columns by 23 rows, with 12 spare dummies in the corners. C12 fills every second unit of the centre row and C11 takes four units in each of the two rows next to it.

Routing
-------

Each unit's bottom plate drops through a via2 on its strip onto a met2 track under its own row, and each row has up to three such tracks (the filler's on the side away from the centre, the other capacitor's in the middle, and VSS on the side toward the centre). The tracks run across the whole array to the bottom-plate buses on the right.

Each unit's top plate reaches the met4 track beside its row through one met4 stub. The channel between two rows holds two tracks, one for each row, 0.4 um from the top plates (met4.5b), and a stub can reach only the track next to its own row. A row therefore holds at most two capacitors, with the filler's track on the side away from the centre. The tracks run across the whole array to the top-plate buses on the left.

Every live unit has one via2 and one stub of the same shape, and every track spans the full width. The lower half of the array mirrors the upper half about the centre row, and only the centre row keeps its filler track above and its other track below. Each dummy ties its top plate to its own bottom plate through a via3 on the strip, and its bottom plate to the VSS track.

The generator refuses an empty group, a count below one or not whole, a side below 1 um or off the 5 nm grid, and a side too small for three met2 tracks under the plate.

Figures
-------

These figures were made by ``make cap-report``, which runs ``signoff extract signoff/postfilter.toml cap_array`` and then ``python -m veelay.cap_report build/gds/cap_array.gds build/extracted/cap_array.spice``. The report reads every capm of the GDS with the nets of its two plates (``layout_check.mim_units``), and takes the centroid of each capacitor's units against the centre of all units, dummies included. It then simulates the extracted netlist with the kit's models at tt in ngspice, once with the wiring capacitance and once with the MIM devices alone, and takes the capacitance between the two plates of each capacitor from the AC current at 1 MHz with every other port held at ground.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Units
     - Centroid error (um)
     - MIM devices (fF)
     - With wiring (fF)
     - Plan (fF)
   * - C11
     - 8
     - 0.0000
     - 238.39
     - 250.52
     - 238.39
   * - C12
     - 9
     - 0.0000
     - 268.19
     - 281.77
     - 268.19
   * - CA
     - 362
     - 0.0000
     - 10787.31
     - 11363.90
     - 10787.24

.. list-table::
   :header-rows: 1

   * - Ratio
     - Extracted
     - Plan
     - Error
   * - C12/C11
     - 1.1247
     - 1.1250
     - -0.022 %
   * - CA/C11
     - 45.3619
     - 45.2500
     - +0.247 %

The report fails when a capacitor has another number of units than the plan, when a centroid is more than 0.005 um (one grid step) from the centre, when the MIM devices of a capacitor differ from count x unit_nom_ff of the plan by more than 1 percent, or when a ratio to the group's smallest capacitor differs from the plan's by more than 0.5 percent. The plan's unit figure is the kit's C = Ca (W + dW)(L + dW) with Ca = 2 fF/um2 and dW = 0.15 um, so the 1 percent bound compares the extracted devices with that hand figure. It catches a unit more or less of C11 (12.5 percent) and dW taken off instead of added (15 percent at 3.71 um). A ratio off by 0.5 percent moves the DC gain -C11/C12 by 0.04 dB.

The wiring adds about 1.5 fF between the plates of each unit, 5.1 percent of C11 and C12 and 5.35 percent of CA. A unit of C11 or C12 carries 1.51 fF of it and a unit of CA 1.59 fF, because CA's tracks run beside its own plates in every row. This gives the 0.25 percent error of CA/C11.

Coupling between the capacitors of the group, from the same extraction, is listed below for the pairs of a driven plate and a top plate of another capacitor. Coupling from VIN into OA1's virtual ground moves the gain at 200 kHz by 0.2 dB only at 28.8 fF (``coupling_budget(capacitances(read()), "vg1")`` of ``veelay.filter.plan``), so C11_BOT to CA_TOP uses about 6 percent of it.

.. list-table::
   :header-rows: 1

   * - Driven plate
     - Top plate
     - Coupling (fF)
   * - C11_BOT
     - CA_TOP
     - 1.77
   * - C12_BOT
     - CA_TOP
     - 1.69
   * - CA_BOT
     - C11_TOP
     - 4.72
   * - CA_BOT
     - C12_TOP
     - 1.76
   * - C12_BOT
     - C11_TOP
     - 0.32
   * - C11_BOT
     - C12_TOP
     - 0.08

Verification
------------

``signoff run signoff/postfilter.toml --only drc,lvs,pex`` passes for ``cap_array``, which measures 112.7 by 128.6 um (14489 um2). Magic extracts each unit as its own device, and LVS sums the units of each capacitor and compares the sums within 1 percent. One unit of CA more or less (0.28 percent) would therefore pass LVS, and the unit count of the report catches it. The layout check (``python -m veelay.layout_check build/gds/cap_array.gds``) finds one 19 by 25 array with a complete ring, and the fault ``cap_array_no_dummy_ring`` of ``signoff/postfilter.toml`` removes the ring so that the check fails.

``pytest tests/test_cap_array.py`` draws all three groups of the plan and checks the unit counts, the exact centroid of every capacitor, the complete dummy ring and the ports. The groups of OA2 (17 by 23 active units of 2.38 um) and of the deglitcher (5 by 7 active units of 10.96 um) are drawn by the same rules, but they have not been through DRC, LVS or extraction.
