Design review
=============

The design review of the postfilter plan found fourteen failing cases before
any block was designed. The architecture was changed for each of them, and no
limit was eased. A case is covered by the testbench, test or sign-off row named
in the last column. While the part that carries that check is not built, the
column reads open and names the check that will cover the case.

The figures of the failing cases are those of the review, which worked them
with numpy models of Eqs. 2.14 and 2.17 of the thesis "The Design of a
Postfilter for a Delta-Sigma Digital-to-Analog Converter", a period-by-period
charge model and small ngspice runs of one to 160 devices on the kit's models.
The review's scripts are not part of the project and were not run again here.
Where the project has since reproduced or replaced a figure, the last column
names the command that gives it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The 30 dB row at 224 kHz cannot see the notch. With C1'' doubled the
       zero moves to 158.2 kHz, and with C1'' removed there is none, yet the
       low-pass alone still gives 52.1 dB at 224 kHz. A C1'' fault aimed at
       that row would never fail, and neither would a 30 dB mismatch run.
     - Breaks sign-off and release.
     - The notch is held by notch_depth (60 dB at 224 kHz) and by notch_mc at
       60 dB in each of 30 samples. The C1'' fault is judged by notch_depth.
     - Partly. The charge model of ``python -m veelay.filter`` gives the
       zero at 158.2 kHz and 52.1 dB at 224 kHz with C1'' doubled in the
       thesis's values, and 52.1 dB with no zero with C1'' removed, both held
       by ``tests/test_filter.py``. The fault with C1'' doubled and the
       notch_mc row are open.
   * - 2
     - With the start-up pull-down opened, the bias parks at 29.8 pA at tt and
       still reads as settled when the 1 percent band is taken around the
       run's own end value. At ff_hot with 0.3 pF of decoupling, leakage
       starts it within 5 us.
     - Breaks the fault check.
     - The wake reference is an ``.op`` of the same netlist with EN high and
       nodesets at the running bias. A waveform that never enters the band
       fails and prints its window. The start-up trips well below the running
       gate voltage at every corner.
     - Partly. The wake bench of the bias cell (``python -m veelay.bias_bench``,
       bench wake) takes its running value from a run started near the
       running bias, not from an ``.op``, and a current still outside the
       band in its last period reads the run's 8 us. With the fault
       ``bias_no_startup`` the OTA output currents stay at -0.19 nA to 27 pA and
       bias_settle_us reads 8 us at tt, ss_cold and ff_hot, which fails the
       project row bias_wake (doc/bias.rst, section Start-up fault).
       ``tests/test_wake.py`` holds the measurement to stuck,
       never-settling, missing and garbled waveforms. The locked row wake
       waits for the top schematic.
   * - 3
     - The response bench starts with every integrator railed. A step at
       t = 0 in a 300 us window reads +25.5 dB at 20 kHz and +86 dB at
       200 kHz. At -63 dB, 0.2 dB of a 10 mV step is 0.16 uV, which is below
       the default vntol.
     - Blocks passband, model_match and notch_freq.
     - The integrators are held at their zero-signal charge while EN is low.
       The step of 0.1 to 0.25 V comes 20 us after EN, vntol is reduced and
       the run lasts 220 us.
     - The response bench (``python -m veelay.filter_bench response``, run
       by ``signoff run signoff/postfilter.toml``) holds the biquad and the
       deglitcher at their zero-signal charge, releases them, steps VIN by
       0.2 V 24 periods after the phases start, subtracts a run without the
       step and records 1,000 periods after it. Its measurement refuses a
       railed or moving start and a record that has not decayed
       (``tests/test_response.py``). It refuses the records of ss_cold and
       ff_hot today (misses:response:drift), and its model_error_db stands
       on a numerical floor above about 150 kHz (misses:response:floor).
   * - 4
     - Sampling C21 against VREF centres VOUT on VCMI. A 0.25 V tone then
       swings VOUT from 0.078 to 0.522 V, where the second stage has a gm/gds
       of only 1.7 to 2.8, and THD lands near -40 dB. C21 is not bottom-plate
       sampled either.
     - Blocks thd.
     - C21 samples V2 against VCMI through an NMOS switch that opens early,
       so VOUT equals V2 at DC and is centred on VREF.
     - Open. The thd bench at the three corners, and an operating-point test
       of VOUT.
   * - 5
     - VCMI takes the reset charge of every switched capacitor, and every
       virtual ground follows it. A VCMI made from the bias current (6.7 kOhm
       with 20 pF) removes the notch, leaving -44 dB at 224 kHz and no zero
       between 150 and 300 kHz. More decoupling makes it worse.
     - Blocks notch_depth, notch_freq and model_match.
     - VCMI is driven by a buffer of at most 300 Ohm up to a few MHz with a
       small decoupling capacitor, and the OTA inputs take a separate quiet
       copy. The buffer current is part of the supply budget.
     - The VCMI buffer (``cells/vcmi.spice``) and the row vcmi_zout of its
       own bench (``python -m veelay.vcmi_bench``), which reads 164 to 189 Ohm
       up to 5.6448 MHz at tt, ss_cold and ff_hot. The notch bench reads
       83.6 to 97.5 dB at 224 kHz in 30 mismatch samples at tt with that
       buffer in the circuit (row notch_mc, pending while it is about
       postfilter).
   * - 6
     - A coupling of 1.1 fF from VIN into the virtual ground of OA2, or of
       0.4 fF into that of the deglitcher, uses all 0.2 dB of model_match at
       200 kHz. A model built from unit counts cannot see it.
     - Threatens model_match.
     - The model takes its capacitances from the netlist under test, coupling
       included. The virtual grounds are shielded with VSS metal, and the
       layout check fails above 0.1 fF into any virtual ground.
     - Partly. The charge model takes a coupling from VIN, V1, V2 or VOUT
       into each virtual ground. With the capacitor plan,
       ``python -m veelay.filter`` gives 0.37 fF into OA2's virtual ground
       and 1.02 fF into the deglitcher's for 0.2 dB at 200 kHz, since the
       plan's C1'' is 64 fF. In the signed-off ``cap_array`` (OA1's group)
       the extraction of ``make cap-report`` gives 1.77 fF from C11's bottom
       plate into CA's top plate, OA1's virtual ground, where 28.8 fF would
       move the gain at 200 kHz by 0.2 dB (Common-centroid MIM array,
       section Figures). model_match is open, and the layout check does not measure
       coupling yet.
   * - 7
     - Rounding every capacitor to 0.5 percent with a single unit size gives
       1,633 units and 163 pF (CB alone is 110.5 pF) on 0.136 mm2, OTA loads
       near 7.5 pF and 15 to 23 minutes of extraction.
     - Drives the findings 9 and 12.
     - Each of the three capacitor groups has its own unit size (about 25, 25
       and 100 fF) and a whole factor chosen by the response rows (8, 5 and
       2). This gives 807 units and 24 pF in all.
     - ``python -m veelay.filter`` chooses the factors and unit sizes, and
       ``tests/test_filter.py`` holds them. The least units that meet the
       response rows with margins are 8, 5 and 1 (780 units), and the unit
       sizes of least area at 38 uVrms of kT/C are 29.8, 12.8 and 247 fF,
       22.5 pF in all (Filter equations and capacitor plan, section
       Capacitor plan). The group of OA1 is drawn and signed off as
       ``cap_array``, 475 units with its dummy ring on 14489 um2. The pex
       check of ``signoff run signoff/postfilter.toml`` took 4 to 6 s for all six
       cells in the CI runs of this landing.
   * - 8
     - A constant-gm bias on res_xhigh_po makes gm follow 1/R. At ss_cold gm/C
       is then 0.66 to 0.77 times its tt value, at ff_hot 1.33 to 1.66 times,
       and the current spreads by 2.3 to 2.8 times. ngspice applies no
       temperature coefficient to res_xhigh_po.
     - Degrades idd_active.
     - The OTAs are sized at ss_cold and the current is judged at ff_hot. A
       switched-capacitor reference resistor is built and compared, and a
       crossing run applies the tc1 of the kit.
     - Open. idd_active at ff_hot, the bias comparison and the crossing run.
       Case 2 of the second review below tightens this finding.
   * - 9
     - With the first capacitor plan the active current comes to 520 to
       610 uA at ff_hot, of which 64 uA is clock drive for switches sized for
       4.5 pF.
     - Blocks idd_active.
     - The fixes of findings 5, 7 and 8. The clock current is budgeted from
       the gate capacitance of the switches.
     - Open. idd_active.
   * - 10
     - Settling to 0.01 percent in 80 ns needs 23 MHz of loop bandwidth at
       ss_cold. A transmission gate of 1/0.35 and 2/0.35 is 315 kOhm at VREF
       (0.6 V) there, and at 40 percent duty the short phase is only 70.9 ns.
     - Degrades thd and model_match.
     - Settling to 0.05 percent within the short phase at ss_cold, a phase
       margin of at least 70 degrees and a CLK duty of 45 to 55 percent. The
       signal switches are sized at ss_cold, with gate-boosted NMOS switches
       as the fallback.
     - Partly. The ota, ota2 and ota_deglitcher benches of ``signoff run
       signoff/postfilter.toml`` run each extracted OTA in its own loop of
       the filter at tt, ss_cold and ff_hot at -40 and 125 C, and the rows
       ota_settle, ota2_settle, deglitcher_settle, ota_pm and ota2_pm hold
       at all six points: the settling times are at most 74.2, 73.3 and
       75.9 ns against 77.7 ns, and the margins at least 70.7 and 70.6
       degrees. deglitcher_pm reads 63.5 degrees at ff_hot, 125 C and stands
       on signoff/pending until met (Two-stage Miller OTAs, sections After
       extraction and Limits of this sizing). The switch bench of ``signoff
       sim signoff/postfilter.toml switch --corner ss_cold`` on the extracted
       gate gives 14.10 kOhm at 0.6 V and 35.7 ns to settle C12 to 0.05
       percent through the gate and an NMOS switch, against the 37.5 ns left
       to the switches (Transmission gate, section Sizing). model_match,
       passband and thd are open.
   * - 11
     - An OTA sized for speed alone (a 20/0.5 input pair) has 22 uVrms of
       input flicker noise in band. Through the noise gain of 1.89 of OA1 the
       output reaches 64 uVrms in all.
     - Blocks noise.
     - OA1 and the deglitcher OTA are held to 9 uVrms of input flicker noise
       at ff_hot, and the feedback factor and mirror pole are sized with that
       large pair.
     - Partly. ``python -m veelay.ota_sizing`` holds ``ota`` (OA1) and
       ``ota_deglitcher`` to 9 uVrms at ff_hot and prints the worst figure:
       6.57 and 7.28 uVrms on the committed sizes, which the ota benches of
       ``signoff run signoff/postfilter.toml`` also print after extraction
       (Two-stage Miller OTAs, section After extraction). No row judges this
       figure, and the noise row is open.
   * - 12
     - The first bench plan asked for about 120 CPU minutes of simulation plus
       extraction, which is over 60 minutes on 2 cores. A 2 ms noise run takes
       19 minutes per corner, and trnoise with 1 ns steps passes the 30-minute
       run limit of signoff.
     - Breaks CI.
     - The benches are shortened to the bench table of the architecture
       (section Verification), and kT/C is one trrandom value held for each
       phase. The cost of one period is measured on the extracted postfilter
       and the benches are cut until CI fits.
     - The wall time of the CI run, quoted at every landing. The cost of one
       period stays open until the extracted postfilter exists.
   * - 13
     - With VIN changing just after the rising CLK edge, making CLK high the
       phase of OA1 moves the C11 path one period against C1''. The gain at
       200 kHz is then -60.2 dB against -63.1 dB in the model, with the zero
       at 227.5 kHz.
     - Blocks model_match.
     - CLK high is the phase of OA2.
     - Partly. The charge model of ``veelay.filter`` takes CLK high as OA2's
       phase with VIN changing in it, and equals Eq. 2.14 then
       (``tests/test_filter.py``). The schematics are written from the same
       wiring table (``tests/test_switched.py``), and the sine bench
       (``signoff sim signoff/postfilter.toml sine --schematic --corner tt``)
       reads 0.27 dB from that model at 179.2 kHz. model_match is open
       (misses:response:floor).
   * - 14
     - A kT/C source sized to the PSD, with a 5 ns noise step across an RC of
       0.5 ns, reports about a fifth of the kT/C power.
     - Blocks noise by hiding it.
     - kT/C is one trrandom value per phase with a variance of kT/C.
     - Open. The comparison of the noise sources with ``.noise`` on a static
       case, with the switches held in one phase.

