==============================
bilclamp bench run times
==============================

1  Seconds for each bench
=========================

The table gives the wall-clock seconds of the ngspice runs of each bench in
the clean-clone run of ``.ci/run`` on 2026-12-21 (commit 66ae23f), on an
8-core machine with the integrator core extracted from its layout. Each
figure is the time from the writing of a run's deck to the last line of its
log. signoff runs the benches in parallel over the machine's cores.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 14 48

   * - Bench
     - Runs
     - Seconds a run
     - Seconds in all
     - What a run simulates
   * - noise
     - 6
     - 10 to 14
     - 72
     - operating point and two .noise sweeps of the analog path
   * - linearity
     - 6
     - 93 to 100
     - 575
     - 8 frames of the analog path with bench controls
   * - offset
     - 80
     - 9 to 17
     - 990
     - operating point and 10.5 us of the integrator, 40 samples
   * - reset
     - 6
     - 45 to 57
     - 308
     - 4 frames of the integrator
   * - testcap
     - 46
     - 10 to 18
     - 608
     - 2 frames of the integrator at C_F = 1 pF, 40 samples
   * - leakage
     - 6, and 6 for the planted fault
     - 6 to 9
     - 42
     - 1 frame of the integrator at 70 C
   * - power
     - 1
     - 325
     - 325
     - 15 us of the channel with its sequencer as transistors
   * - loops
     - 9
     - 18 to 27
     - 200
     - two AC sweeps of nine broken loops (schematic)
   * - chain
     - 3
     - 118 to 140
     - 391
     - 255 us of the channel, sequencer co-simulated
   * - restore
     - 21
     - 102 to 207
     - 2923
     - 255 us of the channel, 505 us for the vcmd step

The drawn core's own configuration adds 26 s of testcap runs and about 50 s
of DRC, LVS and extraction. The whole of ``.ci/run`` took 17 minutes on
8 cores. The benches hold about 107 CPU-minutes, so a 2-core machine needs
about an hour.

2  Recorded long runs
=====================

``make chain-gates`` runs the chain bench at tt with the synthesised
sequencer as kit-cell transistors at reltol = 1e-5. It was run once on
commit 56a5c0e, with the extracted core before its control lines were
shielded, and took 58 minutes. The co-simulated chain on the same circuit
is given beside it.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Run
     - err_pct
     - vint_err_pct
     - ioffset_pa
     - pedestal_mv
     - frames_to_valid
   * - ``make chain-gates``, sequencer as transistors
     - -2.026
     - -1.394
     - -18.83
     - 29.55
     - 3
   * - chain bench, sequencer co-simulated
     - -2.028
     - -1.412
     - -19.18
     - 29.25
     - 3

The two agree within 0.02% of the step and 0.4 pA. An earlier
``make chain-gates`` run on commit 976138f, on the schematic, took
61 minutes and read -0.40%, 1% above the co-simulated chain, because the
bench's C_F reference then took the 1 fF of cshunt that the kit-cell runs
need (design notes, section 4.4).
