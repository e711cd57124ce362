Filter equations and capacitor plan
===================================

The switched-capacitor part of the postfilter is the low-Q notch biquad of the thesis "The Design of a Postfilter for a Delta-Sigma Digital-to-Analog Converter" (section 2.1, Fig. 2.2, phased as in Fig. 3.3), followed by the deglitcher of its section 2.2. ``veelay.filter`` computes the capacitor ratios from the thesis's equations, scales them as in its section 2.5, rounds them to whole MIM units, and models the circuit as it is drawn. Every figure of this page is printed by ``python -m veelay.filter`` (``make filter``, which also rewrites the plan).

.. list-table::
   :header-rows: 1

   * - Module
     - Contains
   * - ``equations``
     - Eqs. 2.5 to 2.15 and 2.18 to 2.20, and the closed forms of Eqs. 2.14 and 2.17
   * - ``model``
     - the period-by-period charge model, its response figures and its kT/C noise
   * - ``figures``
     - the response figures of the specification's rows, and the judgement against them
   * - ``plan``
     - the scaling of section 2.5, the choice of unit counts and unit sizes, and the plan file
   * - ``cap_plan.toml``
     - the plan that the schematics and layouts read; generated, never edited

Equations
---------

The peak of the biquad is placed at 20 kHz, its pole at 20 kHz times the square root of 2 and its zero at 224 kHz, with fc = 5.6448 MHz. With CA = CB = C22 = 1 and C1' = 0, ``python -m veelay.filter`` gives the values of the thesis to five digits:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Computed
     - Thesis
   * - Q (Eq. 2.5)
     - 1.01208
     - 1.0121
   * - Mp (Eq. 2.7)
     - 1.24911 dB
     - 1.249 dB
   * - C1''
     - 0.0162773
     - 0.016277
   * - C11 = C12 = C13
     - 0.0317281
     - 0.031728
   * - C14
     - 0.0315962
     - 0.031596
   * - C21/C22 (Eq. 2.20)
     - 0.0393135
     - 0.039313

The scaling for dynamic range (section 2.5.1) multiplies CA and C13 by the peak of OA1's output over that of the filter output (1.47533 at 24.30 kHz against 1.02709), and CB, C12 and C14 by the peak of OA2's output (1.15466 at 20.00 kHz). The scaling for minimum capacitance (section 2.5.2) then divides each group by its smallest member. All ratios agree with the thesis to 0.01 percent except CA. The thesis prints CA = 40.2713, while its own first step gives CA/C11 = 1.4364/0.031728 = 45.27, and the plan uses 45.2727.

Note that the scaling lowers OA2's output level, so the DC gain of the biquad, and of the filter, is -C11/C12 = -0.889 rather than -1.

Circuit of the model
--------------------

Phase 1 is CLK high, when OA2 and the deglitcher take charge. Phase 2 is CLK low, when OA1 takes charge. VIN changes early in phase 1 (8 to 30 ns after CLK rises) and holds through phase 2, so C11 takes the value that C1'' saw in the same period. Every switched capacitor returns to VREF on its left plate and to VCMI on its right plate in its other phase. The OTAs are ideal, and every voltage is counted from VREF or VCMI.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Phase 1 (left, right)
     - Phase 2 (left, right)
     - Branch
   * - CA
     - V1, VG1
     - V1, VG1
     - feedback of OA1
   * - C11
     - VREF, VCMI
     - VIN, VG1
     - inverting
   * - C12
     - VREF, VCMI
     - V2, VG1
     - inverting
   * - CB
     - V2, VG2
     - V2, VG2
     - feedback of OA2
   * - C1''
     - VIN, VG2
     - VIN, VG2
     - unswitched
   * - C13
     - VREF, VG2
     - V1, VCMI
     - non-inverting
   * - C14
     - V2, VG2
     - VREF, VCMI
     - damping
   * - C21
     - VOUT, VG3
     - V2, VCMI
     - samples V2, then across C22
   * - C22
     - VOUT, VG3
     - VOUT, VG3
     - feedback of the deglitcher

Charge is conserved at each virtual ground through each phase, which gives the outputs at the end of the phase as a linear map of those at its start and of the inputs. Two phases make the map of one period, and H(z) follows for each output sampled at the rising edge of CLK. A coupling capacitance from VIN, V1, V2 or VOUT into any virtual ground is an unswitched element of the same map. For ideal values the model equals Eq. 2.14 at V2, and Eq. 2.14 times Eq. 2.17 times z^-1 at VOUT, to 1e-12 (``pytest tests/test_filter.py``).