Second review
-------------

A second review of the plan, made from the architecture and the specification
alone, raised five cases. The review found that all five hold for the plan as
written. It worked them with one ngspice run of a single res_xhigh_po, numpy
models of Eqs. 2.14 and 2.17 and a chi-square count, and built no circuit of
the design. Those scripts were not run again here, except for the resistor
coefficient of case 2, whose figures below come from the command named there.
Each case touches a part that is not built. The fix given for each is the
rule that the part must carry, and the case stays on the pending list until
its check exists. The filter figures below come from Eqs. 2.14 and 2.17 with
the capacitor ratios of sections 2.1 and 2.2 of the thesis, evaluated in the
z-domain. The nominal cascade gives -63.1 dB at 200 kHz, which
``python -m veelay.filter`` also prints for the ideal cascade (-63.09 dB).

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - While EN is low the VCMI buffer is off with every other bias. If VCMI
       sags to 0 V, C22 holds 0.6 V and VOUT steps to about 0.9 V when EN
       rises. EN also releases the resets and the phases at once, so the
       switches run for up to 3 us (17 periods) into unbiased OTAs. An error
       of 0.3 V on CA or CB decays with the 11.4 us envelope of the biquad
       and takes 62 to 66 us to fall below 1 mV at VOUT. The wake row looks
       only at bias currents, and every other bench starts after settling.
     - No row sees it. The filter wakes late and from an unknown state.
     - After EN rises, the integrator resets stay closed and the phases stay
       stopped until the bias and VCMI have settled, and the capacitors take
       their zero-signal charge from the live VCMI. The postfilter reports
       the error and settling time of VOUT after EN.
     - Partly. After an EN edge with VDD up, the bias cell's READY rises
       0.77 to 1.63 us after its last OTA current has settled at every point
       of ``veelay/bias_points.toml`` (row bias_ready), and it stays low with
       CLK stopped (row bias_ready_stopped). The resets and phases that
       READY must hold, and the VOUT figure, wait for the clocks and the
       postfilter.
   * - 2
     - ngspice leaves out the temperature coefficient of res_xhigh_po. One
       resistor (W = 0.35 um, L = 10 um, 1 V, tt) draws 13.60 uA at -40, 27
       and 125 C in ngspice 45, because the kit writes its body as a
       voltage-dependent resistor, for which ngspice drops the tc1 and tc2 of
       the model. The models under libs.tech/combined, which signoff loads,
       give the body tc1 = -1.47e-3 - 5e-7 x rsheet and tc2 = 2.7e-6/K^2
       about a tnom of 25 C, with rsheet of 1700, 2000 and 2300 Ohm at the
       low, nominal and high resistor corners, so tc1 is -2.32e-3, -2.47e-3
       and -2.62e-3/K. Against the value that ngspice holds, R is then 0.795
       times at 125 C on the low corner (ff_hot) and 1.182 times at -40 C on
       the high corner (ss_cold), or 0.799 and 1.188 times its 27 C value.
       The current of a beta multiplier goes as 1/R^2 while its gm goes as
       1/R, so the 265 to 322 uA of the budget at ff_hot become 419 to
       509 uA, and 586 to 711 uA once R is lowered by 1.182 to restore gm at
       ss_cold, before the clocks. idd_active still passes in simulation.
       The older models under libs.ref write the term as 5e-7 x var_mult x
       rsheet, with var_mult of -0.15, 0 and 0.15, which gives -1.32e-3 to
       -1.62e-3/K, and in the same steps 331 to 402 uA, or 413 to 501 uA
       with R lowered. The combined models thus take the whole sheet
       resistance where the older ones take only its variation, and the kit
       does not say which is meant, so the bias must hold with either. ``python -m
       veelay.resistor_tc`` prints these figures for both model sets and
       the ngspice current of the resistor above.
     - Breaks idd_active in silicon while the row passes.
     - The bias is sized and compared at each corner with res_xhigh_po moved
       by its tc1 and tc2, and the switched-capacitor reference is taken if
       the resistor version exceeds 400 uA at ff_hot. A ``.param`` of the
       sheet resistance, before or after the ``.lib`` line, does not move the
       value of the kit, so the coefficient must be applied to the resistor
       itself.
     - Open. The bias comparison and idd_active at ff_hot with the
       coefficient applied.
   * - 3
     - The noise budget and bench hold only kT/C and OTA noise. Noise between
       the switched VCMI and its quiet copy enters every switched branch. With
       C11 and C12 as inverting branches it reaches VOUT with a gain of 2.89
       at DC (1.89 through OA1 and 1 through the deglitcher). A buffer with
       15 uVrms of in-band flicker noise then takes the budgeted 48 uVrms to
       65 uVrms, while the bench still reports 48.
     - Breaks noise while the bench passes.
     - The VCMI buffer, the quiet copy and the bias enter the noise budget
       and bench from ``.noise`` of their extracted circuits, with shared
       sources kept correlated, and the buffer has its own in-band noise
       limit. Eq. 2.14 holds equally with C11 and C12 as non-inverting
       branches and C13 inverting. That choice lowers the gain to 0.89 at DC
       and 1.1 for flicker noise, against 2.9.
     - Open. The noise bench and the noise sum, with the VCMI buffer.
   * - 4
     - About 400 us of the noise run remain after settling. The bins are
       then 2.5 kHz apart with about 9 in band, so the rms figure has 18
       degrees of freedom and a spread of 17 percent. A filter with a true
       70 uVrms reads below 60 uVrms with a probability of 0.22, and the
       fixed seed repeats that pass in every CI run. A filter at the budgeted
       48 uVrms reads above 60 uVrms with a probability of 0.06.
     - A failing filter can pass noise for good.
     - The figure of the noise row is the sum of the noise of each source
       times its simulated transfer to VOUT, folding included, at every
       corner. The transient run stays as a coarse check. A spread of
       3 percent would need 31 times the run, more than 6 CPU hours for the
       three corners.
     - Open. The noise bench.
   * - 5
     - The port table gives VIN no timing, and the clock generator has no
       limit on its delay. If C11 takes VIN in phase 2, which ends a
       generator delay after CLK rises, a DAC change 1 ns after the edge with
       phase 2 ending 3 ns after it puts the next sample on C11. The C11 path
       then runs one period early against C1'', and the gain at 200 kHz is
       -60.2 dB against -63.1 dB. The benches change VIN at 5 ns. If the
       delay exceeds 5 ns at ss_cold, the passband, the notch position and
       the 64.2 dB at 224 kHz still pass there, and model_match runs only
       at tt.
     - Breaks model_match in use while every row passes.
     - The port table states the earliest and latest VIN change after CLK
       rises, and the response bench runs at both. The switch that ends the
       C11 sample must open outside that window at every corner. With C11 as
       the non-inverting branch of case 3, C11 samples VIN in phase 1 and
       opens near the falling CLK edge, away from the change.
     - Partly. C11 samples VIN in phase 2, whose early switch opens 1 ns
       after CLK rises in the benches, and the response bench changes VIN
       8 ns after the edge at every corner and 30 ns after it at tt
       (figures early_* and late_*). The delay of the clock generator's
       phase 2 is open until the clocks are built.

