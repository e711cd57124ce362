Verification cost
=================

The sign-off runs every bench of ``signoff/postfilter.toml`` at every corner of its rows, and CI must end within 60 minutes on two cores. The filter's benches dominate that time, because each transient carries the biquad's and the deglitcher's 780 MIM units, 15 transmission gates, 15 NMOS switches, three OTAs and the VCMI buffer at the clock's 5.6448 MHz. Each ngspice run prints its own analysis time (``rusage all``), and the filter's benches print it per simulated microsecond as cpu_s_per_us.

Cost of a simulated microsecond
-------------------------------

.. list-table:: filter benches on the schematics, ngspice 45 on one thread, reltol 2e-3 with the gear method
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - response (run with the step, 8 ns)
     - 1.62 s
     - 1.97 s
     - 1.71 s
   * - notch (nominal run)
     - 1.57 s
     - 1.54 s
     - 1.38 s

The figures come from ``signoff sim signoff/postfilter.toml response --schematic -D late=tt`` and ``signoff sim signoff/postfilter.toml notch --schematic --samples 0`` at the head, run side by side with other benches on six cores. Against the plan's probe of 1.74 s per microsecond with the 807 MIM units, the filter with its switches, OTAs and VCMI buffer costs about the same at reltol 2e-3. At reltol 1e-3 it cost about 30 percent more, and the records of ss_cold and ff_hot then did not decay within the bench's bound. The held part of each run before the release costs almost nothing, since no source moves.

Floors of the benches
---------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - Simulated time of one run
     - What sets it
   * - response
     - 2 at each corner (without the step and with the step at 8 ns); the step at 30 ns only at the corners of ``-D late=``
     - 1,052 periods, 186.4 us
     - 24 periods of the held phase and the first phase period, 20 settled periods before the step, and 1,000 periods after it, in which the biquad's slow mode (an envelope of 64 periods) falls below 1e-5 of the impulse response's peak
   * - notch
     - 30 mismatch samples at tt (notch_mc)
     - 170 periods, 30.1 us
     - 126 periods of window, exactly five cycles of 224 kHz, after 20 periods of the pole transient, which the fit takes out with the model's natural modes
   * - sine
     - none (no row reads it)
     - 170 periods, 30.1 us
     - the window of the notch bench, four cycles of 179.2 kHz
   * - vcmi
     - 1 at each corner
     - AC, noise and a 2 us kick transient
     - the buffer alone

The run without the step cannot be shortened to its own settling, because it is subtracted period by period from the runs with the step over the whole record.

CI budget
---------

With the figures above the filter's benches take about 6 x 186 us x 1.8 s = 34 CPU minutes for the response bench and 30 x 30 us x 1.6 s = 24 CPU minutes for notch_mc. The sign-off before them (DRC, LVS and extraction of the drawn cells, the ota, wake and VCMI benches, and the faults) and the build, test and extraction steps of ``make test`` take about 35 CPU minutes more. That is about 93 CPU minutes, or 47 minutes on two cores if the work shares them evenly. The run with the step at 30 ns would add 5 CPU minutes and is left to ``-D late=tt``. A run of CI on two cores at reltol 1e-3 with the late run took more than 60 minutes, which is why both levers were taken. The wall time of each landing's CI on two cores is in its closing note.