Each switched capacitor is sampled at the end of each phase, and each sample leaves a charge error of variance kT C. The model places one source of variance kT/C in series with the left plate of each switched capacitor in each phase, and its in-band noise density at VOUT is 2 kT/(C fc) times the sum of the squared magnitudes of the two transfers, integrated from 10 Hz to 22.05 kHz with the sinc squared of the hold. For C11 alone this agrees within 10 percent with the closed form 2 kT/C11 (C11/C12)^2 (2 fB/fc), which takes the transfer flat at its DC value (``pytest tests/test_filter.py``).

Capacitor plan
--------------

Each group of capacitors that meets at one OTA input has one unit, a square ``cap_mim_m3_1``, and every member is a whole number of units. Only ratios within a group set the response, so the group is scaled by a whole factor (its smallest member becomes that many units), and the factor of each group is chosen with the response rather than by rounding each member.

``python -m veelay.filter`` takes the three factors of least total units, from 1 to 12 each, whose rounded counts meet the specification's response rows with these margins:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit of the specification
     - Limit of the plan
   * - passband
     - 0.5 dB
     - 0.25 dB
   * - notch_depth
     - 60 dB
     - 80 dB
   * - notch_freq
     - 217.3 to 230.7 kHz
     - 223.3 to 224.7 kHz

Each OTA's output peak must also stay within 1 percent of the scaled design, because at 0.25 V peak in the outputs already swing over 0.35 to 0.85 V.

The unit sizes come from the in-band kT/C noise at VOUT at 125 C with the capacitors low, held to 38 uVrms, the kT/C share of the noise budget. Every unit has its own bottom plate, so a group of n units of side w takes n (w + 1.48)^2 um2. The sides are those of least drawn area at that noise, and each is rounded up to 0.01 um.

.. list-table::
   :header-rows: 1

   * - Group
     - Factor
     - Unit side (um)
     - Unit, typical (fF)
     - Unit, low (fF)
     - Counts
   * - OA1
     - 8
     - 3.71
     - 29.80
     - 25.23
     - C11 8, C12 9, CA 362
   * - OA2
     - 5
     - 2.38
     - 12.80
     - 10.55
     - C1'' 5, C13 14, C14 11, CB 345
   * - Deglitcher
     - 1
     - 10.96
     - 246.86
     - 215.97
     - C21 1, C22 25

The plan has 780 units and 22.51 pF at the typical corner. Its cascade stays within -0.011 and +0.228 dB of the 1 kHz gain from 10 Hz to 20 kHz, is 117.4 dB down at 224 kHz and has its zero at 224.060 kHz. The kT/C noise at VOUT at 125 C with the capacitors low is 37.9 uVrms: 18.6 from C11, 19.7 from C12, 14.0 from C13, 12.4 from C14 and 18.8 from C21.

The architecture's plan gives the deglitcher a factor of 2 and the biquad groups units near 25 fF (807 units and 24 pF). Its factors meet the same margins, but a factor of 1 for the deglitcher has 27 fewer units. The area-optimal unit of OA2's group is half that of OA1's, because OA2's switched capacitors reach VOUT with a smaller transfer in band.

Studies
-------

``python -m veelay.filter`` prints these cases after the plan.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - ideal cascade at 22.05, 100 and 200 kHz
     - -0.30, -33.23 and -63.09 dB from the 1 kHz gain
   * - C1'' doubled in the plan
     - zero at 158.2 kHz, 52.0 dB at 224 kHz, still above the 30 dB of atten_224k
   * - C1'' removed from the ideal values
     - no zero between 100 and 400 kHz, 52.1 dB at 224 kHz
   * - coupling from VIN into OA2's virtual ground that moves the gain at 200 kHz by 0.2 dB
     - 0.37 fF
   * - coupling from VIN into the deglitcher's virtual ground that does the same
     - 1.02 fF

With C1'' at 64 fF, the plan is three times more sensitive to coupling into OA2's virtual ground than the 1.1 fF of the design review, which assumed a unit near 25 fF. The model reads such coupling from the netlist under test, and the layout check's limit of 0.1 fF into any virtual ground is a quarter of this figure.

Limits of the model
-------------------

The model has ideal OTAs and switches and complete settling in every phase. It does not see the OTA input capacitance, finite gain, charge injection or the VCMI buffer's output impedance, which the transistor-level benches hold to it through model_match.
