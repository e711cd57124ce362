VCMI buffer
===========

The VCMI buffer drives VCMI, the level to which the biquad and the deglitcher reset the virtual-ground plates of their switched capacitors, and VCMQ, the quiet copy that the OTAs' non-inverting inputs take. VCMI must hold at most 300 Ohm from DC to 5.6448 MHz, because about 1.1 pF of switched capacitance lands on it twice per period. The circuit is a flipped voltage follower (MN1 and MN2) whose gate is set by a divider of VDD through a level-shift diode (MNS). VCMQ follows VCMI through RQ and CQ. The schematic is ``cells/vcmi.spice``, which ``make vcmi-schematic`` writes from the description in ``veelay/blocks/vcmi.py``. No layout is drawn yet.

Follower
--------

MN1 is a source follower from the node gate to VCMI, fed with ten times IBIAS by MPF. MN2 sinks VCMI with its gate on MN1's drain, so that a rise of VCMI cuts MN1's current and lifts the drain until MN2 takes the charge. At low frequency the output impedance is 1 / (gm1 gm2 rd), where rd is the resistance of the drain node, and it rises above the drain node's pole like an inductor. With VCMI decoupled by the CO capacitors the two poles form a loop that rings, and its bandwidth also sets how much of the follower's noise reaches VCMI. RL and CL put a zero in the loop below its crossing, so that the loop crosses on one pole near gm1 gm2 RL / CO. In that region the output impedance is about 1 / (gm1 gm2 RL), which is what the largest impedance up to 5.6448 MHz reads. The impedance peaks above the band, at 16 to 21 MHz, where the loop crosses.

The divider gives VDD / 5 at its tap, and MNS carries half of IBIAS from MPS into the tap, which lifts the tap by that current times the divider's resistance (about 50 mV at tt). MNS's gate-source voltage cancels most of MN1's, so VCMI sits near the tap, at 0.26 to 0.32 V over the eleven points of the bias table. MNS is 3 um long for its flicker noise, which VCMQ carries in band together with VCMI. CG filters the divider's and the level shift's noise before MN1. MPS charges CG when IBIAS appears, so CG is kept small to let VCMI settle within a few microseconds.

Quiet copy
----------

VCMQ is VCMI through RQ (4.9 kOhm at tt) into CQ (5.0 pF), which puts the corner of the copy at 6.4 MHz before the pairs' gates load it. In band VCMQ follows VCMI, so the noise of the follower, the divider and the level shift is common to both and largely cancels in the stray-insensitive integrators. Above the corner VCMQ holds still while VCMI carries the switched charge and the follower's wideband noise. No current flows through RQ at DC, so VCMQ equals VCMI without an offset, whatever the mismatch.

Noise of VCMI against VCMQ reaches the filter output with a gain of about 2.89, and the switched capacitors sample it, so that its wideband part folds into the band by 2 x 22.05 kHz / 5.6448 MHz. Most of the figure is that folded part. In band the thermal noise of RQ remains, 1.3 uVrms at tt. A smaller RQ lowers both parts but lets more of the switched charge through to VCMQ.

Bias
----

IBIAS is the drain of MPIN, a PMOS diode to VDD of the same size as the load that the bias cell's wake bench puts on IBIAS_VCMI. The bias cell's output IBIAS_VCMI sinks 1.24 to 2.69 uA over the points of ``veelay/bias_points.toml``. MPF and MPS mirror it ten times and one half, so the buffer draws about 11.5 times IBIAS plus the divider's 3.3 uA (at tt). The buffer has no enable. While the bias is off only the divider draws current, and VCMI floats on CO.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VCMI
     - output
     - about 0.3 V, at most 300 Ohm up to 5.6448 MHz, to the reset switches of the switched capacitors
   * - VCMQ
     - output
     - VCMI filtered, to the OTAs' non-inverting inputs only
   * - IBIAS
     - input
     - drain of the PMOS input diode, sunk by the bias cell's IBIAS_VCMI
   * - VDD
     - supply
     - 1.2 V
   * - VSS
     - supply
     - ground and substrate

Sizes
-----

The MOS devices are LVT. Resistors are ``res_xhigh_po`` of 0.35 um width with their body on VSS, and their values are at tt, 27 C. Capacitors are ``cap_mim_m3_1``.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - Size
   * - MPIN
     - input diode on IBIAS
     - 2 x 4 / 2 um
   * - MPF
     - the follower's current, 10 x IBIAS
     - 20 x 4 / 2 um
   * - MPS
     - the level shift's current, IBIAS / 2
     - 1 x 4 / 2 um
   * - MNS
     - level-shift diode from gate to the tap
     - 1 x 4 / 3 um
   * - MN1
     - follower
     - 5 x 8 / 0.5 um
   * - MN2
     - output sink
     - 1 x 4 / 0.5 um
   * - RL, CL
     - lead of the follower's loop
     - 8 um (58.8 kOhm), 12 x 12 um (0.30 pF)
   * - CO1 to CO4
     - decoupling of VCMI
     - 50 x 50 um each (20.1 pF in all)
   * - CG
     - decoupling of the follower's gate
     - 30 x 30 um (1.8 pF)
   * - RQ, CQ
     - quiet copy
     - 0.7 um (4.9 kOhm), 50 x 50 um (5.0 pF)
   * - RD1 to RD5
     - divider, tap between RD4 and RD5
     - 10 um each (73.5 kOhm)

The capacitors take 13,544 um2 of MIM.

Bench
-----

