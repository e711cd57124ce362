Two-stage Miller OTA
====================

The OTA of the biquad and the deglitcher is a two-stage Miller amplifier. A PMOS LVT input pair with a PMOS tail drives an NMOS mirror load, and an NMOS common-source second stage with a PMOS current-source load drives the output. A ``cap_mim_m3_1`` Miller capacitor in series with a ``res_xhigh_po`` nulling resistor closes the inner loop. A DC current pulled out of IBIAS sets every current through the diode-connected PMOS XM8, which the tail and the second-stage load mirror. The schematic is ``cells/ota.spice``.

It is sized from gm/Id at ss_cold (ss, -40 C, passives high) for a 1.5 pF load in unity gain. The sizing conditions are design targets, not rows of the specification. Settling in the short phase at ss_cold needs at least 23 MHz of loop bandwidth with at least 70 degrees of phase margin (Design review, finding 10). The input-referred flicker noise from 10 Hz to 22.05 kHz must stay below 9 uVrms at ff_hot (ff, 125 C, passives low), which keeps the output noise of OA1 and the deglitcher in budget (Design review, finding 11). The OTA should draw 25 to 30 uA at ss_cold, which is the share taken for each of the three OTAs from the 115 uA that the supply budget gives the OTAs, the VCMI buffer and the bias at ss_cold (veelay architecture, section Budgets). The results against these targets are those of ``signoff run signoff/postfilter.toml`` in section After extraction.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - INP
     - input
     - non-inverting input, common mode near 0.3 V
   * - INN
     - input
     - inverting input
   * - OUT
     - output
     - output, 0.35 to 0.85 V in the filter
   * - IBIAS
     - bias
     - 2 uA drawn out of the pin to VSS
   * - VDD
     - supply
     - 1.2 V
   * - VSS
     - supply
     - ground

IBIAS sits at 0.43 V at ss_cold and 0.85 V at ff_hot, which is 1.2 V less the drain voltage of XM8 in the operating points of ``python3 -m veelay.ota_hand ss_cold`` and ``python3 -m veelay.ota_hand ff_hot``.

Devices
-------

Every transistor is a row of equal fingers with one L. XM5, XM7 and XM8 share the gate IBIAS, the finger width and L, so the ratio 2 : 8 : 20 is set by the finger count. The bulk of every PMOS, the input pair included, is VDD in one n-well. The currents and gm/Id are those of the operating point printed by ``python3 -m veelay.ota_hand ss_cold``.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - Fingers x Wf / L (um)
     - Current (uA)
     - gm/Id (1/V)
   * - XM1, XM2
     - input pair
     - 8 x 12.50 / 2.00 each
     - 3.6 each
     - 20.4
   * - XM3, XM4
     - mirror load, XM3 diode-connected
     - 4 x 5.00 / 2.00 each
     - 3.6 each
     - 24.3
   * - XM5
     - tail
     - 8 x 4.00 / 2.00
     - 7.2
     - 13.1
   * - XM6
     - second stage
     - 12 x 4.00 / 0.35
     - 19.9
     - 26.4
   * - XM7
     - second-stage load
     - 20 x 4.00 / 2.00
     - 19.9
     - 13.4
   * - XM8
     - bias diode
     - 2 x 4.00 / 2.00
     - 2.0
     - 13.3
   * - XC1
     - Miller capacitor, top plate on nz, bottom plate on OUT
     - W 15.00, L 15.00
     -
     -
   * - XR1
     - nulling resistor from n2 to nz
     - W 0.35, L 2.10
     -
     -

The input pair runs in weak inversion (0.036 uA per um at ss_cold), where gm/Id is highest, and its 200 um2 per side keeps its own flicker noise small. Each side is drawn as 8 fingers of 12.5 um so that the pair's row stays compact. The pair adds about 0.41 pF per side at its gates (the Cgg of XM1 and XM2 printed by the same command). The mirror is also in weak inversion, because its gate voltage must stay below the pair's drain at ff_hot. The second stage is a short NMOS in weak inversion for the most gm per current on the smallest gate. The current sources use L = 2 um for their output resistance and for the ratio at the tail's low drain voltage.

The supply current of the bench is 29.0 uA at ss_cold, -40 C and 30.7 uA at ff_hot, 125 C, IBIAS included (idd_ua of ``signoff sim signoff/postfilter.toml ota --corner ss_cold --schematic`` and ``--corner ff_hot``).

