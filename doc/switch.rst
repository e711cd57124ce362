Transmission gate
=================

The signal switch of the biquad and the deglitcher is a transmission gate of an NMOS and a PMOS LVT device of L = 0.35 um. It is closed while CK is high and CKB is low. Each main device has a charge-cancelling dummy of half its width on each terminal, whose source and drain are both on that terminal and whose gate is on the other phase (CKB for the NMOS dummies, CK for the PMOS dummies). When the gate opens, each dummy turns on and takes up about the half of the main device's channel charge and overlap charge that would otherwise land on its terminal. The schematic is ``cells/tgate.spice`` and the layout is drawn by ``tgate.draw`` in ``veelay/primitives/tgate.py``.

The same generator draws the NMOS switch of the virtual grounds and VCMI (``kind="n"``), which is the NMOS row of the gate alone with its dummies on CKB. That switch is not a signed-off cell.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - A
     - inout
     - signal terminal, 0.35 to 0.85 V
   * - B
     - inout
     - signal terminal, 0.35 to 0.85 V
   * - CK
     - input
     - gate of the NMOS and of the PMOS dummies, high to close
   * - CKB
     - input
     - gate of the PMOS and of the NMOS dummies, the complement of CK
   * - VDD
     - supply
     - 1.2 V, n-well of the PMOS row and gate of the PMOS end finger
   * - VSS
     - supply
     - ground, substrate tap of the NMOS row and gate of the NMOS end finger

Devices
-------

Every finger is 9.0 um wide. The NMOS and the PMOS have the same width, because at ss_cold the two LVT devices carry about the same current near mid-rail, so that equal widths give the lowest worst-case resistance for a given gate area. This was found with DC sweeps of the width ratio at ss_cold while sizing, which are not kept in the repository.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - Fingers x Wf / L (um)
     - Gate
   * - XMN1
     - NMOS main switch, A to B
     - 4 x 9.00 / 0.35
     - CK
   * - XMP1
     - PMOS main switch, A to B
     - 4 x 9.00 / 0.35
     - CKB
   * - XMN2, XMN3
     - NMOS dummies on A and on B
     - 2 x 9.00 / 0.35 each
     - CKB
   * - XMP2, XMP3
     - PMOS dummies on A and on B
     - 2 x 9.00 / 0.35 each
     - CK
   * - XMN4
     - NMOS end finger on A, held off
     - 1 x 9.00 / 0.35
     - VSS
   * - XMP4
     - PMOS end finger on B, held off
     - 1 x 9.00 / 0.35
     - VDD

The NMOS switch of the virtual grounds is drawn with two main fingers of 2.5 um and one dummy finger on each terminal (W = 5 um in all), which is the switch that the sizing below places in series with the gate.

Layout
------

Each device type is one row from ``mosfet.draw`` with its own closed tap ring (p tap on VSS around the NMOS row, n tap in the n-well on VDD around the PMOS row). A row is built from units of four fingers: a dummy on the near terminal, a main finger, a dummy on the far terminal and a main finger. The NMOS row runs from A and the PMOS row from B, and each row ends in one more finger on its starting terminal whose gate is held off, so both ends of every row are fingers with source and drain on one net. With two units a row has 9 fingers. A and B therefore each carry one end finger, and their diffusion capacitance stays balanced.

The two rows are stacked with the NMOS row on top and 1.5 um between their rings. As in the OTA, every track is taken on met2 to a vertical met3 bus, and the ports are labelled on met3 at the tops of the buses. The buses of A and B sit at the two outer positions, to keep their coupling low.

Magic extracts 11.3 fF of wiring capacitance between A and B (``signoff extract signoff/postfilter.toml tgate``). Most of it lies between the li1 and met1 strips of neighbouring A and B diffusions inside the rows, and it couples A to B while the gate is open. The cell is 473.6 um2 and carries 64.2 fF of wiring capacitance in all (``signoff run signoff/postfilter.toml --only drc,lvs,pex,spec``).

LVS drops only a device whose drain, gate and source are one net. The dummies and end fingers keep a gate on another net, so they are real devices in the schematic as well as in the layout.

Sizing
------

The gate is sized for the settling of the largest capacitor that a signal switch carries, C12 of the capacitor plan (9 units of the oa1 group, 3.71 um side), at ss_cold. While C12 charges, the gate and an NMOS virtual-ground switch at VCMI are in series with it. The short phase is 79.7 ns at 45 percent duty, or about 75 ns after two non-overlap gaps of 2 ns, and half of it is left to the switches, so

    (R_tgate + R_nswitch) C12 ln(2000) <= 37.5 ns

