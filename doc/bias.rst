Bias cell
=========

The bias cell gives each OTA of the filter and the VCMI buffer a sink current that follows the MIM capacitance and absolute temperature. Its reference is a beta multiplier whose resistor is made of two MIM capacitors switched from CLK. M1 is a diode on G, M2 is 16 times M1's size with its source on S, and the PMOS mirror M3 and M4 forces equal currents in both. In weak inversion the two devices then differ by kT/q ln 16 in gate-source voltage, which appears on S. CA and CB are charged from S in turn, one in each half period, and emptied to VSS in the other. The reference current is therefore

.. math::

   I_{ref} = f_{CLK} \, (C_A + C_B) \, V_S, \qquad V_S \approx \frac{kT}{q} \ln 16,

so that it follows C_mim x T, the shape of the first bias law. MQ mirrors twice the reference current into the output diode on Q, and every output is an NMOS sink on Q. The schematic is ``cells/bias.spice``, which ``make bias-schematic`` writes from the description in ``veelay/blocks/bias.py``. The layout is drawn by ``bias.draw`` from the same description, so schematic and layout have the same rows, fingers and capacitors.

A switched-capacitor reference draws charge in steps. CS holds S, CG and CD hold the gate lines, and CQ with the output diode forms one pole of a few hundred nanoseconds that filters what remains before the outputs. The ripple left on each OTA's tail current is at most 0.2 percent peak to peak at every point.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - 1.2 V
   * - VSS
     - supply
     - ground and substrate
   * - EN
     - input
     - high to run, low for the zero-current state
   * - CLK
     - input
     - 5.6448 MHz, from which the reference makes its own phases whenever EN is high
   * - IBIAS_OTA, IBIAS_OTA2, IBIAS_DEG
     - output
     - sink currents into the IBIAS pins of OA1, OA2 and the deglitcher's OTA
   * - IBIAS_VCMI
     - output
     - sink current for the VCMI buffer
   * - READY
     - output
     - rises a fixed count of CLK periods after EN rises, and stays high until EN falls. With VDD already up the outputs have settled by then. READY does not watch the currents, and with EN tied to VDD on a slow supply ramp it rises before they settle.

Enable, start-up and ready
--------------------------

While EN is low, the PMOS gate line D is held at VDD and G, S and Q at VSS, the phases are held low with CA and CB open, and the cell draws only leakage. CLKB is a NAND of CLK and EN, so CLK toggles no node inside the cell while EN is low.

When EN rises the reference is still in its zero-current state, which is stable. The start-up NOR2 of G and ENB then drives K high and its pull-down draws D low, so that M3 and M4 conduct and G rises. The NOR2's NMOS on G is a finger matched to M1, and its PMOS stack is long, so K falls once that finger carries more than the stack, a small fraction of the running current, which puts the trip point well below the running G. The pull-down is narrow and lets the loop take over without a large overshoot. Once it is running the beta multiplier is stable on its own.

READY is a counter of CLK periods made of charge. CU is charged to VDD in each phase a and shared with CT in each phase b, so that T climbs in steps until the inverter on T trips. READY then latches T at VDD and stops the pump, so that the counter no longer switches next to the reference. With CLK stopped the pump does not run and READY stays low.

Phases
------

Phases a and b come from a pair of NOR3 gates of CLK, CLKB, ENB and each other's phase delayed by two inverters, which gives a non-overlap of two inverter delays. Every switched node of CA and CB is discharged to VSS through an NMOS switch and charged from S, at about 0.1 V, through another, so NMOS switches suffice.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - Fingers x Wf / L (um)
   * - M1
     - reference diode on G
     - 2 x 4 / 1
   * - M2
     - reference device from D to S
     - 32 x 4 / 1
   * - M3, M4
     - PMOS mirror of the reference
     - 2 x 2 / 4 each
   * - MQ
     - twice the reference into Q
     - 4 x 2 / 4
   * - output diode, IBIAS_VCMI
     - NMOS diode on Q and the VCMI buffer's sink
     - 4 x 2 / 8 each
   * - IBIAS_OTA, IBIAS_OTA2, IBIAS_DEG
     - the OTAs' sinks
     - 4 x 4.935, 4 x 4.545, 4 x 4.485 / 8
   * - start-up NOR2
     - K from G and ENB
     - NMOS 4 / 1 each, PMOS 0.42 / 10 three in series
   * - start-up pull-down
     - D to VSS while K is high
     - 0.42 / 1
   * - logic
     - inverters, NAND, NOR3, switches and pulls
     - NMOS 1 / 0.35, PMOS 1 / 1

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Nodes
     - Side (um)
   * - CA, CB
     - switched, from S
     - 19.3
   * - CS
     - S to VSS
     - 40
   * - CG, CD
     - G to VSS, D to VDD
     - 20
   * - CQ
     - Q to VSS
     - 30
   * - CU, CT
     - counter step and integrator
     - 5, 37