The first OTA in the filter's loops
-----------------------------------

The first OTA met its sizing conditions in the ota bench but was then placed in the filter's own loops, which raised five more cases. The figures below come from ``python -m veelay.ota_sizing --check --sizes tests/cases/ota_sizes_first.toml``, which runs the first sizing, extracted by Magic through ``signoff extract``, in the loops of OA1, OA2 and the deglitcher at eight points, with IBIAS from the bias law and the resistor's coefficient applied. They were run under the first law and at the sizing's eight points of that time, so the command now gives other figures. Each settling time is the slower of a step up and a step down, to 0.05 percent, and each margin is read by Tian's probe at the inverting input. The deglitcher's loop was run with the same OTA.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The first OTA does not settle in the short phase. With CA, C11, C12 and C13 of the capacitor plan, the transmission gates and the NMOS virtual-ground switches, OA1 settles in 140.2 ns at ss_cold and OA2 in 164.0 ns at ff_hot, against 77.7 ns, which is 45 percent of the clock period less 2 ns of non-overlap.
     - Breaks model_match, passband and thd.
     - The OTAs are sized by ``python -m veelay.ota_sizing`` in those loops, and each design is run on its own extracted layout.
     - The rows ota_settle, ota2_settle and deglitcher_settle of ``signoff run signoff/postfilter.toml``, on ``ota``, ``ota2`` and ``ota_deglitcher``.
   * - 2
     - A zero of Cc and Rz just below the gain-bandwidth leaves a slow tail that an AC bench does not show. At ss_cold OA1's loop gain crosses at 21.9 MHz with 78.9 degrees of margin, for which a two-pole loop settles in 41.8 ns (``veelay.ota_check.two_pole_settling``), while the transient takes 140.2 ns.
     - Hides a failing settling time behind a good margin.
     - Settling is measured by a transient in each loop, and the margin is compared with the overshoot of a small step and the settling time with the two-pole loop.
     - The settle rows, and ``tests/test_ota_check.py``.
   * - 3
     - The ota deck takes its margin with INP driven and INN held, unloaded but for 1.5 pF, while the filter's loops close at INN through their capacitors. At ff_hot, 125 C the deck reads 50.0 degrees (ol_pm_deg of ``signoff sim signoff/postfilter.toml ota --corner ff_hot`` on the first OTA), while Tian's probe reads 48.0 degrees in OA1's loop, 42.2 in OA2's and 36.3 in the deglitcher's.
     - Overstates the margin of OA2 and the deglitcher.
     - The margin rows read the loop gain at the inverting input of each loop, and the deck's figure is printed as ol_pm_deg with no row.
     - The rows ota_pm, ota2_pm and deglitcher_pm.
   * - 4
     - The deglitcher's OTA drives 2 pF and 100 kOhm besides C22 and C21. The first OTA gives it 36.3 degrees and 189.7 ns at ff_hot, and 55.0 dB of DC gain there.
     - Breaks the deglitcher's settling.
     - The deglitcher has an OTA of its own, ``ota_deglitcher``, sized in its loop with its load. OA2 has one too (``ota2``), since its flicker noise does not reach the output, and ``ota`` serves OA1.
     - The rows deglitcher_settle and deglitcher_pm on the cell ``ota_deglitcher``.
   * - 5
     - Rz is a res_xhigh_po, whose coefficient ngspice drops. With the kit's coefficient Rz is 0.795 times its simulated value at ff_hot, 125 C and 1.182 times at ss_cold, -40 C, a spread of 1.49 on top of the resistor corners.
     - Hides a lower margin at ff_hot.
     - The optimiser and the ota benches scale the body length of every res_xhigh_po by the kit's factor at the run's temperature (``veelay.ota_loops.scale_resistors``), and print the factor.
     - resistor_factor of the ota benches, and the tests of ``scale_resistors``.

