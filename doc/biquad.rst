Biquad and deglitcher
=====================

The biquad is the low-Q switched-capacitor circuit of the thesis's Fig. 2.2 with C1' = 0 and C1'' unswitched. CA is the feedback capacitor of OA1 and CB that of OA2. C11 takes VIN into OA1 and C12 takes V2 into OA1, both as inverting integrators in phase 2 (CLK low). C13 takes V1 into OA2 and C14 damps OA2 from V2, both in phase 1 (CLK high), and C1'' couples VIN into OA2's virtual ground in both phases. The transfer function is Eq. 2.14, with a DC gain of -C11/C12. OA1 settles in phase 2 and OA2 in phase 1, so the two OTAs never settle in the same phase, and VIN, which changes early in phase 1, reaches C11 and C1'' in the same period.

The deglitcher samples V2 onto C21 against VCMI in phase 2 and places C21 across C22, the feedback capacitor of its OTA, in phase 1. This gives Eq. 2.17. Its output VOUT is continuous in time, equals V2 at DC and rests on VREF.

Both schematics are written by ``make filter-schematics`` (``python -m veelay.blocks.switched --schematic``) from two sources, so that the circuit and the z-domain model cannot drift apart. The connection of each capacitor plate in each phase is the wiring table of ``veelay/filter/model.py``, from which the model is built. The number of units of each capacitor and the unit side of each group are those of the capacitor plan (``veelay/filter/cap_plan.toml``). The schematics are ``cells/biquad.spice`` and ``cells/deglitcher.spice``. No layout is drawn yet.

Switches
--------

Each switched capacitor has its bottom plate on the signal side and its top plate on the virtual-ground side. The bottom plate goes to VIN, VREF, V1, V2 or VOUT through a transmission gate (``cells/tgate.spice``) on the main phase. The top plate goes to VCMI or to a virtual ground through an NMOS switch (``cells/nswitch.spice``) on the early phase, so that the top plate is let go first and the charge injection of the transmission gates does not reach the capacitor (bottom-plate sampling). Both switches carry half-size dummies on their terminals. The phase timing that the benches use is given under Benches.

Hold
----

While HOLD is high, the filter is held at its zero-signal charge. A transmission gate holds each OTA output (V1, V2 and VOUT) at VREF, an NMOS switch holds each virtual ground (vg1, vg2 and vg3) at VCMI, and the OTA's HOLD input pulls the gates of both output devices to their off rails, so that no OTA drives against the hold. CA, CB and C22 then carry 0.3 V each, as they do at rest. The phases must be held in phase 1 while HOLD is high. Phase 1 puts C11 and C12 in their reset connection (VREF against VCMI), and C13, C14 and C21 between a held output and a held virtual ground, so that every switched capacitor is at its zero-signal charge too.

HOLD falls at a rising edge of CLK, and the phases must stay in phase 1 until the falling edge one whole period later. The OTAs' second stages take about half a period to come back from their off rails, because the gate of the PMOS output device charges from the IBIAS line, which pulls up the bias of the first stage for a while. When phase 1 ended half a period after the release, C13 and C14 took their charge while OA2 was still recovering, and V2 was left 7 mV from VREF. With the extra period, V1, V2 and VOUT stand within the figures of the hold row one period after the release.

Ports
-----

.. list-table:: biquad
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VIN
     - input
     - held DAC output, centred on VREF
   * - V1, V2
     - output
     - outputs of OA1 and OA2, centred on VREF; V2 feeds the deglitcher
   * - VREF
     - input
     - signal reference, 0.6 V
   * - VCMI
     - input
     - switched common-mode level, 0.3 V, from the VCMI buffer
   * - VCMQ
     - input
     - quiet copy of VCMI for the OTAs' non-inverting inputs
   * - P1, P1B, P1E, P1EB
     - input
     - phase 1 (CLK high), its complement, its early phase and that phase's complement
   * - P2, P2B, P2E, P2EB
     - input
     - phase 2 (CLK low) in the same four forms
   * - HOLD, HOLDB
     - input
     - high (and its complement low) to hold the filter at its zero-signal charge
   * - IB1, IB2
     - input
     - IBIAS of OA1 and OA2, sunk by the bias cell
   * - VDD, VSS
     - supply
     - 1.2 V and ground

The deglitcher has the same phase, hold, reference and supply ports, and V2 (input), VOUT (output) and IBIAS (the IBIAS of its OTA).