The output widths give the three OTAs 4.934, 4.543 and 4.484 uA at tt, the nominal currents that the fit of ``python -m veelay.bias_law`` gives for a law of C_mim x T, since that is the shape this reference follows. CA and CB were trimmed to the extracted layout, whose switched nodes carry wiring and coupling to the phases of their own. The 2 um fingers of the output diode and the VCMI output fall in another bin of the kit's model than the OTAs' wider fingers, so the OTA outputs carry 9 percent more than their width ratio to the diode. The VCMI buffer is not designed yet, and its output of 1.83 uA at tt is not sized for it.

Layout
------

Each row of fingers has its own tap ring and an end dummy at each end. Every net that reaches more than one part runs on a vertical met3 bus. The buses of S, G, D, Q and the outputs sit next to the parts, then VSS and VDD, then the switching nets, so that no switching net runs beside a gate line. The pulls of EN, the switches of CA and CB and the counter are in rows of their own, and the counter's rows and capacitors are placed last, next to each other. The cell is 44,750 um2 (bias.area_um2 of ``signoff run signoff/postfilter.toml``).

Results
-------

The wake bench (``python -m veelay.bias_bench``, bench wake of ``signoff/postfilter.toml``) runs the extracted cell with the three OTA schematics and a PMOS diode like theirs for the VCMI buffer as loads. It makes four runs at each point:

- running: EN high from t = 0 and an ``.ic`` near the running bias, away from the zero-current state, for 8 us. The running value of each output is the average of its last 16 whole periods, and the two halves of that window must agree within 0.2 percent. An ``.op`` of the cell would carry no current through CA and CB.
- wake: CLK from t = 0 and EN rising at 1 us. bias_settle_us is the time from EN until the average of every OTA output over each whole period stays within 1 percent of its running value. An output whose last period is still outside reads the length of the run, 8 us.
- stopped: the same with CLK held low. READY must stay low.
- off: EN low with CLK running, for the supply with EN low.

The OTA loads stay in one state through every run, with HOLD low, both inputs at VCMI and the output held at VREF by a source, so bias_settle_us is the settling of the cell with every OTA held and none released from its hold. In the filter HOLD falls after READY. On that release each OTA's output-device gate charges from its IBIAS line (Biquad and deglitcher, section Hold), which disturbs the OTA tail currents again. The postfilter's wake is therefore READY's time plus the release, which the project has not yet measured.

The ripple is the peak-to-peak of each OTA's tail current over the last 10 periods of the running run, against its average. The current into the cell's output pin also carries short edges of displacement current from the switching nets, about 1 percent peak to peak, which the OTA's own bias diode and gate capacitance filter. That figure is printed as pin_ripple_pct.

The table below is ``veelay/bias_points.toml``, written by ``python -m veelay.bias_points --workers 7 --write`` from ``build/extracted/bias.spice`` of the committed layout. The wake bench of the sign-off in ``.ci/run`` on a clean clone of main at 1a21eec gives the same figures at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Point
     - OA1 (uA)
     - OA2 (uA)
     - Deglitcher (uA)
     - Ripple (%)
     - Settling (us)
     - READY (us)
     - Supply (uA)
     - EN low (uA)
   * - tt
     - 4.948
     - 4.523
     - 4.458
     - 0.13
     - 1.95
     - 3.40
     - 8.85
     - 0.007
   * - tt, -40 C
     - 4.047
     - 3.687
     - 3.631
     - 0.16
     - 1.95
     - 3.57
     - 7.99
     - 0.004
   * - tt, 125 C
     - 6.391
     - 5.857
     - 5.774
     - 0.12
     - 1.95
     - 3.20
     - 10.38
     - 0.070
   * - ss_cold
     - 4.442
     - 4.040
     - 3.978
     - 0.20
     - 2.30
     - 3.79
     - 8.14
     - 0.005
   * - ss, 125 C, passives high
     - 7.051
     - 6.457
     - 6.365
     - 0.14
     - 2.13
     - 3.42
     - 10.57
     - 0.024
   * - ff, -40 C, passives low
     - 3.645
     - 3.327
     - 3.278
     - 0.13
     - 1.95
     - 3.39
     - 7.85
     - 0.005
   * - ff_hot
     - 5.638
     - 5.171
     - 5.098
     - 0.10
     - 1.95
     - 2.72
     - 10.28
     - 0.236
   * - ss, -40 C, passives low
     - 3.535
     - 3.213
     - 3.164
     - 0.18
     - 2.30
     - 3.57
     - 7.48
     - 0.004
   * - ss, 125 C, passives low
     - 5.731
     - 5.242
     - 5.167
     - 0.13
     - 2.13
     - 3.23
     - 9.54
     - 0.025
   * - ff, -40 C, passives high
     - 4.580
     - 4.181
     - 4.120
     - 0.14
     - 1.95
     - 3.58
     - 8.55
     - 0.005
   * - ff, 125 C, passives high
     - 6.980
     - 6.407
     - 6.319
     - 0.11
     - 1.95
     - 2.94
     - 11.35
     - 0.236