for settling to 0.05 percent. R_tgate is the largest on-resistance of the gate over 0.35 to 0.85 V, and R_nswitch is that of the NMOS switch at 0.3 V. At ss_cold with the capacitors high C12 is 313.9 fF, so the two resistances may add up to 15.72 kOhm. The widths were shared between the gate and the NMOS switch for the least gate area, and the fingers were widened from 8.5 to 9.0 um after extraction raised the gate's resistance by 2 percent.

.. list-table::
   :header-rows: 1

   * - Quantity at ss_cold
     - Schematic
     - Extracted gate
   * - R_tgate, worst at 0.6 V (kOhm)
     - 13.79
     - 14.10
   * - R_nswitch at 0.3 V (kOhm)
     - 0.88
     - 0.88
   * - C12 (fF)
     - 313.9
     - 313.9
   * - (R_tgate + R_nswitch) C12 ln(2000) (ns)
     - 35.0
     - 35.7

The figures are ``ron_kohm``, ``ron_nswitch_kohm``, ``c12_ff`` and ``settle_ns`` of the switch bench, from ``signoff sim signoff/postfilter.toml switch --corner ss_cold --schematic`` and, after ``signoff extract signoff/postfilter.toml tgate``, from the same command without ``--schematic``. The NMOS switch and C12 are kit devices of the bench, so they read the same in both runs.

Clock load
----------

The clock load is the charge that the CK and CKB sources of the bench move on the edge that opens the gate, divided by the 1.2 V swing. Most of the gate area is in weak inversion or depletion at 0.6 V, so this is well below the area times Cox. The extracted gate loads each clock line with 84 to 110 fF and draws 1.1 to 1.5 uA from the clock drivers at 5.6448 MHz (``ck_ff``, ``ckb_ff`` and ``clock_ua`` from ``signoff sim signoff/postfilter.toml switch --corner CORNER`` on the extracted gate, as under Results). The 10 uA that the plan gives all the clocks at ss_cold would cover about eight gates of this size and nothing else. Gate-boosted NMOS switches are therefore needed only if the biquad and the deglitcher use more gates of this size than the clock budget can carry.

Charge injection
----------------

With CK and CKB switching together in 0.2 ns, the extracted gate steps 25 fF held at 0.6 V by 2.5 mV at tt and 2.6 mV at ss_cold, and by -0.5 mV at ff_hot. The main switches alone step it by -308 mV at tt. These are ``qinj_mv`` and ``qinj_nodummy_mv`` of the runs named under Results. The cgdo values are those of the operating point of ``python3 -m veelay.switch_hand tt``. The kit's PMOS LVT model has about a twelfth of the overlap capacitance of the NMOS one (cgdo of 0.02 against 0.24 fF/um), so the NMOS term dominates a gate without dummies even though its two devices are of equal width, and the step is large because 25 fF is small against the 72 um of main switch.

Testbench
---------

``benches/switch.sp`` places one ``tgate`` closed between a swept source and a 1 mV drop for the on-resistance (the sweep runs from 0.35 to 0.85 V in 5 mV steps), and a second one holding 25 fF at 0.6 V, which opens at 5 ns with CK and CKB switching together in 0.2 ns. The held voltage is read at 4.9 ns and at 12 ns. For the step without dummies the bench holds its own subcircuit ``tgate_main``, made of kit devices of the sizes of XMN1 and XMP1 only, because a cell with separate dummy-gate ports would no longer be the cell that the filter uses. signoff substitutes the extracted netlist for ``tgate`` but not for ``tgate_main``, so ``qinj_nodummy_mv`` is always a schematic figure. The bench prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Measured as
   * - ron_kohm
     - largest on-resistance of the gate from 0.35 to 0.85 V in steps of 5 mV
   * - ron_nswitch_kohm
     - on-resistance of the NMOS virtual-ground switch at 0.3 V
   * - c12_ff
     - C12 at the corner, from the current of nine 3.71 um MIM units at 1 MHz
   * - settle_ns
     - (ron_kohm + ron_nswitch_kohm) c12_ff ln(2000)
   * - qinj_mv
     - step of 25 fF held at 0.6 V when the gate opens
   * - qinj_nodummy_mv
     - the same step with the main switches only
   * - qinj_nswitch_mv
     - step of 25 fF held at 0.3 V by the NMOS virtual-ground switch without dummies
   * - ck_ff, ckb_ff
     - charge moved by the CK and CKB sources of the gate on that edge, over the swing
   * - clock_ua
     - (ck_ff + ckb_ff) x 1.2 V x 5.6448 MHz