The bench is the command ``python -m veelay.vcmi_bench --bias build/extracted/bias.spice``, which signoff runs once for each corner as bench vcmi. IBIAS is an ideal sink of the running IBIAS_VCMI current of the extracted bias cell at the run's point, found as in the ota benches. The body length of every ``res_xhigh_po`` is multiplied by the factor that the kit's temperature coefficient gives at the run's temperature, since ngspice leaves it out. VCMQ is loaded by one PMOS device of the size of each OTA's input pair from ``veelay/ota_sizes.toml`` (124 x 0.95, 157.2 x 1.05 and 101.2 x 0.85 um), gate on VCMQ, source and drain held at 0.75 V near the pairs' tail level and the well at VDD. The bench makes its runs one ngspice run at a time. The kit's ``res_xhigh_po`` body is a resistor whose value depends on its own voltage, which ngspice makes a noiseless source, so ``.noise`` would see only the heads of each resistor. The noise runs therefore take every ``res_xhigh_po`` as a linear resistor of the value that a run of that resistor alone with 0.1 V across it gives at the point. The other runs keep the kit's devices. The bench prints these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - zout_ohm
     - the largest magnitude of the impedance into VCMI from 10 Hz to 5.6448 MHz, from an AC current into VCMI
   * - noise_uvrms
     - the noise of v(VCMI) - v(VCMQ) from ``.noise``, the square root of its power from 10 Hz to 22.05 kHz plus its power from 22.05 kHz to 10 GHz times 2 x 22.05 kHz / 5.6448 MHz, printed also as its two parts (noise_band_uvrms, noise_folded_uvrms)
   * - vcmq_noise_uvrms
     - the noise of VCMQ alone from 10 Hz to 22.05 kHz
   * - vcmi_v, vcmq_v, offset_mv
     - the operating point of both outputs and VCMI - VCMQ
   * - idd_ua
     - the buffer's supply current, its input diode and divider included
   * - kick_mv
     - the largest deviation of VCMI from its operating point 70 ns after a switched capacitor lands on it, over the last ten periods
   * - wake_us
     - the time from IBIAS stepping on until VCMI stays within 1 mV of its operating point
   * - ibias_ua, resistor_factor
     - the bias current and the resistor factor of the run

In the kick run two capacitors of 1.1 pF each alternate at 5.6448 MHz, each charged to 0.6 V in one phase and put onto VCMI in the other through ideal switches of 2 kOhm, with 2 ns of non-overlap. The noise sweep must have fallen away by its end (its last decade holds under 1 percent of the power above the band), or the bench fails. The bench also fails when a variable of signoff is missing or garbled, when the netlist holds no subcircuit vcmi or no ``res_xhigh_po`` with a width and a length, when the bias cell gives no current, and when an ngspice run fails or leaves out a figure.

Results
-------

The table is printed by ``python -m veelay.vcmi_bench --points build/vcmi_points``, which runs the schematic at each point of ``veelay/bias_points.toml`` with the IBIAS_VCMI current recorded there and the same runs as the bench. The bench run by ``signoff sim`` with the schematic at tt, ss_cold and ff_hot gives the same figures.

.. list-table::
   :header-rows: 1

   * - Point
     - IBIAS (uA)
     - VCMI (V)
     - zout_ohm
     - noise_uvrms
     - vcmq_noise_uvrms
     - idd_ua
     - kick_mv
     - wake_us
   * - tt
     - 1.828
     - 0.288
     - 171.7
     - 5.80
     - 15.2
     - 24.1
     - 0.118
     - 2.02
   * - ss_cold
     - 1.564
     - 0.286
     - 164.5
     - 5.35
     - 16.0
     - 20.0
     - 0.140
     - 2.71
   * - ff_hot
     - 2.155
     - 0.292
     - 188.8
     - 6.26
     - 15.1
     - 30.0
     - 0.069
     - 1.23

Over the eleven points the largest impedance is 149 to 209 Ohm (highest at ss, -40 C with passives low), the noise 5.21 to 6.30 uVrms (highest at ss, 125 C with passives low), the supply 17.3 to 35.0 uA (highest at ff, 125 C with passives high, where IBIAS is 2.69 uA), VCMI 0.260 to 0.321 V and wake_us 1.23 to 2.71 us. Above the band the impedance peaks at 184 to 330 Ohm, over 300 Ohm at ff_hot and at ss with passives low at -40 and 125 C.

Second method
-------------

``tests/test_vcmi_bench.py`` runs the schematic at tt with the current of ``veelay/bias_points.toml`` and holds the simulated zout_ohm within a factor of 2 of the hand value at 5.6448 MHz, |1 / (gm1 + s CO + gm1 gm2 Zd)|, where Zd is the drive node's conductance (gds of MN1 and MPF), its capacitance (MN2's gate and the drains of MN1 and MPF) and RL in series with CL, all in parallel. gm and gds come from the operating point, CO and CL from the kit's area capacitance, and RL from a copy of it in the same run. The measurement code has its own tests in the same file.

Limits
------

- The kick is run with ideal switches and capacitors, not with the biquad's own switches and plan.
- VCMQ is loaded by gate devices of the pairs' sizes, not by the OTAs, so the pairs' kick-back onto VCMQ is not run.
- IBIAS is an ideal sink in the bench, so the noise of the bias cell's output is left out. In band it is common to VCMI and VCMQ.
- VCMQ carries 13.2 to 17.0 uVrms in band with VCMI, mostly the flicker and thermal noise of MNS and MPS in about equal parts. That noise is common to both outputs and is not in noise_uvrms.
- VCMI settles within 1 mV 1.2 to 2.7 us after IBIAS steps on, most slowly at ss_cold, where MPS charges CG. The bias cell's own settling after EN comes on top of that, and no run has the two together.
- The output impedance peaks at 16 to 21 MHz, above the band of the row, and reaches 330 Ohm there at ss, 125 C with passives low. The kick runs leave at most 0.14 mV on VCMI 70 ns after each kick.
