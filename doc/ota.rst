Two-stage Miller OTAs
=====================

The OTAs of the biquad and the deglitcher are two-stage Miller amplifiers. A PMOS LVT input pair with a PMOS tail drives an NMOS mirror load, and an NMOS common-source second stage with a PMOS current-source load drives the output. A ``cap_mim_m3_1`` Miller capacitor in series with a ``res_xhigh_po`` nulling resistor closes the inner loop. A DC current pulled out of IBIAS sets every current through the diode-connected PMOS XM8, which the tail and the second-stage load mirror.

There are three designs of this circuit, one for each OTA of the filter: ``ota`` for OA1, ``ota2`` for OA2 and ``ota_deglitcher`` for the deglitcher, whose OTA also drives VOUT's 2 pF and 100 kOhm. OA2 has its own design because its flicker noise reaches the output with a low-frequency gain near zero, so its mirror can be small and fast. Each is sized by ``python -m veelay.ota_sizing`` in its own loop of the filter and written to ``veelay/ota_sizes.toml``, from which ``veelay.blocks.ota`` draws each layout and writes each schematic (``cells/ota.spice``, ``cells/ota2.spice`` and ``cells/ota_deglitcher.spice``, by ``make ota-schematic``).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - INP
     - input
     - non-inverting input, on the quiet copy of VCMI (0.3 V)
   * - INN
     - input
     - inverting input, the loop's virtual ground
   * - OUT
     - output
     - output, 0.35 to 0.85 V in the filter
   * - IBIAS
     - bias
     - current drawn out of the pin to VSS, from the bias law below
   * - HOLD
     - input
     - 1.2 V CMOS, high holds the second stage off (section Hold input)
   * - VDD
     - supply
     - 1.2 V
   * - VSS
     - supply
     - ground

Bias
----

Each OTA takes its IBIAS from one reference through a mirror of its own ratio. The reference is a voltage with a temperature coefficient (a weighted sum of a PTAT and a CTAT term) across a MIM capacitor switched at fc, so its current follows the MIM capacitance of the corner. ``veelay.bias_law`` gives it as

    IBIAS = I0 x C / C_nom x (1 + a x (T - 27 C))

where C / C_nom is the area capacitance of ``cap_mim_m3_1`` at the passive corner over its nominal value (2.23 and 1.78 against 2.00 fF/um2) and I0 is the current of each design at tt, 27 C. The coefficient a and the three currents I0 are fitted by ``python -m veelay.bias_law --write`` to the least-current table and the mismatch below, and are kept in ``veelay/bias_law.toml``. The sizing's ``--check``, ``python -m veelay.ota_loops`` and ``python -m veelay.ota_check`` run each committed design at the law's I0. The ota benches of the sign-off take IBIAS from the extracted bias cell instead, which follows C_mim x T (doc/bias.rst). The sizes file keeps the ibias_ua with which its search ran, under the first law.

.. list-table::
   :header-rows: 1

   * - Design
     - I0 (uA)
     - Set by
     - Three sigma of the bias current (%)
   * - ``ota``
     - 4.886
     - ff_hot, the current that holds 70 degrees
     - 8.1
   * - ``ota2``
     - 4.498
     - ff_hot, the current that holds 70 degrees
     - 8.4
   * - ``ota_deglitcher``
     - 3.733
     - tt, -40 C, the most current that keeps its rows
     - 9.1

The coefficient is a = 1.0e-3 per K. At ss_cold, for example, ``ota`` gets 4.886 x 1.115 x (1 - 67 x 1.0e-3) = 5.08 uA, which the mismatch run below also uses as its reference.

The fit raises the least current of each point by the design's three sigma, I / (1 - 3 sigma), and takes for each design the I0 that meets every point under the law. The rows come before the need. Where the need of a design at one point asks for more than the most current that keeps its rows at another (the most current of the least-current table, reduced by three sigma), the design gets that most current and the point is left short. The fit tries a from -4e-3 to 4e-3 per K in steps of 1e-4 and keeps the a that leaves the fewest points short, then the least peak supply over the ten points. The mismatch run takes its currents from the law, so the two were repeated until I0 moved by less than 0.1 percent. The same fit is made for a reference across ``res_xhigh_po`` with the kit's coefficient, whose current follows 1 / R, and for the first law (IBIAS proportional to C times absolute temperature). With ``python -m veelay.bias_law --write`` on the committed tables, the three OTAs draw at most 414.1 uA under this law (at ff, 125 C, passives high) with one point short, 384.3 uA under the resistor reference (at ff_hot) with two points short, and 535.6 uA under the first law with one point short. The reference that follows the MIM capacitance is kept, because it leaves fewer points short. The point it leaves short is the deglitcher at ss_cold, which gets 3.88 uA against the 4.67 uA that would settle it within 69.9 ns with three sigma, because more current at -40 C takes its margin at tt, -40 C below 70 degrees. Each OTA's supply at a point is IBIAS times the ratio of supply to IBIAS of the least-current table there.

The need and the law's IBIAS of each design at every point, and the supply of the three OTAs under the law and under the first law with the sizes file's currents (3.9, 3.6 and 3.7 uA at tt, 27 C), all from the same command:

.. list-table::
   :header-rows: 1

   * - Point
     - ota need / law (uA)
     - ota2 need / law (uA)
     - ota_deglitcher need / law (uA)
     - Supply, law (uA)
     - Supply, first law (uA)
   * - tt_m40
     - 2.10 / 4.56
     - 2.44 / 4.20
     - 1.81 / 3.48
     - 303.2
     - 217.1
   * - tt_125
     - 3.45 / 5.36
     - 3.10 / 4.94
     - 2.94 / 4.10
     - 366.6
     - 380.9
   * - ss_cold
     - 4.27 / 5.08
     - 3.93 / 4.68
     - 4.67 / 3.88
     - 331.5
     - 237.3
   * - ss_125_high
     - 3.16 / 5.98
     - 3.02 / 5.51
     - 2.43 / 4.57
     - 405.2
     - 421.0
   * - ff_m40_low
     - 2.00 / 4.06
     - 2.12 / 3.74
     - 1.87 / 3.10
     - 272.6
     - 195.2
   * - ff_hot
     - 4.77 / 4.77
     - 4.40 / 4.40
     - 3.40 / 3.65
     - 330.2
     - 343.0
   * - ss_m40_low
     - 2.20 / 4.06
     - 2.79 / 3.74
     - 1.89 / 3.10
     - 266.4
     - 190.8
   * - ss_125_low
     - 3.34 / 4.77
     - 2.88 / 4.40
     - 3.52 / 3.65
     - 323.0
     - 335.5
   * - ff_m40_high
     - 4.07 / 5.08
     - 3.56 / 4.68
     - 3.70 / 3.88
     - 339.8
     - 243.3
   * - ff_125_high
     - 3.09 / 5.98
     - 3.38 / 5.51
     - 2.49 / 4.57
     - 414.1
     - 430.3

Under the first law the OTAs draw 237.3 uA at ss_cold by this table's ratios, against 238 uA in the sign-off run of the first law, which checks the supply ratios. The law gives every design its need at every point but the deglitcher's at ss_cold, and the three OTAs draw up to 414.1 uA, more than twice their 200 uA share of the supply budget and more than the whole specification's 400 uA. The causes are given under Least current. The misses row ``bias_law:ota_supply`` of signoff/pending carries the figure, and ``tests/test_bias_law.py`` holds the share as an expected failure.

Bias mismatch
-------------

In the chip, IBIAS is sunk by an output device of the bias cell, an NMOS mirror of ``nfet_01v8_lvt`` whose reference diode is shared by the three OTAs. The current that reaches the tail and the second stage therefore carries the mismatch of two mirrors: the bias cell's diode (XMN1) against the OTA's output device (XMN2), and the OTA's diode XM8 against XM5 and XM7. The bias cell is not drawn yet, and its pair is taken as 4 fingers of 2 um by 8 um for the diode and for each output device alike (W = 8 um, L = 8 um, ``BIAS_PAIR`` in ``veelay.bias_mismatch``). The long device keeps the output resistance high, and W/L of 1 keeps gm/I low, so the pair's share of the mismatch stays below that of XM8.

