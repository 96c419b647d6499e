==============================
bilclamp bench run times
==============================

1  Seconds for each bench
=========================

The table gives the wall-clock seconds of one ngspice run of each bench at
its first runs with ``signoff sim`` on 2026-12-20, on an 8-core machine that
was running four to eight simulations at once. Each figure is the time from
the writing of the run's deck to the last line of its log, so it includes
the 6 to 12 s that loading the kit's models takes. A whole sign-off run makes
the number of runs given, in parallel over the machine's cores.

.. list-table::
   :header-rows: 1
   :widths: 14 14 20 52

   * - Bench
     - Seconds a run
     - Runs in sign-off
     - What a run simulates
   * - noise
     - 8
     - 6
     - operating point and two .noise sweeps of the analog path
   * - linearity
     - 90
     - 6
     - 8 frames of the analog path with bench controls
   * - offset
     - 2
     - 80
     - operating point and 10.5 us of the integrator
   * - reset
     - 16 to 34
     - 6
     - 4 frames of the integrator
   * - testcap
     - 6 to 19
     - 46
     - 2 frames of the integrator at C_F = 1 pF
   * - leakage
     - 12 to 16
     - 6, and 6 more for the planted fault
     - 1 frame of the integrator at 70 C
   * - power
     - 380 (default tolerances)
     - 1
     - the channel with its sequencer from rst_n, 106 us
   * - loops
     - 10 to 13
     - 9
     - two AC sweeps of nine broken loops
   * - chain
     - 580 to 650 (default tolerances), 2420 at reltol = 1e-5
     - 3
     - the channel with its sequencer from rst_n, 156 us

The whole-channel benches now run at reltol = 1e-5, because the sequencer's
flip-flops are resolved wrongly at default tolerances. A chain run then takes
about 40 minutes, and it sets the length of a sign-off run.