Headroom
--------

The voltages of this section are read from the operating points of ``python3 -m veelay.ota_hand ss_cold`` and ``python3 -m veelay.ota_hand ff_hot``. With its inputs at 0.3 V the pair's source sits at 1.025 V at ss_cold, which leaves the tail 0.18 V against a saturation voltage of 0.11 V. At ff_hot the source falls to 0.64 V and the pair keeps 0.23 V across it above the mirror's 0.40 V. The common-mode input range is therefore about 0.16 to 0.36 V over the corners, and the inputs must stay near 0.3 V.

The pair's bulk on VDD costs some headroom through the body effect (0.18 V of source-to-bulk voltage at ss_cold). Tying it to the source would need an n-well of its own, whose capacitance to the substrate then loads the tail, and the tail is in saturation without it.

Compensation
------------

The figures of this section come from ``python3 -m veelay.ota_hand ss_cold``, which runs the bench with probes on every device and on copies of XC1 and XR1, and computes the following from the operating point:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Expression
     - ss_cold
   * - Cc
     - XC1 at the corner
     - 518 fF
   * - Rz
     - XR1 at the corner
     - 17.6 kOhm
   * - gain-bandwidth
     - gm1 / (2 pi Cc)
     - 22.4 MHz
   * - zero
     - 1 / (2 pi Cc (Rz - 1/gm6))
     - 19.6 MHz
   * - output pole
     - gm6 Cc / (2 pi (C1 CL + Cc (C1 + CL)))
     - 46.9 MHz
   * - mirror pole
     - gm3 / (2 pi (Cgg3 + Cgg4)), with its zero at twice the pole
     - 35.1 MHz
   * - pole of Rz
     - 1 / (2 pi Rz C1)
     - 125 MHz
   * - crossing
     - where the product of the above has a magnitude of 1
     - 27.5 MHz
   * - phase margin
     - 180 degrees plus the phase at the crossing
     - 85.0 degrees

C1 is the gate of XM6 alone (72 fF) and CL is the 1.5 pF load. The zero lies just below the gain-bandwidth, so its lead lifts the crossing above gm1 / (2 pi Cc) and covers most of the lag of the output pole and of the mirror pole. The mirror pole is low because the mirror's gate area is set by its flicker noise. Above the zero the loop gain stays near gbw / zero = 1.14 until the poles bring it down, so the crossing moves with every error in the poles. The bench measures a crossing of 29.1 MHz and a phase margin of 78.4 degrees, so the closed-form figures put the crossing 6 percent low and the margin 7 degrees high.

Rz is 15.3 kOhm at tt, 17.6 kOhm at ss_cold and 13.0 kOhm at ff_hot, and Cc is 459, 518 and 403 fF (``python3 -m veelay.ota_hand tt`` and ``ff_hot``). The zero therefore moves from 19.6 MHz at ss_cold to 38.6 MHz at ff_hot, while the lower gm/Id at 125 C brings the output pole down to 31.9 MHz, so the phase margin is lowest at ff_hot.

Noise
-----

The input-referred flicker noise is the pair's own noise plus that of the mirror scaled by (gm3/gm1) squared. At ff_hot gm3/gm1 is 1.14 (gm3 and gm_pair printed by ``python3 -m veelay.ota_hand ff_hot``), so the mirror's gate noise reaches the input almost unscaled, and its gate area of 40 um2 against the pair's 200 um2 makes it the larger part. A larger mirror lowers its noise but also its pole, which at ss_cold already lies near the crossing.

The bench integrates the input-referred noise from 10 Hz to 22.05 kHz and subtracts the white floor taken at 500 kHz to leave the 1/f part. At ff_hot, 125 C it gives 9.53 uVrms in all and 7.14 uVrms of flicker noise on the schematic (noise_uvrms and flicker_uvrms of ``signoff sim signoff/postfilter.toml ota --corner ff_hot --schematic``).

Slew rate
---------

