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

HOLD falls at a rising edge of CLK, and the phases must stay in phase 1 until the falling edge one whole period later. The OTAs' second stages need most of a period to come back from their off rails, because the gate of the PMOS output device charges from the IBIAS line, which pulls up the bias of the first stage for a while, and n2 has to climb from VSS. A phase that ended while an OTA was still coming back would hand the error to C13, C14 or C21 for good, so the first switch opens only after that extra period. The hold and the phases are therefore released on two edges a period apart, not on one (misses:biquad:release_edge).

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

Sizes
-----

.. list-table:: capacitors, in units of each group (``veelay/filter/cap_plan.toml``)
   :header-rows: 1

   * - Group
     - Unit side
     - Capacitors
   * - OA1
     - 3.71 um
     - C11 8, C12 9, CA 362
   * - OA2
     - 2.38 um
     - C1'' 5, C13 14, C14 11, CB 345
   * - deglitcher
     - 10.96 um
     - C21 1, C22 25

Every transmission gate is the ``tgate`` cell (NMOS and PMOS of 4 x 9/0.35 um, dummies of half size), and every NMOS switch is the ``nswitch`` cell (2 x 2.5/0.35 um, dummies of 2.5/0.35 um). The hold uses the same two cells. OA1 is the OTA design ``ota``, OA2 ``ota2`` and the deglitcher's OTA ``ota_deglitcher`` (doc/ota.rst).

Benches
-------

The benches run the schematics of the biquad, the deglitcher and the VCMI buffer together, with the OTAs' IBIAS and the buffer's IBIAS drawn by ideal sinks at the running output of the extracted bias cell at the corner, as the ota benches take it. VREF is 0.6 V through 100 Ohm, and VOUT is loaded with 2 pF to VSS and 100 kOhm to VREF. CLK rises at each whole period, and pulse sources give the phases. The early phase of the phase that ends opens 1 ns after the edge of CLK, its main phase 2 ns after it, and the next phase closes 4 ns after it, which leaves 2 ns of non-overlap. HOLD is released 1 ns after the rising edge of period 23, about when the bias cell raises READY, and the phases start at the falling edge of period 24. VIN is held for a period and changes 8 ns after the rising edge of CLK. Every bench samples VOUT once per period, T/8 before each rising edge, where phase 2 holds it.

The response bench (``python -m veelay.filter_bench response``) runs three transients of 1,052 periods. The first keeps VIN at VREF. The second steps VIN by 0.2 V in period 48, 8 ns after the edge, and the third does the same 30 ns after the edge, at the corners that ``--late`` names (none in the sign-off, for its time). The first run is subtracted from the others, so that what the release leaves of the biquad's slow mode does not enter the impulse response. The impulse response is the difference of successive samples over the step, and H(z) is its transform at any frequency. model_error_db compares it with the z-domain model built from the MIM units of the netlist under test, and drawn_model_error_db with the model of the capacitor plan. The row figures are the worse of the two VIN timings where both run. The run without the step also gives release_error_mv, the largest distance of V1, V2 and VOUT from VREF one period after the phases start, and release_held_mv, the same one period after the release.

The notch bench (``python -m veelay.filter_bench notch``) holds VIN at VREF + 0.1 V and adds a held 224 kHz tone of 0.1 V from the release on. It fits a DC level, the tone and the natural modes of the model to the last 126 periods, which hold exactly five cycles, and prints the DC gain over the tone's gain as atten_224k_db. The output's offset enters the DC gain, so the figure carries about 0.2 dB for each 2 mV of offset. notch_mc runs this bench in 30 mismatch samples at tt.

The sine bench (``python -m veelay.filter_bench sine``) is the second method of model_error_db. It holds a 0.2 V sine of 179.2 kHz at VIN and fits it in the same window as the notch bench. No row reads it.

Results
-------

The response figures come from ``signoff sim signoff/postfilter.toml response --schematic -D late=tt``, the notch figures from ``signoff sim signoff/postfilter.toml notch --schematic --samples 0`` (and its 30 mismatch samples at tt from the same command without ``--samples``), and the sine figure from ``signoff sim signoff/postfilter.toml sine --schematic --corner tt``, all at ngspice's reltol of 2e-3. The row figures of the sign-off are those of the 8 ns runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, VIN at 8 ns
     - tt, VIN at 30 ns
     - ss_cold
     - ff_hot
   * - passband_dev_db (response)
     - 0.222
     - 0.223
     - 0.215
     - 0.183
   * - atten_224k_db (response)
     - 75.2
     - 72.3
     - 76.5
     - 71.6
   * - notch_khz (response)
     - 213.2
     - 226.1
     - 226.0
     - 231.9
   * - model_error_db (response)
     - 5.11 at 178.2 kHz
     - 4.61 at 178.2 kHz
     - 2.02 at 166.7 kHz
     - 4.74 at 198.5 kHz
   * - atten_224k_db (notch)
     - 84.2
     -
     - 82.1
     - 79.2
   * - release_error_mv (response)
     - 1.17
     -
     - 1.36
     - 3.09
   * - release_held_mv (response)
     - 5.43
     -
     - 109.2
     - 1.37

The passband holds within 0.23 dB at every corner and both VIN timings, and the DC gain is -1.01 dB at tt against -1.02 dB (-C11/C12 = 8/9) in the model. Up to 100 kHz the impulse response follows the model within about 0.1 dB. Above about 150 kHz it stands on a numerical floor, which moves with ngspice's tolerances, so model_error_db and notch_khz there read the floor and not the circuit. The notch bench, which concentrates its signal at 224 kHz, reads 79.2 to 84.2 dB at the three corners and 83.6 to 97.5 dB in the 30 mismatch samples of notch_mc at tt. The sine bench reads -55.84 dB at 179.2 kHz against -56.11 dB in the model, 0.27 dB apart, which is the second method's figure of model_error_db at that point and lies over the 0.2 dB of model_match. The cause of those 0.27 dB is not separated from the VCMI buffer's impedance, the OTAs' finite gain and the numerics.

With C1'' doubled in a copy (``tests/faults/c1pp_doubled.patch``, then the notch command above at tt there), the notch bench reads 51.8 dB at 224 kHz, against 52.1 dB from Eqs. 2.14 and 2.17 in the design review, so notch_depth would catch it.

V1, V2 and VOUT stand within 3.1 mV of VREF one period after the phases start at all three corners, which ``tests/test_hold.py`` also holds. One period after the release, with phase 1 still held, they are up to 109 mV away at ss_cold while the OTAs come back.