Results
-------

The results below are from ``signoff sim signoff/postfilter.toml switch --corner CORNER`` for CORNER tt, ss_cold and ff_hot, run after ``signoff extract signoff/postfilter.toml tgate``, so on the gate extracted by Magic (device areas and wiring capacitance, no wiring resistance).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ron_kohm
     - 0.94
     - 14.10
     - 0.41
   * - ron_nswitch_kohm
     - 0.91
     - 0.88
     - 1.01
   * - c12_ff
     - 268.2
     - 313.9
     - 227.1
   * - settle_ns
     - 3.78
     - 35.7
     - 2.46
   * - qinj_mv
     - 2.46
     - 2.62
     - -0.48
   * - qinj_nodummy_mv
     - -307.7
     - -297.5
     - -160.7
   * - qinj_nswitch_mv
     - -130.5
     - -119.7
     - -144.4
   * - ck_ff
     - 89.8
     - 83.7
     - 109.6
   * - ckb_ff
     - 90.2
     - 84.2
     - 110.1
   * - clock_ua
     - 1.22
     - 1.14
     - 1.49

The stretch row switch_ron (at most 4.47 kOhm, from Eq. 3.10 of the thesis with C = 1 pF) is met at tt and ff_hot and missed at ss_cold, where the gate is only weakly on at 0.6 V. ``signoff run signoff/postfilter.toml --only drc,lvs,pex,spec`` reports the same 14.10 kOhm for it and passes DRC, LVS and PEX of ``tgate``.

Hand check
----------

``python3 -m veelay.switch_hand tt`` runs the switch bench at tt on the schematic with probes on the NMOS switch and on the devices of the gate, and checks three kinds of figure of the bench. For the injection step it takes the NMOS switch at its closed operating point and estimates the step of ``qinj_nswitch_mv`` as half the channel charge plus the overlap charge of the whole clock swing, over the capacitance of the held node:

    step = -(W L Cox (Vgs - Vt) / 2 + Cov x 1.2 V) / (25 fF + Cov + Cj)

Cox is 3.9 epsilon_0 / toxe with toxe = 4.148 nm, read from the model card of ``sky130_fd_pr__nfet_01v8_lvt`` in the kit. Vgs and Vt are ``[vgs]`` and ``[vth]``, Cov is ``[cgdo]`` and Cj is ``[capbd]`` of the operating point.

.. list-table::
   :header-rows: 1

   * - Quantity at tt
     - Value
   * - Vgs - Vt
     - 0.308 V
   * - channel charge W L Cox (Vgs - Vt)
     - 4.48 fC
   * - overlap charge
     - 1.54 fC
   * - held capacitance
     - 26.97 fF
   * - hand step
     - -140.3 mV
   * - qinj_nswitch_mv of the bench
     - -130.5 mV

The bench gives 0.93 times the hand step. The hand step is held to the bench within 30 percent and must have its sign. With 0.2 ns edges the source takes back part of the channel and overlap charge while the switch turns off, and the channel charge of the model in moderate inversion differs from W L Cox (Vgs - Vt), which together account for about 10 percent, so the tolerance still fails a factor of 2 or a lost term. The NMOS switch is used rather than the gate, because the NMOS and PMOS terms of a gate nearly cancel and their difference is no test of either. ``tests/test_switch_hand.py`` holds the comparison and its failures.

The clock load is checked against the gate charges of two operating points, one with the gate closed and one with CK at 0 V and CKB at 1.2 V. The charge that each line gives up is the change in the intrinsic gate charge ``[qg]`` of the devices that it drives plus their overlap charge (``[cgdo]`` and ``[cgso]`` times 1.2 V), because ngspice leaves the overlap out of ``[qg]``. A 1 GOhm resistor from the held node to A, present only in the deck of the hand check, keeps the node of the open gate at 0.6 V in the second operating point. This gives 72.2 fF for CK and 71.3 fF for CKB against 71.8 fF from the bench at tt, and the two must agree within 10 percent, which fails a missing dummy or the wrong edge. C12 is checked against 9 x ``tech.mim_capacitance(3.71, 3.71)`` at the corner's capacitor values, read from the capacitor plan, within 1 percent, and it is 268.2 fF both ways at tt.