The rising output is limited by the current left to XM7 once the tail current flows in Cc, (I7 - I5) / CL = 8.5 V/us at ss_cold, against I5 / Cc = 13.8 V/us for the first stage (from the currents and Cc printed by ``python3 -m veelay.ota_hand ss_cold``, which prints the lesser of the two as slew). The falling output is pulled down by XM6, which can sink far more than XM7 sources, and in the bench at ss_cold it drops faster than I5 / Cc at first and then settles slowly. The rising edge still speeds up across its 20 to 80 percent window, and its slope reads 12 percent below (I7 - I5) / CL on the schematic at ss_cold, -40 C (7.49 V/us from ``signoff sim signoff/postfilter.toml ota --corner ss_cold --schematic``) and 18 percent below on the extracted OTA (6.92 V/us from ``signoff run signoff/postfilter.toml``). Eq. 3.41 of "The Design of a Postfilter for a Delta-Sigma Digital-to-Analog Converter", section 3.2.3, asks for 1.385 V/us with fB = 22.05 kHz.

Testbench
---------

The ota bench of signoff is the command ``python -m veelay.ota_bench``, which signoff runs on the extracted OTA once for each corner at -40 and 125 C. IBIAS follows the switched-capacitor reference of ``veelay.bias_law``: the nominal 2 uA of ``veelay/ota_sizes.toml`` at tt, 27 C is scaled by the MIM capacitance of the corner's passives and by absolute temperature. ngspice holds the body of ``res_xhigh_po`` at one value over temperature, so the body length of every ``res_xhigh_po`` in the netlist (Rz) is multiplied by the factor that the kit's declared tc1 and tc2 give at the run's temperature. The command then makes two sets of runs in its own folder under SIGNOFF_DIR, one ngspice run at a time. It exits non-zero when a variable of signoff is missing or garbled, when the resistor and capacitor corners differ, when the netlist holds no subcircuit ota or no ``res_xhigh_po``, and when an ngspice run fails or leaves out a figure.

The first run is ``benches/ota.sp`` with the models of signoff and the scaled OTA, its ``.param ibias`` line set to the current of the bias law. The deck loads OUT with 1.5 pF and closes the loop from OUT to INN through a 0.3 V source, so that the inputs sit at 0.3 V while OUT sits at 0.6 V. A 1 GOhm resistor and a 1 F capacitor open this loop for ``.ac`` and ``.noise`` above a fraction of a hertz, and are shorted by ``alter`` for the step. Its phase margin is taken with INP driven and INN held, which is not where the filter's loops close, so it is printed as ol_pm_deg and no row reads it.

The other runs are those of ``evaluate_point`` in ``veelay.ota_sizing``, which places the OTA in each of the filter's three loops (OA1, OA2 and the deglitcher) in the phase where it settles, with the capacitors of the capacitor plan, the transmission gates and the NMOS virtual-ground switches. The settling time is read from a transient in which the switches of the settling phase close 2 ns after those of the earlier phase open, and the crossing and the margins from Tian's probe at the inverting input where the loop closes. Magic numbers the extracted devices afresh, so one finger each of XM1, XM2 and XM5 is given its schematic name before the open-loop run of ``evaluate_point`` reads their operating point. The bench prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - Measured as
   * - dc_gain_db
     - deck
     - open-loop gain at 10 Hz
   * - ugbw_mhz
     - deck
     - frequency where the open-loop gain falls through 0 dB
   * - ol_pm_deg
     - deck
     - 180 degrees plus the open-loop phase there
   * - slew_rise, slew_fall
     - deck
     - slopes between 20 and 80 percent of the rising and the falling edge of a 0.2 V unity-gain step (INP from 0.2 to 0.4 V and back)
   * - slew_v_per_us
     - deck
     - the lesser of slew_rise and slew_fall, which is the rising slope at every point. The falling edge slews only in part, so its slope is not a slew rate.
   * - idd_ua
     - deck
     - supply current at the operating point, IBIAS included
   * - noise_uvrms, flicker_uvrms
     - deck
     - input-referred noise from 10 Hz to 22.05 kHz, in all and less the white floor
   * - settle_ns, oa2_settle_ns, deglitcher_settle_ns
     - loops
     - time from the closing of the switches until the output stays within 0.05 percent of its step, for OA1, OA2 and the deglitcher
   * - crossing_mhz, oa2_crossing_mhz, deglitcher_crossing_mhz
     - loops
     - frequency where the loop gain first falls through 1
   * - pm_deg, oa2_pm_deg, deglitcher_pm_deg
     - loops
     - 180 degrees plus the phase of the loop gain there
   * - gm_db, oa2_gm_db, deglitcher_gm_db
     - loops
     - gain margin where the phase of the loop gain first reaches -180 degrees above the crossing, 60 dB where it never does
   * - ibias_ua
     - bias law
     - IBIAS of the run
   * - resistor_factor
     - kit
     - body length of ``res_xhigh_po`` in the runs over the drawn one