``python -m veelay.bias_mismatch`` places copies of this chain in one ngspice deck for each design and point. Each copy has its own reference current into XMN1 and its own XMN2, XM8, XM5 and XM7, whose model, W, L, nf, ad, as, pd and ps are those that ``veelay.blocks.ota.schematic`` writes for the design. The drain of XM5 is held at 0.9 V (VCMI plus the pair's |VGS|) and that of XM7 at VREF (0.6 V), and the currents of both sources are read at the operating point. The reference is the current of ``veelay.bias_law`` at the point. The deck's model lines are those of ``veelay.spice.header`` with a mismatch seed, which sets MC_MM_SWITCH to 1 and writes the seed as ``.options seed``, so every instance draws its own threshold shift by AGAUSS and the same seed gives the same draws. Note that ngspice 45 does not seed these draws from a ``rndseed`` set in ``.spiceinit``. A second deck with one copy and MC_MM_SWITCH at 0 gives the nominal currents and the gm/I of every device. ``--samples`` sets the copies of a deck (200 by default), ``--seed`` the seed (1 by default), and ``--write`` writes the figures to ``veelay/bias_mismatch.toml``. ``--workers N`` runs N decks side by side, and names of designs after the command run those alone.

The figures below were written by ``python -m veelay.bias_mismatch --workers 2 --write``, with 200 copies a deck and seed 1, at the currents of the committed law. Sigma is the standard deviation of the copies in percent of the nominal current. The mean of the copies lies within 0.15 percent of the nominal current in every case, and 200 copies leave about 5 percent of uncertainty on each sigma.

.. list-table::
   :header-rows: 1

   * - Design
     - Point
     - IBIAS (uA)
     - Tail (uA)
     - Tail sigma (%)
     - Tail 3 sigma (%)
     - OUT (uA)
     - OUT sigma (%)
     - OUT 3 sigma (%)
   * - ``ota``
     - ss_cold
     - 5.08
     - 23.52
     - 2.70
     - 8.11
     - 93.33
     - 2.46
     - 7.38
   * - ``ota``
     - ff_hot
     - 4.78
     - 22.70
     - 1.66
     - 4.99
     - 92.40
     - 1.58
     - 4.75
   * - ``ota2``
     - ss_cold
     - 4.68
     - 21.69
     - 2.81
     - 8.42
     - 76.95
     - 2.56
     - 7.67
   * - ``ota2``
     - ff_hot
     - 4.40
     - 21.03
     - 1.74
     - 5.21
     - 76.31
     - 1.65
     - 4.95
   * - ``ota_deglitcher``
     - ss_cold
     - 3.88
     - 18.05
     - 3.04
     - 9.13
     - 82.83
     - 2.74
     - 8.23
   * - ``ota_deglitcher``
     - ff_hot
     - 3.65
     - 17.68
     - 1.90
     - 5.71
     - 82.45
     - 1.78
     - 5.33

The 3-sigma tail current of every design is 8.1 to 9.1 percent at ss_cold and 5.0 to 5.7 percent at ff_hot, where the mirror runs at a lower gm/I. XM8 (2 fingers, 16 um2) gives most of it, because the kit's threshold constant of ``pfet_01v8_lvt`` is twice that of ``nfet_01v8_lvt``. For a design over 5 percent the command runs two alternatives at both points, without any change to the sizes file. In the first, XM8 has as many fingers as the tail (10), and IBIAS and the fingers of the bias cell's output device are raised five times with it, so every current of the OTA stays. In the second, the bias cell's pair is 4 fingers of 4 um by 16 um (``LARGE_PAIR``), four times the area at the same W/L.

.. list-table::
   :header-rows: 1

   * - Design
     - Point
     - Alternative
     - IBIAS (uA)
     - Tail sigma (%)
     - Tail 3 sigma (%)
     - OUT sigma (%)
     - OUT 3 sigma (%)
   * - ``ota``
     - ss_cold
     - XM8 of 10 fingers
     - 25.41
     - 1.66
     - 4.97
     - 1.31
     - 3.94
   * - ``ota``
     - ss_cold
     - pair of W=16 L=16
     - 5.08
     - 2.61
     - 7.84
     - 2.36
     - 7.08
   * - ``ota``
     - ff_hot
     - XM8 of 10 fingers
     - 23.87
     - 1.03
     - 3.09
     - 0.87
     - 2.61
   * - ``ota``
     - ff_hot
     - pair of W=16 L=16
     - 4.78
     - 1.59
     - 4.76
     - 1.50
     - 4.49
   * - ``ota2``
     - ss_cold
     - XM8 of 10 fingers
     - 23.40
     - 1.72
     - 5.16
     - 1.38
     - 4.13
   * - ``ota2``
     - ss_cold
     - pair of W=16 L=16
     - 4.68
     - 2.71
     - 8.14
     - 2.45
     - 7.36
   * - ``ota2``
     - ff_hot
     - XM8 of 10 fingers
     - 21.98
     - 1.08
     - 3.23
     - 0.91
     - 2.73
   * - ``ota2``
     - ff_hot
     - pair of W=16 L=16
     - 4.40
     - 1.66
     - 4.97
     - 1.56
     - 4.67
   * - ``ota_deglitcher``
     - ss_cold
     - XM8 of 10 fingers
     - 19.42
     - 1.86
     - 5.59
     - 1.46
     - 4.37
   * - ``ota_deglitcher``
     - ss_cold
     - pair of W=16 L=16
     - 3.88
     - 2.94
     - 8.82
     - 2.63
     - 7.90
   * - ``ota_deglitcher``
     - ff_hot
     - XM8 of 10 fingers
     - 18.24
     - 1.18
     - 3.54
     - 0.97
     - 2.91
   * - ``ota_deglitcher``
     - ff_hot
     - pair of W=16 L=16
     - 3.65
     - 1.82
     - 5.45
     - 1.68
     - 5.03

The larger XM8 takes the tail's 3 sigma to 5.0 to 5.6 percent at ss_cold and 3.1 to 3.5 percent at ff_hot, at the cost of five times the IBIAS in every OTA (20.3 uA more at ss_cold and 19.1 uA more at ff_hot for ``ota``), which is more than the three sigma it saves. The larger pair takes less than 5 percent off each sigma (2.70 to 2.61 percent for the tail of ``ota`` at ss_cold), because the pair's share is small. The law therefore keeps the committed devices and raises each least current by its design's three sigma.

The Pelgrom estimate is the second method. Each threshold sigma is the kit's sw_mm_vth0 of the model (``models_global.spice``) over sqrt(W L), and the sigma of a branch current is the gm/I of its device times the root sum of squares of the sigmas of XM8, of that device and of the bias cell's pair, the pair's taken to the gate of XM8 by the ratio of the gm/I of XMN2 to that of XM8. The threshold sigmas are 2.72 mV for XM8, 1.22 mV for XM5 and 0.68 mV for each device of the pair. Over every design, point and branch the copies give 0.80 to 0.89 times the estimate. The estimate runs high because the gate of a ``pfet_01v8_lvt`` diode of XM8's size moves by only about 0.8 of a delvto shift, while that of an ``nfet_01v8_lvt`` diode moves by all of it, as an alter of delvto on one device of a nominal deck showed (a scratch run, not kept). The command fails when the two differ by more than a factor of 2 for any design, point or branch.

Least current
-------------

``python -m veelay.ota_current --workers 7 --write`` finds, for each design in its own loop as the sizing runs it (the extracted OTA, the capacitor plan's MIM units, the switch schematics and the resistor's coefficient), the least IBIAS that settles within 69.9 ns, 10 percent under the short phase. It runs at the six points of the OTA rows and at the four crossings of ss and ff with passives low and high at -40 and 125 C, and writes ``veelay/ota_current.toml``, which the law reads. The search starts at half the law's current, halves it while the loop still settles, then climbs by 10 percent a step until it settles and bisects the last step to 1 percent. The climb matters because settling is not monotonic in the current. Runs of the deglitcher's decks at ss_cold settle within 69.9 ns at 4.25 and 5.14 uA but not at 4.18 or 6.43 uA, and do not settle in the run at 9.64 uA. The same search, on the loop gain, gives the least current above it that holds 70 degrees of phase margin (held where the settling current already does, none where no current does), and at the points of the rows a climb from there gives the most current up to which the loop still settles within 77.7 ns and keeps the margin it had. Each OTA's supply is read at its least current. The run took 14 minutes on 7 cores of this machine.

The least current with its settling time, the current that holds the margin and the most current of each design, and the supply of the three at their least currents:

.. list-table::
   :header-rows: 1

   * - Point
     - ota least / pm / most (uA)
     - ota2 least / pm / most (uA)
     - ota_deglitcher least / pm / most (uA)
     - Supply at least (uA)
   * - tt_m40 (tt, -40 C, nom)
     - 1.93 (68.8 ns) / held / 5.94
     - 2.23 (69.6 ns) / held / above 3x
     - 1.64 (69.6 ns) / held / 3.80
     - 143.2
   * - tt_125 (tt, 125 C, nom)
     - 2.83 (62.2 ns) / 3.17 / above 3x
     - 2.58 (69.4 ns) / 2.84 / above 3x
     - 2.67 (69.8 ns) / 4.65 / 7.90
     - 207.4
   * - ss_cold (ss, -40 C, high)
     - 3.93 (69.8 ns) / held / 5.51
     - 3.60 (69.9 ns) / held / 6.54
     - 4.25 (69.8 ns) / none / 5.96
     - 289.5
   * - ss_125_high (ss, 125 C, high)
     - 2.91 (69.6 ns) / held / above 3x
     - 2.76 (69.8 ns) / held / above 3x
     - 2.21 (69.6 ns) / 2.91 / 7.41
     - 198.6
   * - ff_m40_low (ff, -40 C, low)
     - 1.83 (69.7 ns) / held / above 3x
     - 1.94 (69.7 ns) / held / above 3x
     - 1.70 (69.4 ns) / 2.69 / 3.80
     - 137.3
   * - ff_hot (ff, 125 C, low)
     - 3.01 (69.6 ns) / 4.39 / above 3x
     - 2.51 (69.7 ns) / 4.03 / above 3x
     - 3.09 (69.8 ns) / 67.21 / above 3x
     - 224.8
   * - ss_m40_low (ss, -40 C, low)
     - 2.02 (69.9 ns) / held
     - 2.55 (69.7 ns) / held
     - 1.72 (63.4 ns) / 2.56
     - 152.8
   * - ss_125_low (ss, 125 C, low)
     - 3.07 (69.8 ns) / 4.94
     - 2.64 (66.2 ns) / 4.32
     - 3.20 (69.7 ns) / none
     - 227.3
   * - ff_m40_high (ff, -40 C, high)
     - 3.74 (69.7 ns) / held
     - 3.26 (69.9 ns) / held
     - 3.37 (69.8 ns) / none
     - 260.0
   * - ff_125_high (ff, 125 C, high)
     - 2.84 (69.7 ns) / held
     - 3.09 (69.8 ns) / held
     - 2.26 (69.8 ns) / 2.61
     - 210.5

Settling sets the need at ss_cold and at ff, -40 C with passives high, where Rz is highest (1.18 times its nominal body by the coefficient, and the high corner). There the zero of Cc and Rz sits well above the output pole, OA1 and OA2 have 98 and 102 degrees of margin, and under the first law OA1's step ends in a slow tail of about 10 ns time constant. With Rz halved in the same decks, OA1 settles at ss_cold in 54.2 ns instead of 74.2 ns at the first law's 3.38 uA, with 81.2 degrees of margin (a run of the decks of ``python -m veelay.ota_loops --design ota --point ss_cold`` with the body length of XR1 scaled). Wider switches do not help. With the width of every transmission gate and NMOS switch of the loop scaled by 1.5 and 2, OA1 settles at ss_cold in 73.60 and 73.03 ns against 74.20 ns, and the gate charge that the clocks must drive grows in proportion, so the switches are left as they are.

The margin sets the need at hot with passives low or nominal, where Rz is lowest. OA1 needs 4.39 uA at ff_hot and 4.94 uA at ss, 125 C with passives low to hold 70 degrees, against 3.01 and 3.07 uA to settle, and the margin falls under 70 degrees with less current. The margin therefore moves with IBIAS. It also falls with too much current at cold, where the tail leaves saturation: OA1 keeps its rows at ss_cold only up to 5.51 uA. The deglitcher holds 70 degrees at ff_hot only from 67 uA, and at ss_cold and at the cold crossing with passives high at no current, so its margin is left to the sizing and its row stands on signoff/pending.

As a second method, ``tests/test_ota_current.py`` runs OA2 at ss_cold at the table's current, which settles within 0.05 ns of the table's time, and at 0.9 times it, which does not settle within 69.9 ns.

Loops
-----

``veelay.ota_loops`` places the OTA in each of the filter's loops in the phase in which it settles, with the capacitors of the capacitor plan (``veelay/filter/cap_plan.toml``) as MIM units, the transmission gate of ``cells/tgate.spice`` on every signal plate and an NMOS switch of 5/0.35 um with half-size dummies on every virtual-ground plate. VREF is 0.6 V behind 100 Ohm, the switched VCMI is 0.3 V behind 300 Ohm, and INP sits on a quiet 0.3 V. A 10 GOhm path through a 0.3 V source from OUT to the virtual ground sets the operating point and does not act within a run.

.. list-table::
   :header-rows: 1

   * - Loop
     - Feedback
     - Switched in
     - Load
   * - OA1 (phase 2)
     - CA
     - C11 from VIN and C12 from V2, each reset to VREF and VCMI in the phase before
     - C13 sampling V1 against VCMI
   * - OA2 (phase 1)
     - CB, with C14 from V2
     - C13, which has sampled V1, from VREF; C1'' from VIN unswitched, VIN changing 8 ns into the phase
     - C12 and C21 through their switches, taken in the settling phase, which is harder than the phase in which they load V2
   * - Deglitcher (phase 1)
     - C22
     - C21, which has sampled V2 against VCMI
     - 2 pF to VSS and 100 kOhm to VREF

The signals are 0.25 V from VREF and step so that their charges add in the output. The settling time is counted from the closing of the switches (2 ns after those of the earlier phase open) until the output stays within 0.05 percent of its step to the end of a 260 ns phase, and it is the slower of a step up and a step down, because the switches inject charge of one sign whichever way the signal goes. A run whose output still moves by more than the band in its last 10 ns fails. The loop gain is read by Tian's probe at the inverting input, where each loop closes: a 0 V source between the virtual ground and INN with 1 V of AC in a first run, and 1 A of AC into INN in a second. The crossover and the phase margin are taken where the loop gain first falls through 1, and the gain margin where its phase first reaches -180 degrees above that.

The open loop of the OTA runs at output levels of 0.35, 0.6 and 0.85 V, with the deglitcher's 100 kOhm to VREF for ``ota_deglitcher`` and without it for the others. It gives the DC gain (the least of the levels), the supply current and the input-referred flicker noise from 10 Hz to 22.05 kHz at 0.6 V, and the margin of the tail and of the pair above saturation at VCMI (headroom). The open loop runs on the schematic, whose devices keep their names for that probe, and the loops on the extracted OTA.

The body length of every ``res_xhigh_po`` is multiplied by the factor that the kit's declared tc1 and tc2 give at the run's temperature, from 1.182 at ss_cold, -40 C to 0.795 at ff_hot, 125 C, because ngspice holds the body at one value over temperature. Rz therefore stays a ``res_xhigh_po``. An OTA netlist that holds no ``res_xhigh_po`` is run as it is.

The decks of a design's loop at one point can be written out and run by hand. ``python -m veelay.ota_loops --design ota_deglitcher --point ff_hot`` extracts the design's layout through ``signoff extract`` and writes the decks that the sizing runs there to ``build/decks/ota_deglitcher_ff_hot``: the step up and the step down (``deglitcher/up/settle.sp``, ``deglitcher/down/settle.sp``), the loop gain (``deglitcher_loop/loop.sp``) and the open loop (``open_loop/open_loop.sp``). Each folder holds the ``.spiceinit`` of the run, and ``ngspice -b`` in that folder repeats it and writes its waveform (``settle.txt``, ``loop.txt``) beside the deck. The command prints one such line for each deck. ``--schematic`` puts the schematic in the loops in place of the extraction, ``--sizes FILE`` takes the design from another sizes file, and ``--folder`` names another folder. ``--point`` takes any of the sizing's ten points by its name in ``veelay.ota_loops.POINTS`` (``tt_m40``, ``ss_125_low``, ``ss_cold``, ``ff_hot`` and the others), or any other point as process, temperature and passives (``ss,125,low`` for ss at 125 C with passives low).

Sizing
------

``python -m veelay.ota_sizing`` searches each design with Optuna's TPE sampler (multivariate, fixed seed) over the trial count given, the three side by side, with the conditions below at the ten points of the least-current table: the six points of the OTA rows and the crossings of ss and ff with passives low and high at -40 and 125 C. IBIAS follows the shape of the committed law with the trial's current at tt, 27 C. Every trial's layout is drawn and extracted by Magic through ``signoff extract`` in a project folder of its own, and the loops run on that extraction. The trial is run first at ss_cold and ff_hot (and at the law's peak, if that is another point), and at the other points only when it holds every condition there. A trial that fails a condition is ranked by how far it misses it, and the best sizing is that of least supply current at the point where the law gives its most current, among those that hold every condition at all ten points. It is run again at every point before it is written.