Third review
------------

After the OTAs were sized, a third review weighed the first current law against the supply budget, working from the architecture, the specification and the extracted figures without simulation. Its cases are 20 to 24 of the third round of "Design review of the postfilter plan". The figures below come from the runs of this project named in the last column, and the tables they name are in the sections Least current and Bias of the OTA notes.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Ten percent of settling margin at ss_cold (69.9 ns) needs more IBIAS than the first law gives there. The least-current table confirms it: OA1 needs 3.93 uA at ss_cold against the first law's 3.38 uA, OA2 3.60 against 3.12 and the deglitcher 4.25 against 3.21. The review's remedy of wider signal switches does not hold for these loops. Both switches of every plate widened by 1.5 and 2 times take OA1's settling at ss_cold only from 74.20 to 73.60 and 73.03 ns, because the settling tail there comes from the zero of Cc and the poly Rz, not from the switches. Halving Rz takes it to 54.2 ns.
     - Threatens idd_active.
     - The law is fitted to the least current of each OTA at every corner and crossing, and the switches are left as they are.
     - The least-current table (``python -m veelay.ota_current --write``), and the misses row bias_law:ota_supply with the law's peak.
   * - 21
     - A reference across res_xhigh_po gives its most current with passives low at 125 C, where the MIM units are smallest.
     - Hides a failing idd_active.
     - The law is judged at the crossings of ss and ff with passives low and high at -40 and 125 C, and a reference across res_xhigh_po is fitted beside the one that follows the MIM capacitance.
     - ``python -m veelay.bias_law``, which fits both to the same table at the ten points and prints the peak of each.
   * - 22
     - A switched-capacitor reference driven from the filter's phases never starts, and an .op of it carries no current.
     - Breaks wake and the start-up fault.
     - The reference takes its own phases from CLK whenever EN is high, and the wake bench's running value is a period average.
     - The bias cell's reference makes its own phases from CLK gated by EN
       only. The wake bench takes the running value as the average of 16
       whole periods of a run started near the running bias, and the ripple
       of each OTA's tail current is 0.10 to 0.20 percent peak to peak, with
       bias_settle_us of 1.95 to 2.30 us at every point
       (``python -m veelay.bias_points``, doc/bias.rst). The start-up fault
       parks the currents at tens of pA and fails bias_wake.
   * - 23
     - The review held that the margin barely moves with IBIAS, since the tail and the second stage mirror one device. The runs show otherwise. OA1 needs 4.39 uA at ff_hot to hold 70 degrees against 3.01 uA to settle, and at ss_cold it keeps its rows only up to 5.51 uA. The deglitcher's margin at ss_cold is 54.0 degrees already at the 4.25 uA that settles it.
     - Wastes current and blocks deglitcher_pm.
     - The margin is reached by sizing where a sizing holds it. A search of 40 trials for each design with the new settling limit found none, and a tracking triode Rz cannot be biased at 1.2 V at ss_cold (section Nulling resistor), so current holds the margin rows of ota and ota2 at the points of the rows, and the law stays under the most current that keeps each design's rows, which leaves the deglitcher short of its settling margin at ss_cold.
     - The rows ota_pm, ota2_pm and deglitcher_pm at every point, and the margin and most-current columns of the least-current table.
   * - 24
     - The OTA's bias diode (16 um2) against its tail mirror (80 um2) gives several percent of tail current, and no run measured it.
     - Hides a failing settling row.
     - The least current is raised by three sigma of each OTA's bias current from a mismatch run at ss_cold and ff_hot.
     - ``python -m veelay.bias_mismatch --write`` (section Bias mismatch), and the three_sigma of each design in ``veelay/bias_law.toml``.

Fourth review
-------------

The fourth round of "Design review of the postfilter plan" found that the plan shorted the integrating capacitors while EN was low. The figures of case 25 are the review's, which were not worked again here.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - At rest V1, V2 and VOUT sit at VREF and the virtual grounds at VCMI, so CA, CB and C22 each hold VREF minus VCMI, 0.3 V. A capacitor shorted while EN is low starts its OTA output 0.3 V low, and the biquad's mode then needs about 65 us to bring VOUT within 1 mV (the review's figure, not run here), while a biased OTA fights the reset.
     - Blocks vout_after_enable, and threatens model_match and passband.
     - Every capacitor is held at its zero-signal charge, with each OTA's second stage off, until the release.
     - The hold of the biquad and the deglitcher (doc/biquad.rst, section Hold), the OTA's HOLD input (doc/ota.rst, section Hold input), and the project row hold_release of the response bench (``python -m veelay.filter_bench response``), which holds V1, V2 and VOUT within 5 mV of VREF one period after the phases start at tt, ss_cold and ff_hot, as ``tests/test_hold.py`` does on the schematics. The hold is released a period before the phases start (misses:biquad:release_edge). vout_after_enable waits for the clocks and the top cell.