The project rows ota_settle, ota2_settle and deglitcher_settle hold each settling time to 77.7 ns, which is 45 percent of the 5.6448 MHz period less 2 ns of non-overlap, and ota_pm, ota2_pm and deglitcher_pm hold each loop to a phase margin of at least 70 degrees. The stretch rows ota_gain, ota_ugbw and ota_slew read dc_gain_db, ugbw_mhz and slew_v_per_us of the deck.

The bench runs alone with ``signoff sim signoff/postfilter.toml ota --corner CORNER``, on the schematic with ``--schematic``. One corner took 25 to 28 s with its two temperatures run side by side (``signoff sim signoff/postfilter.toml ota --corner ss_cold``, ``--corner ff_hot`` and ``--corner tt``). The step spans the whole common-mode input range, and its rising edge slews because its linear slope (0.2 V times 2 pi times the crossing, 36.6 V/us) is about five times the slew rate of 7.49 V/us at ss_cold, -40 C on the schematic with IBIAS = 2 uA (section Results).

Results
-------

The results below are from ``signoff sim signoff/postfilter.toml ota --corner CORNER --schematic`` for CORNER tt, ss_cold and ff_hot, each of which runs its corner at -40 and 125 C, on the schematic with IBIAS = 2 uA.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - dc_gain_db
     - ugbw_mhz
     - pm_deg
     - slew_v_per_us
     - idd_ua
     - flicker_uvrms
   * - tt
     - -40
     - 67.4
     - 28.2
     - 72.2
     - 7.55
     - 29.3
     - 6.21
   * - tt
     - 125
     - 65.2
     - 18.9
     - 61.4
     - 7.42
     - 30.4
     - 7.15
   * - ss_cold
     - -40
     - 67.5
     - 29.1
     - 78.4
     - 7.49
     - 29.0
     - 6.25
   * - ss_cold
     - 125
     - 66.4
     - 19.0
     - 69.1
     - 7.25
     - 30.3
     - 7.16
   * - ff_hot
     - -40
     - 67.2
     - 27.6
     - 64.1
     - 7.63
     - 29.5
     - 6.19
   * - ff_hot
     - 125
     - 63.0
     - 19.4
     - 52.9
     - 7.65
     - 30.7
     - 7.14

On the schematic the sizing conditions hold at ss_cold (29.1 MHz and 78.4 degrees at -40 C) and ff_hot (7.14 uVrms at 125 C). The stretch gain of 60 dB and slew of 1.385 V/us hold at all six points. The stretch bandwidth of 28.224 MHz holds only at ss_cold, -40 C, and is missed at the other five points.

After extraction
----------------

The results below are from ``signoff run signoff/postfilter.toml``, whose ota bench runs the same deck on the OTA extracted by Magic (device areas and wiring capacitance, no wiring resistance) at the same six points with IBIAS = 2 uA.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - dc_gain_db
     - ugbw_mhz
     - pm_deg
     - slew_v_per_us
     - idd_ua
     - flicker_uvrms
   * - tt
     - -40
     - 67.4
     - 24.6
     - 71.0
     - 7.15
     - 29.3
     - 6.21
   * - tt
     - 125
     - 65.2
     - 16.9
     - 59.7
     - 6.88
     - 30.4
     - 7.16
   * - ss_cold
     - -40
     - 67.5
     - 24.7
     - 77.8
     - 6.92
     - 28.8
     - 6.25
   * - ss_cold
     - 125
     - 66.4
     - 16.7
     - 67.0
     - 6.64
     - 30.1
     - 7.17
   * - ff_hot
     - -40
     - 67.2
     - 24.5
     - 63.1
     - 7.36
     - 29.7
     - 6.19
   * - ff_hot
     - 125
     - 63.1
     - 17.4
     - 51.9
     - 7.18
     - 30.9
     - 7.15