The committed sizes were found by the searches below, under the first law, with settling held to 77.72 ns at the eight points tt, ss and ff at -40 and 125 C with nominal passives and ss_cold and ff_hot with theirs. Their figures in this section are those of that search. With the settling margin of the least-current table, the search now holds each loop to 69.9 ns. ``python -m veelay.ota_sizing --near 0.5 --trials 40 --seed 1 --workers 2`` was run on the three designs under the law fitted before the most-current column existed (a = -1e-4 per K, I0 of 3.885, 3.573 and 4.927 uA). It takes 40 trials of each design within half of each committed size, with the committed sizes as the first. No trial of any design held every condition at ss_cold and ff_hot. The misses were the margin at ff_hot, the gain margin and the headroom at ss_cold, and the deglitcher's settling. The sizings of least shortfall, run again at all ten points, still missed: OA1 held 66.6 degrees (ss, 125 C, passives low) with 46.8 dB of DC gain and 40 mV of headroom, OA2 at 65.9 degrees, and the deglitcher at 93.5 ns and 64.4 degrees at the same point. The sizes file was therefore not rewritten. The CPU per trial was 68, 75 and 59 s.

.. list-table::
   :header-rows: 1

   * - Condition
     - Limit
     - Points
     - Reason
   * - settling in each loop
     - at most 69.9 ns
     - all
     - 10 percent under 45 percent of the 5.6448 MHz period less 2 ns of non-overlap (77.72 ns)
   * - phase margin in each loop
     - at least 70 degrees
     - all
     - settling without a ringing tail (Design review, finding 10)
   * - gain margin in each loop
     - at least 10 dB
     - all
     - a loop gain that climbs back towards 1 above the crossover
   * - DC gain over the swing
     - at least 50 dB
     - all
     - finite gain takes about 1.2 / A off the charge transfer of every loop, and a quarter of model_match's 0.2 dB needs 46 dB
   * - input flicker noise
     - at most 9 uVrms
     - ff_hot
     - ``ota`` and ``ota_deglitcher`` (Design review, finding 11); OA2 reaches the output with a low-frequency gain near zero
   * - headroom of the tail and the pair at VCMI
     - at least 50 mV
     - all
     - the input common mode at VCMI with margin