The cell draws at most 11.35 uA against the 25 uA of its budget. It holds no res_xhigh_po, so no resistor coefficient applies to it. Settling and READY are read on whole periods, so they move in steps of 0.177 us.

Against the bias law
--------------------

The fitted law of ``veelay/bias_law.toml`` rises by 0.1 percent per K, while this reference rises by about 0.26 percent per K. The figures of this section come from ``veelay/bias_points.toml`` (``python -m veelay.bias_points``) and, for the supply, from each OTA's supply over IBIAS in ``veelay/ota_current.toml``. Its OA1 output is 0.87 to 0.90 of the law at -40 C and 1.17 to 1.20 at 125 C, within 4 percent across process at each temperature. The outputs of OA1 and OA2 stay between the least current of the least-current table and the most current that keeps their rows at every point of the rows. The deglitcher's output at ss_cold is 3.98 uA, under the 4.25 uA that settles it within 69.9 ns, as under the law (3.88 uA), and at tt, -40 C it is 3.63 uA against the 3.80 uA up to which its rows hold. The ota benches take IBIAS from this cell. The cost is supply at 125 C. With each OTA's supply over IBIAS from the least-current table, the three OTAs draw up to 511.1 uA at ff, 125 C with passives high, against 414.1 uA under the law.

A reference with the law's coefficient needs a voltage with a smaller temperature coefficient across the switched capacitors. Two forms were tried in scratch runs of the reference core with ideal phases at the eleven points, which are not kept, and dropped:

- the PMOS diode's VDD - |VGS| across the capacitors, which starts without help and has about the right coefficient, gives 0.72 to 0.78 of the law at ss, -40 C, because |VGS| rises at ss. That is below the least current of OA1 there.
- a second pair of capacitors that adds the gate voltage of M1 to the charge taken from S, to lower the coefficient. That charge rises with the current and closes a positive loop, which collapsed the reference to zero at -40 C.

The form that would hold the law is a supply-referenced voltage with a PTAT part, forced across the capacitors by an amplifier. It is not built.

Second methods
--------------

``tests/test_bias_bench.py`` runs the schematic at tt. The OTA output is held within 20 percent of 4.935 x f x (CA + CB) x V_S, with V_S taken as the highest point of the sawtooth on S, and the average of V_S within 0.3 of 1.15 times kT/q ln 16. bias_settle_us is held within a factor of 2 of 4.6 times the sum of C / gm of D, G, S and Q, with gm = I / (1.3 kT/q) and the capacitances of the description. The measurement code has tests in ``tests/test_wake.py``.

Start-up fault
--------------

``tests/faults/bias_no_startup.patch`` removes the start-up pull-down from the description and the schematic, so both lose it. Run in the wake bench (``python -m veelay.bias_bench`` at tt, ss_cold and ff_hot) on the extraction of a copy with the patch applied, the OTA output currents stay at 10 to 27 pA at tt and ss_cold and at -0.19 nA at ff_hot, where leakage sets the sign, against 4 to 6 uA running. OA1's tail then carries 0.02 to 0.11 nA at tt and ss_cold and 90 nA of leakage at ff_hot. bias_settle_us reads the run's 8 us at all three corners. READY still rises, because the counter does not watch the currents. The fault is judged by the row bias_wake.

Limits
------

The locked row wake is about the postfilter, and signoff judges it only on a bench that holds the postfilter, so it stays on the pending list until the top schematic exists. The project rows bias_wake, bias_ripple, bias_ready, bias_ready_stopped and bias_supply hold the cell at the three corners. The mismatch allowance of the law was run for a pair of 4 x 2 / 8 um against each OTA's mirror, while the cell shares one diode of that size among its outputs, whose sinks are larger. The PMOS mirror MQ adds its own mismatch, which no run has measured. With CLK stopped the reference cannot reach its running current. The wake bench (``python -m veelay.bias_bench`` in ``.ci/run`` at 1a21eec) prints the OA1 output of that run as stopped_ibias_ua, 0.24 to 2.2 uA at the three corners, where the start-up keeps kicking the cell.