On the extracted OTA the sizing conditions hold. At ss_cold, -40 C the loop bandwidth in unity gain is 24.7 MHz against at least 23 MHz, the phase margin is 77.8 degrees against at least 70, and the supply current is 28.8 uA. The flicker noise at ff_hot is 7.15 uVrms at 125 C and 6.19 uVrms at -40 C, against at most 9 uVrms. The stretch gain of 60 dB (63.1 dB at worst) and slew of 1.385 V/us (6.64 V/us at worst) hold at all six points. The stretch bandwidth of 28.224 MHz is missed at all six points (24.5 to 24.7 MHz at -40 C, 16.7 to 17.4 MHz at 125 C).

XR1 was first drawn with L = 1.85 um (15.4 kOhm at ss_cold) and the same 15 x 15 um Cc. The same command then gave only 22.1 MHz with 77 degrees at ss_cold, -40 C on the extracted OTA, so L was raised to 2.1 um after extraction. The larger Rz moves the zero to 19.6 MHz, just below the gain-bandwidth of 22.4 MHz, which takes the extracted bandwidth there to 24.7 MHz with 77.8 degrees. With L = 2.4 um (20.1 kOhm) the zero sits at 16.9 MHz and the extracted OTA gives 28.6 MHz with 75.3 degrees at the same point (``python3 -m veelay.ota_hand ss_cold`` and ``signoff sim signoff/postfilter.toml ota --corner ss_cold``, with XR1 drawn and simulated at L = 2.4 um). L = 2.1 um was chosen over 2.4 um because the zero then sits nearer the gain-bandwidth.

Closed-form check
-----------------

``tests/test_ota_hand.py`` runs the bench with ngspice at tt (27 C), ss_cold (-40 C) and ff_hot (125 C), and compares its ugbw_mhz with the crossing of the closed-form loop of section Compensation. That loop takes gm1 as the mean gm of XM1 and XM2, Cc and Rz from the copies of XC1 and XR1 at the corner, and its poles from the .op. The two must agree within 12 percent at every one of the three corners. The figures below are printed by ``python3 -m veelay.ota_hand CORNER``.

.. list-table::
   :header-rows: 1

   * - Corner
     - gm1 / (2 pi Cc) (MHz)
     - Crossing (MHz)
     - ugbw_mhz
     - ugbw_mhz / crossing
     - ugbw_mhz / (gm1 / (2 pi Cc))
   * - tt
     - 23.42
     - 23.17
     - 23.05
     - 0.995
     - 0.984
   * - ss_cold
     - 22.42
     - 27.49
     - 29.13
     - 1.060
     - 1.300
   * - ff_hot
     - 24.21
     - 20.12
     - 19.42
     - 0.965
     - 0.802

The bench's crossing is 30 percent above gm1 / (2 pi Cc) at ss_cold, where the zero lies below gm1 / (2 pi Cc) and lifts the crossing, and 20 percent below it at ff_hot, where the output and mirror poles pull the crossing down. The test therefore uses the crossing of the whole loop. It also checks that half or twice the Cc in the closed form fails the comparison at each corner. Half the Cc moves the crossing least, to 35.11 MHz at ss_cold (0.830 of the bench's figure), because above the zero the loop gain is near gm1 (Rz - 1/gm6) and does not depend on Cc. The tolerance is held below that 17 percent for this reason.

Limits of this sizing
---------------------

With the fixed IBIAS of the bench the extracted phase margin of ``signoff run signoff/postfilter.toml`` falls to 59.7 degrees at tt and 51.9 degrees at ff_hot, both at 125 C. Three effects add up at ff_hot, as ``python3 -m veelay.ota_hand ff_hot`` and ``ss_cold`` show. Cc is 22 percent lower than at ss_cold (403 against 518 fF), gm/Id of XM6 is lower at 125 C (17.8 against 26.4), and Rz is 26 percent lower (13.0 against 17.6 kOhm), which moves the zero up. A bias whose gm follows 1/R, as the bias cell's will, keeps Rz gm6 nearly constant and recovers part of this, and the optimiser over the corners is expected to settle it with the real bias and load.

The schematic has no drain and source areas, so its junction capacitances are absent. Extraction adds them and the wiring, which takes 10 to 15 percent off the bandwidth at every point while it lowers the phase margin by no more than 2.1 degrees (the tables of sections Results and After extraction). The schematic results therefore overstate the bandwidth, and the extracted 24.7 MHz at ss_cold, -40 C is only 7 percent over the 23 MHz it must give.