The search draws the bias current at tt, 27 C (1 to 4 uA), the finger counts of the tail (4 to 16) and of the second-stage load (8 to 48) against the 2 fingers of XM8, the pair's finger width (4 to 20 um), length (0.5 to 2 um) and count (8, 12 or 16 a side), the mirror's width (2 to 10 um), length (0.5 to 3 um) and count (2 to 8 a side), the second stage's width (2 to 8 um), length (0.35 to 1 um) and count (8 to 32), the length of Rz (0.55 to 6 um at 0.35 um width) and the side of Cc (8 to 24 um), every size on a 0.05 um grid. The layout generator was run through DRC and LVS over this range with Rz from 1 um (Layout primitives), and the committed sizes, with Rz of 0.55 and 0.9 um, pass both in signoff. A search starts from the first sizing of ``veelay/ota_starts.toml`` and tries the others of that file next. A refinement (``--near F``) starts from the sizes file and keeps every size within the fraction F of it and every count within two steps.

The searches that wrote the committed sizes ran on this machine with ``--workers 3`` (``--workers 2`` for the deglitcher's refinement), the three designs side by side. The CPU time is that of ngspice, the extraction included.

.. list-table::
   :header-rows: 1

   * - Run
     - Design
     - Trials
     - CPU per trial (s)
     - Chosen trial
     - Supply current at ff_hot (uA)
     - Conditions missed
   * - ``python -m veelay.ota_sizing --trials 90 --seed 1 --write``
     - ota
     - 90
     - 67
     - 4
     - 108.4
     - DC gain, 49.94 dB at ff, 125 C
   * -
     - ota2
     - 90
     - 72
     - 82
     - 104.6
     - none
   * -
     - ota_deglitcher
     - 90
     - 56
     - 4
     - 118.7
     - phase margin, 63.1 degrees at ff_hot; DC gain, 48.9 dB at ff, 125 C
   * - ``--design ota --design ota2 --near 0.1 --trials 30 --seed 1 --write``
     - ota
     - 30
     - 63
     - 29
     - 116.3
     - none
   * -
     - ota2
     - 30
     - 84
     - 25
     - 98.9
     - none
   * - ``--design ota_deglitcher --near 0.25 --trials 40 --seed 1 --write``
     - ota_deglitcher
     - 40
     - 21
     - 35
     - 123.7
     - phase margin, 63.5 degrees at ff_hot; DC gain, 49.1 dB at ff, 125 C

Where no trial holds every condition, the search keeps the sizing of least total shortfall. The worst figure of each condition over the eight points, as the refinements printed it for the committed sizes:

.. list-table::
   :header-rows: 1

   * - Condition
     - ota (OA1)
     - ota2 (OA2)
     - ota_deglitcher
   * - settling (ns)
     - 74.20 at ss_cold
     - 73.28 at ss_cold
     - 75.89 at ss_cold
   * - phase margin (degrees)
     - 70.73 at ff_hot
     - 70.58 at ff_hot
     - 63.50 at ff_hot (missed)
   * - gain margin (dB)
     - 10.89 at ss_cold
     - 13.55 at ss_cold
     - 10.17 at ss_cold
   * - DC gain over the swing (dB)
     - 50.16 at ff, 125 C
     - 52.62 at ff, 125 C
     - 49.13 at ff, 125 C (missed)
   * - input flicker noise at ff_hot (uVrms)
     - 6.57
     - not held
     - 7.28
   * - headroom (mV)
     - 60 at ss_cold
     - 70 at ff, 125 C
     - 60 at ss_cold
   * - supply current at ff_hot (uA)
     - 116.3
     - 98.9
     - 123.7

Earlier searches on the way (one design for OA1 and OA2, the schematic without wiring, the first probe reading and the first settling band) are recorded only by the sizings that they left in ``veelay/ota_starts.toml``. Their figures are not comparable with these and are not quoted.

Devices
-------

Every transistor is a row of equal fingers with one L. XM5, XM7 and XM8 share the finger width and L, so the ratios are set by the finger counts, with 2 fingers for XM8. XM5 and XM8 have their gates on IBIAS and XM7 on nb, which the pass gate of the hold input joins to IBIAS while HOLD is low. The bulk of every PMOS, the input pair included, is VDD in one n-well. Sizes are per finger, in um, from ``veelay/ota_sizes.toml``.

.. list-table::
   :header-rows: 1

   * - Device
     - ota
     - ota2
     - ota_deglitcher
   * - IBIAS at tt, 27 C (uA)
     - 3.9
     - 3.6
     - 3.7
   * - XM5 tail, fingers of 4.0 / 2.0
     - 10
     - 10
     - 10
   * - XM7 second-stage load, fingers of 4.0 / 2.0
     - 38
     - 34
     - 44
   * - XM1, XM2 pair, each
     - 8 x 15.50 / 0.95
     - 8 x 19.65 / 1.05
     - 8 x 12.65 / 0.85
   * - XM3, XM4 mirror, each
     - 4 x 6.20 / 2.75
     - 6 x 2.20 / 0.80
     - 8 x 3.50 / 2.05
   * - XM6 second stage
     - 12 x 6.75 / 0.40
     - 18 x 6.25 / 0.40
     - 26 x 4.80 / 0.35
   * - XR1 (Rz), W 0.35
     - L 0.90
     - L 0.55
     - L 0.90
   * - XC1 (Cc), square
     - 18.30
     - 20.70
     - 18.35

The search moved every design the same way from the first sizing. The pair is shorter (0.85 to 1.05 um against 2 um) with a larger gate area per side, the second stage carries three to four times the current of the first sizing at the same point, and Rz is near the shortest body of the kit, so that its zero stays above the crossing at ss_cold, where Rz is 1.36 times its nominal value. OA1's mirror stays long and large for its flicker noise, while OA2's is small and fast. In ``python3 -m veelay.ota_hand ss_cold``, which runs ``ota`` with IBIAS fixed at 2 uA, the pair sits at gm/Id of 20.3 and the second stage at 26.0.

Nulling resistor
----------------

XR1 is a ``res_xhigh_po`` body, so its value follows the resistor corner and the kit's coefficient, while 1 / gm6 follows the bias current. The runs of this section were made under the first law (section Bias). Over the ten points of the tables below, at 0.6 V output, Rz of ``ota_deglitcher`` runs from 4.28 kOhm (passives low, 125 C) to 8.76 kOhm (passives high, -40 C) and 1 / gm6 from 488 to 681 Ohm, so Rz x gm6 runs from 7.1 to 16.0. The margin is least where this product is least.

A MOSFET in triode whose conductance tracks gm6, after Allen and Holberg, was run in place of XR1 on the schematic. Its devices are those of ``tests/cases/triode_rz.spice``:

.. list-table::
   :header-rows: 1

   * - Device
     - Connection
     - Fingers of W / L (um)
   * - XM9
     - PMOS current source on IBIAS, drain nb
     - 2 x 4.0 / 2.0, as XM8
   * - XM10
     - NMOS diode from nb to nr
     - 12 x 2.85 / 0.35
   * - XM11
     - NMOS diode from nr to VSS
     - 2 x 2.85 / 0.35
   * - XM12
     - NMOS in triode from n2 to nz, gate nb
     - 12 x 5.00 / 0.35

XM11 carries IBIAS at the current density of XM6, which carries 22 times IBIAS in nearly 22 times the width, so nr sits at the gate voltage of XM6 as n2 does. XM10 and XM12 then have the same gate-source and source-bulk voltages. The conductance of XM12 at zero drain voltage is a fixed multiple of gm10, and gm10 / gm6 is set by the ratios of currents and sizes alone, in weak as in strong inversion. The leg takes one IBIAS from VDD, which adds 4.23 uA (3.4 percent) to the OTA's 123.7 uA at ff_hot.

The leg does not fit in 1.2 V. The source of XM12 sits on n2, 0.58 V above its bulk at ss_cold, which raises its threshold to 0.71 V, so nb would have to exceed 1.29 V for XM12 merely to reach its threshold. XM9 leaves saturation instead. At ss_cold nb reaches 1.149 V and XM9 has about 50 mV across it against its saturation voltage of 135 mV, so the leg carries 1.45 uA (1.7 percent of the OTA's 87.6 uA) in place of 3.2 uA, and XM12 sits 0.14 V below its threshold. XM9 is out of saturation at every point at -40 C and at ss, 125 C, and it keeps the 50 mV of the sizing's headroom condition at ff_hot alone. Other sizings of the leg (XM12 of 4 to 170 um in all, XM10 of 2 to 40 fingers, a leg of one or two IBIAS) fail in the same way, and none of them settles at ss_cold within 77.7 ns or keeps more than 33 degrees there. A PMOS from n2 to nz with its gate on VSS and its own n-well on n2 needs no bias, but it is barely on at ss_cold (a threshold of 0.57 V against 0.58 V on n2) and fully on at ff_hot, and its Rz x gm6 runs from 6.2 to 52.

The operating point below is that of the OTA at 0.6 V output, closed from OUT to INN through 0.3 V as in the open loop. The XM9 margin is its drain-source voltage less its saturation voltage.

.. list-table::
   :header-rows: 1

   * - Point
     - 1 / gm6 (Ohm)
     - Rz x gm6, XR1
     - Rz x gm6, triode
     - nb (V)
     - XM9 margin (mV)
   * - tt, -40 C, nom
     - 612
     - 12.4
     - 20.3
     - 1.113
     - -51
   * - tt, 125 C, nom
     - 543
     - 9.1
     - 9.8
     - 0.933
     - 12
   * - ss, -40 C, high (ss_cold)
     - 549
     - 16.0
     - 46.7
     - 1.149
     - -85
   * - ss, 125 C, high
     - 495
     - 11.2
     - 11.3
     - 0.994
     - -48
   * - ff, -40 C, low
     - 677
     - 9.4
     - 11.9
     - 1.062
     - -3
   * - ff, 125 C, low (ff_hot)
     - 598
     - 7.1
     - 8.7
     - 0.869
     - 77
   * - ss, -40 C, low
     - 681
     - 9.4
     - 34.5
     - 1.144
     - -67
   * - ss, 125 C, low
     - 606
     - 7.1
     - 10.3
     - 0.974
     - -6
   * - ff, -40 C, high
     - 552
     - 15.9
     - 14.1
     - 1.075
     - -30
   * - ff, 125 C, high
     - 488
     - 11.4
     - 9.4
     - 0.892
     - 28

For comparison, a resistor set at each point to 11 / gm6 (an ideal element, in these runs only) shows what exact tracking would give. It holds 70.8 degrees at every point on the schematic, but only 66.6 degrees at ss, 125 C, low and 68.8 at ff_hot on the extracted OTA. A fixed resistor in place of XR1 on the extracted OTA does no better, with at most 66.6 degrees at ss, 125 C, low and 68.9 at ff_hot, both near 7 kOhm. After extraction, no resistance in place of XR1 brings this sizing to 70 degrees at ff_hot or at ss, 125 C, low.

The phase margins below are in degrees. Each column is run by ``ota_loops.prepare`` and then ``run_settle``, ``run_loop_gain`` and ``run_open_loop`` on the netlist given, as ``evaluate_point(design, point, folder, netlist=NETLIST, loops=("deglitcher",))`` runs them, but apart, so that a loop that does not settle still gives its margin. The extracted OTA is ``ota_loops.extract`` of the committed layout. The script that ran these columns and the operating points above was a study outside the project and is not kept, so the figures of this section can be repeated only through those functions with the netlists of ``tests/cases/triode_rz.spice``. Bold marks a margin below 70 degrees.

.. list-table::
   :header-rows: 1

   * - Point
     - XR1, schematic
     - XR1, extracted
     - Triode, schematic
     - 11 / gm6, schematic
     - 11 / gm6, extracted
   * - tt, -40 C, nom
     - 82.1
     - 77.7
     - **59.2**
     - 80.7
     - 76.8
   * - tt, 125 C, nom
     - 74.0
     - 70.7
     - 71.1
     - 76.6
     - 72.5
   * - ss, -40 C, high (ss_cold)
     - 85.6
     - 79.1
     - **12.9**
     - 85.1
     - 81.4
   * - ss, 125 C, high
     - 81.1
     - 76.8
     - 76.3
     - 81.0
     - 76.8
   * - ff, -40 C, low
     - 72.8
     - **69.6**
     - 71.8
     - 75.3
     - 71.5
   * - ff, 125 C, low (ff_hot)
     - **66.2**
     - **63.5**
     - **66.0**
     - 72.6
     - **68.8**
   * - ss, -40 C, low
     - 73.5
     - 70.0
     - **26.2**
     - 76.3
     - 72.4
   * - ss, 125 C, low
     - **64.6**
     - **61.5**
     - **65.8**
     - 70.8
     - **66.6**
   * - ff, -40 C, high
     - 79.3
     - 71.6
     - 80.1
     - 84.6
     - 80.9
   * - ff, 125 C, high
     - 83.1
     - 79.2
     - 76.5
     - 82.8
     - 79.1

At ss_cold the loop settles in 75.1 ns with XR1 on the schematic and in 75.9 ns extracted. With the triode it has not settled at the end of the 260 ns phase there, with a gain margin of 4.4 dB, and it takes 185.8 ns at ss, -40 C, low and 88.2 ns at tt, -40 C. The DC gain, the flicker noise and the headroom of the pair and the tail do not depend on Rz. XR1 therefore stays a ``res_xhigh_po``, and the generator has no triode form of Rz.

Testbench
---------

The ota bench of signoff is the command ``python -m veelay.ota_bench``, which signoff runs on the extracted ``ota`` once for each corner at -40 and 125 C. The benches ota2 and ota_deglitcher are the same command with ``--design ota2`` and ``--design ota_deglitcher`` on their own extracted cells. IBIAS is the running output of the extracted bias cell for the design at the run's point, from a transient of ``build/extracted/bias.spice`` with its loads (``python -m veelay.bias_bench``, doc/bias.rst), which ``make bias-extract`` writes before the sign-off. The bench fails when that file is missing or the cell gives no current. ngspice holds the body of ``res_xhigh_po`` at one value over temperature, so the body length of every ``res_xhigh_po`` in the netlist (Rz) is multiplied by the factor that the kit's declared tc1 and tc2 give at the run's temperature. The command then makes two sets of runs in its own folder under SIGNOFF_DIR, one ngspice run at a time. It exits non-zero when a variable of signoff is missing or garbled, when the resistor and capacitor corners differ, when the netlist holds no subcircuit of the design or no ``res_xhigh_po``, and when an ngspice run fails or leaves out a figure.

The first run is ``benches/ota.sp`` with the models of signoff and the scaled OTA, its ``.param ibias`` line set to the current of the bias law. The deck loads OUT with 1.5 pF and closes the loop from OUT to INN through a 0.3 V source, so that the inputs sit at 0.3 V while OUT sits at 0.6 V. A 1 GOhm resistor and a 1 F capacitor open this loop for ``.ac`` and ``.noise`` above a fraction of a hertz, and are shorted by ``alter`` for the step. Its phase margin is taken with INP driven and INN held, which is not where the filter's loops close, so it is printed as ol_pm_deg and no row reads it.

The other runs are those of ``evaluate_point`` in ``veelay.ota_loops``, which runs the extracted OTA in its design's loop of section Loops. The extracted devices are numbered afresh by Magic, so this open loop reads no headroom. The bench prints:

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
   * - settle_ns
     - loops
     - time from the closing of the switches until the output stays within 0.05 percent of its step, the slower of a step up and down, in the design's loop
   * - crossing_mhz
     - loops
     - frequency where the loop gain first falls through 1
   * - pm_deg
     - loops
     - 180 degrees plus the phase of the loop gain there
   * - gm_db
     - loops
     - gain margin where the phase of the loop gain first reaches -180 degrees above the crossing, 60 dB where it never does
   * - ibias_ua
     - bias law
     - IBIAS of the run
   * - resistor_factor
     - kit
     - body length of ``res_xhigh_po`` in the runs over the drawn one

The project rows ota_settle, ota2_settle and deglitcher_settle hold each settling time to 77.7 ns, which is 45 percent of the 5.6448 MHz period less 2 ns of non-overlap, and ota_pm, ota2_pm and deglitcher_pm hold each loop to a phase margin of at least 70 degrees. deglitcher_pm is missed and stands on signoff/pending (section Limits of this sizing). The stretch rows ota_gain, ota_ugbw and ota_slew read dc_gain_db, ugbw_mhz and slew_v_per_us of the deck.

The bench runs alone with ``signoff sim signoff/postfilter.toml ota --corner CORNER`` (or ``ota_deglitcher``), on the schematic with ``--schematic``.

After extraction
----------------

The results below are from ``signoff run signoff/postfilter.toml`` in ``.ci/run`` on a clean clone of main at e5a0708 with the committed sizes, whose ota benches run each extracted OTA (device areas and wiring capacitance, no wiring resistance) in its own loop at the corners tt, ss_cold and ff_hot at -40 and 125 C, with IBIAS from the bias law and Rz scaled by its coefficient. The rows hold settle_ns to 77.7 ns and pm_deg to 70 degrees. Bold marks a figure that misses its row.

.. list-table:: OA1, ``ota``
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - settle_ns
     - pm_deg
     - crossing_mhz
     - gm_db
     - dc_gain_db
     - ugbw_mhz
     - slew_v_per_us
     - idd_ua
     - flicker_uvrms
   * - tt
     - -40
     - 50.3
     - 86.4
     - 68.4
     - 11.7
     - 64.9
     - 66.7
     - 24.22
     - 111.4
     - 5.67
   * - tt
     - 125
     - 29.9
     - 78.2
     - 35.6
     - 16.9
     - 59.4
     - 35.7
     - 18.13
     - 134.4
     - 6.64
   * - ss_cold
     - -40
     - 62.8
     - 80.9
     - 101.9
     - 7.3
     - 65.4
     - 106.2
     - 28.84
     - 122.0
     - 5.74
   * - ss_cold
     - 125
     - 44.0
     - 84.9
     - 40.6
     - 15.7
     - 61.9
     - 40.7
     - 17.02
     - 148.4
     - 6.71
   * - ff_hot
     - -40
     - 37.6
     - 83.9
     - 50.0
     - 13.3
     - 64.3
     - 47.8
     - 20.88
     - 100.2
     - 5.61
   * - ff_hot
     - 125
     - 39.7
     - 71.3
     - 32.1
     - 18.7
     - 55.5
     - 32.5
     - 17.94
     - 121.0
     - 6.59

.. list-table:: OA2, ``ota2``
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - settle_ns
     - pm_deg
     - crossing_mhz
     - gm_db
     - dc_gain_db
     - ugbw_mhz
     - slew_v_per_us
     - idd_ua
     - flicker_uvrms
   * - tt
     - -40
     - 53.4
     - 95.9
     - 34.0
     - 14.8
     - 63.6
     - 43.5
     - 13.26
     - 94.4
     - 9.72
   * - tt
     - 125
     - 44.4
     - 76.6
     - 24.7
     - 18.9
     - 60.2
     - 29.4
     - 15.44
     - 113.9
     - 12.30
   * - ss_cold
     - -40
     - 64.5
     - 110.1
     - 37.7
     - 9.3
     - 63.9
     - 62.3
     - 11.46
     - 103.4
     - 9.83
   * - ss_cold
     - 125
     - 44.2
     - 83.4
     - 26.0
     - 17.6
     - 62.0
     - 31.0
     - 14.93
     - 125.9
     - 12.44
   * - ff_hot
     - -40
     - 43.3
     - 84.7
     - 30.6
     - 17.1
     - 63.1
     - 36.9
     - 13.65
     - 84.9
     - 9.62
   * - ff_hot
     - 125
     - 39.5
     - 70.9
     - 23.1
     - 19.7
     - 57.4
     - 28.0
     - 15.80
     - 102.7
     - 12.17

.. list-table:: Deglitcher, ``ota_deglitcher``
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - settle_ns
     - pm_deg
     - crossing_mhz
     - gm_db
     - dc_gain_db
     - ugbw_mhz
     - slew_v_per_us
     - idd_ua
     - flicker_uvrms
   * - tt
     - -40
     - 55.5
     - 74.3
     - 45.0
     - 10.7
     - 62.2
     - 44.1
     - 14.55
     - 95.7
     - 6.40
   * - tt
     - 125
     - 37.7
     - **68.6**
     - 27.6
     - 15.9
     - 58.5
     - 28.4
     - 14.70
     - 115.4
     - 7.28
   * - ss_cold
     - -40
     - 72.8
     - **63.0**
     - 62.4
     - 8.4
     - 62.7
     - 63.0
     - 18.39
     - 105.1
     - 6.48
   * - ss_cold
     - 125
     - 47.8
     - 75.9
     - 30.9
     - 13.8
     - 60.5
     - 31.3
     - 14.56
     - 127.5
     - 7.36
   * - ff_hot
     - -40
     - 38.8
     - 70.9
     - 34.7
     - 13.4
     - 61.6
     - 35.1
     - 15.16
     - 86.0
     - 6.32
   * - ff_hot
     - 125
     - 50.5
     - **61.4**
     - 25.2
     - 17.7
     - 55.5
     - 26.4
     - 14.39
     - 104.1
     - 7.20

Every row of ``ota`` and ``ota2`` holds at the six points. OA1 settles in at most 62.8 ns (ss_cold, -40 C) with a margin of at least 71.3 degrees (ff_hot, 125 C), and OA2 in at most 64.5 ns with at least 70.9 degrees at the same points. The deglitcher settles in at most 72.8 ns, but its margin is 68.6 degrees at tt, 125 C, 63.0 degrees at ss_cold, -40 C and 61.4 degrees at ff_hot, 125 C, so deglitcher_pm is missed and stands on signoff/pending. These figures equal those of ``python -m veelay.ota_sizing --check`` at the same points, because both run the same extraction through the same code at the law's current. The three OTAs draw 401.8 uA together at ss, 125 C with passives high in these benches, against 405.2 uA from the law and the least-current table's supply ratios. The stretch rows read dc_gain_db, ugbw_mhz and slew_v_per_us of the deck with 1.5 pF: the slew rate of 1.385 V/us holds everywhere (17.0 V/us at worst) and the 28.224 MHz bandwidth too (32.5 MHz at worst, ff_hot, 125 C), while the 60 dB gain is missed at 125 C on ff_hot (55.5 dB).

Second methods
--------------

At the bias cell's currents, the sign-off in ``.ci/run`` on a clean clone of main at 1a21eec gives these worst figures at the six points (IBIAS from 3.63 to 7.05 uA, doc/bias.rst). OA1 settles in at most 66.4 ns (ss_cold, -40 C) with at least 73.9 degrees (ff_hot, 125 C), and OA2 in at most 67.4 ns with at least 72.8 degrees at the same points. The deglitcher settles in at most 72.2 ns at ss_cold, -40 C, where its margin is 60.5 degrees, and it holds 65.3 degrees at ff_hot, 125 C, so deglitcher_pm stays on signoff/pending. The cell's PTAT slope gives the loops 17 to 20 percent more current than the law at 125 C and 10 to 13 percent less at -40 C, which moves the settling times up at -40 C and the margins up at 125 C.

``python -m veelay.ota_check`` checks the loop figures of each design's loop at ff_hot, where the margins are least, on the schematic, at the law's current. It reads the loop gain by Tian's probe, runs a 1 mV step on the quiet input in the same loop (the difference of a step up and a step down), and compares three ways:

.. list-table::
   :header-rows: 1

   * - Loop
     - Crossing (MHz)
     - Tian's margin (degrees)
     - Overshoot
     - Margin from the overshoot (degrees)
     - Step from the loop gain, largest error
     - Two-pole settling (ns)
     - Bench settling (ns)
   * - OA1
     - 33.59
     - 74.6
     - 1.17e-2
     - 70.5
     - 0.018
     - 18.0
     - 38.5
   * - OA2
     - 24.44
     - 73.1
     - 5.32e-4
     - none (below 1e-3)
     - 0.009
     - 33.1
     - 36.3
   * - deglitcher
     - 26.69
     - 64.0
     - 4.49e-2
     - 65.3
     - 0.022
     - 42.9
     - 48.1

The step computed from Tian's whole loop gain, T / (1 + T), follows the transient within 0.022 of the step in every loop, while twice or half T, -T or the two runs swapped put it 0.32 or more away on the first sizing, so this comparison tells a factor of 2 or a swapped sign in the probe. The margin from the overshoot agrees with Tian's within 6 degrees in OA1's and the deglitcher's loops. In OA1's loop, however, twice T reads 67.2 degrees, within the same 6 degrees, and OA2's loop overshoots too little to read. Those two comparisons are listed misses of ``tests/test_ota_check.py``. The two-pole loop of the same crossing and margin settles within 1.5 times the bench in OA2's and the deglitcher's loops, but 2.14 times faster than the bench in OA1's, whose zero and mirror pole leave a tail that two poles do not have. That is the slow tail of the first OTA (Design review, section The first OTA in the filter's loops, case 2), much reduced, and it is a listed miss too.

Closed-form check
-----------------

``tests/test_ota_hand.py`` runs the open-loop deck on ``cells/ota.spice`` with IBIAS fixed at 2 uA at tt (27 C), ss_cold (-40 C) and ff_hot (125 C), and compares its ugbw_mhz with the crossing of the closed-form loop of gm1 / (2 pi Cc), the zero of Cc and Rz, the output pole, the pole of Rz and the mirror pole with its zero, all from the operating point. The two must agree within 12 percent, and half or twice the Cc must fail. The figures below are printed by ``python3 -m veelay.ota_hand CORNER``.

.. list-table::
   :header-rows: 1

   * - Corner
     - gm1 / (2 pi Cc) (MHz)
     - Zero (MHz)
     - Output pole (MHz)
     - Mirror pole (MHz)
     - Crossing (MHz)
     - ugbw_mhz
     - ugbw_mhz / crossing
   * - tt
     - 20.42
     - 44.58
     - 69.50
     - 23.29
     - 18.00
     - 16.98
     - 0.943
   * - ss_cold
     - 19.53
     - 32.64
     - 81.39
     - 24.69
     - 18.57
     - 17.68
     - 0.952
   * - ff_hot
     - 21.39
     - 66.60
     - 55.88
     - 21.03
     - 17.51
     - 16.16
     - 0.923

With Rz near its shortest body, the zero lies above gm1 / (2 pi Cc) at every corner, and the crossing follows gm1 / (2 pi Cc) less the lag of the mirror pole. OA1's mirror pole, held low by the gate area that its flicker noise needs, is the nearest pole to the crossing at every corner.

Hold input
----------

While HOLD is high the second stage carries no current, so the OTA does not drive against the switches that hold the filter's capacitors, while the first stage and the bias diode XM8 stay biased and the bias can settle. XM9 pulls n2, the gate of XM6, to VSS. The gate of XM7 is its own net nb, which the pass gate XM11 and XM12 joins to IBIAS while HOLD is low and which XM10 pulls to VDD while HOLD is high. The inverter XM13 and XM14 gives holdb. Every hold device has L of 0.35 um except the PMOS, which are 1 um long. An LVT PMOS of 0.35 um leaks strongly at ff, 125 C with its gate on its source, and XM10 leaks into nb while HOLD is low, so the leakage sets a drop across the pass gate that lowers XM7's current. XM10 has one finger for the same reason. The pass gate carries no DC current and only has to be on.

.. list-table::
   :header-rows: 1

   * - Device
     - Function
     - Gate
     - Fingers x W / L (um)
   * - XM9
     - pulls n2 to VSS
     - HOLD
     - 2 x 0.42 / 0.35
   * - XM10
     - pulls nb to VDD
     - holdb
     - 1 x 0.42 / 1
   * - XM11
     - NMOS of the pass gate from IBIAS to nb
     - holdb
     - 2 x 1 / 0.35
   * - XM12
     - PMOS of the pass gate from IBIAS to nb
     - HOLD
     - 2 x 0.42 / 1
   * - XM13, XM14
     - inverter from HOLD to holdb
     - HOLD
     - 2 x 0.42 / 0.35 and 2 x 0.42 / 1

``python -m veelay.ota_hold`` runs each design's schematic at tt, ss_cold and ff_hot at the bias law's current, with INP at 0.3 V and OUT held at 0.6 V by a source. A servo sets INN at the operating point so that this source carries no current, which gives XM6 and XM7 the same running current, and a 1 F capacitor holds INN through the transient. HOLD rises at 0.5 us and falls 3 us later. The held currents are averages over the last 0.5 us of the hold, and the tail is given against its running value. The return is the time from HOLD falling until the current of the device stays within 1 percent of its running value, read on windows of 10 ns. The pass gate's resistance is 1 / (gds11 + gds12) at the operating point, beside 1 / gm8 of the bias diode, and nb - IBIAS is the drop that the leakage of XM10 sets across it.

.. list-table::
   :header-rows: 1

   * - Design
     - Corner
     - IBIAS (uA)
     - Running XM6, XM7 (uA)
     - Tail (uA)
     - Held XM6 (nA)
     - Held XM7 (nA)
     - Held tail (%)
     - Return XM6 (us)
     - Return XM7 (us)
     - Pass gate (kOhm)
     - 1 / gm8 (kOhm)
     - nb - IBIAS (uV)
   * - ``ota``
     - tt
     - 4.89
     - 92.4
     - 23.6
     - 0.12
     - 0.262
     - 100.1
     - 1.10
     - 0.47
     - 14.7
     - 25.6
     - 0.0649
   * - ``ota``
     - ss_cold
     - 5.08
     - 95.6
     - 22.0
     - below 0.01
     - below 0.01
     - 100.7
     - 1.28
     - 0.31
     - 3.5
     - 20.2
     - 0.00487
   * - ``ota``
     - ff_hot
     - 4.78
     - 91.4
     - 24.1
     - 21.3
     - 333
     - 100.0
     - 0.65
     - 0.62
     - 43.6
     - 32.1
     - 257
   * - ``ota2``
     - tt
     - 4.50
     - 76.1
     - 21.8
     - 0.153
     - 0.235
     - 100.1
     - 1.31
     - 0.45
     - 17.1
     - 27.0
     - 0.075
   * - ``ota2``
     - ss_cold
     - 4.68
     - 78.8
     - 20.6
     - below 0.01
     - below 0.01
     - 100.5
     - 1.44
     - 0.30
     - 3.8
     - 21.3
     - 0.00509
   * - ``ota2``
     - ff_hot
     - 4.40
     - 75.4
     - 22.2
     - 27.3
     - 298
     - 99.9
     - 0.88
     - 0.57
     - 44.3
     - 33.9
     - 260
   * - ``ota_deglitcher``
     - tt
     - 3.73
     - 81.9
     - 18.1
     - 0.148
     - 0.304
     - 100.1
     - 1.25
     - 0.67
     - 24.7
     - 30.5
     - 0.105
   * - ``ota_deglitcher``
     - ss_cold
     - 3.88
     - 84.7
     - 17.3
     - below 0.01
     - below 0.01
     - 100.7
     - 1.39
     - 0.42
     - 4.4
     - 24.1
     - 0.00569
   * - ``ota_deglitcher``
     - ff_hot
     - 3.65
     - 81.2
     - 18.5
     - 27.3
     - 386
     - 99.9
     - 0.84
     - 0.74
     - 44.3
     - 38.2
     - 257

With HOLD low, ``signoff sim signoff/postfilter.toml BENCH --corner CORNER`` of the benches ota, ota2 and ota_deglitcher at tt, ss_cold and ff_hot on the layouts of d6c8e6e, against the same runs at 5c671f9, gave the same dc_gain_db within 0.02 dB and idd_ua within 0.23 percent (lower at 125 C, by the drop across the pass gate), ugbw_mhz within 1.2 percent and pm_deg lower by 0.14 to 0.96 degrees. The deglitcher's loop at ss_cold, -40 C went from 60.5 to 59.6 degrees. settle_ns moved by -3.2 to +2.2 ns. It is the last exit from the 0.05 percent band, and where the ringing of the step passes close to the band's edge a small change of damping moves that exit by a few ns (the deglitcher at ff_hot, 125 C went from 29.8 to 26.6 ns).

Limits of this sizing
---------------------

The deglitcher's OTA misses its margin. Its sizing gave 63.5 degrees at ff_hot, 125 C under the first law, and 49.1 dB of DC gain with its 100 kOhm at ff, 125 C. The law gives it less current at ff_hot, where it holds 61.4 degrees (``python -m veelay.ota_sizing --check``), and the row deglitcher_pm stands on signoff/pending until a sizing holds it. No current under 67 uA holds 70 degrees there. At ss_cold the resistor corner and the coefficient make Rz 1.36 times its nominal value and at ff_hot 0.68 times, a spread of two. Where Rz is short enough that its zero stays above the crossing at ss_cold, the zero is far above the output pole at ff_hot, and the 2 pF and 100 kOhm of VOUT put that pole near the crossing. A MOSFET in triode that follows 1 / gm6 does not fit in 1.2 V at ss_cold, and on the extracted OTA no value of Rz gives 70 degrees at ff_hot (section Nulling resistor), so the margin needs a new sizing of the OTA itself.

The three OTAs draw up to 414.1 uA under the law (section Bias), against their 200 uA share of the supply budget and the specification's 400 uA for the whole filter. With these sizes, the current that settles each loop with 10 percent of margin and three sigma of bias mismatch, and the current that holds OA1 and OA2 at 70 degrees at ff_hot, cannot be brought under the share by the law, and the re-size of section Sizing found no sizing that holds the new conditions. A sizing whose Rz follows 1 / gm6 in 1.2 V, or a bias mirror of lower mismatch at no extra current, is needed first.

The search holds 50 dB of DC gain over the swing, which model_match needs, and not the thesis's 60 dB, which stays a stretch row (ota_gain, 55.5 dB at ff_hot, 125 C, see signoff/pending). The deglitcher's OTA gives 49.4 dB with its 100 kOhm at ff, 125 C with passives high. The stretch bandwidth of 28.224 MHz, taken by the deck in unity gain with 1.5 pF, holds at the law's current at every point of the rows. The gain falls towards the ends of the swing at 125 C, so the notch depth and the THD of the filter must be judged by their own benches with these OTAs.

The settling benches take C12 and C21 as loads of OA2 in the phase in which OA2 settles, which is harder than the filter, and use the schematic of the transmission gate and of the NMOS switch, not their extraction. Their final value is the mean of the last 10 ns of a 260 ns phase, and leakage moves OUT by about 0.46 uV/us, which shifts the band by up to a fifth of its width on a small step. Rz is scaled by its coefficient only where its length is written on the instance's own line, which holds for the schematic and for Magic's extraction.
