==============================
bilclamp bench run times
==============================

1  Seconds for each bench
=========================

The table gives the wall-clock seconds of the runs of each bench in the
clean-clone run of ``.ci/run`` on 2026-12-21 (commit 77dd5fc), on an 8-core
machine with the integrator core extracted from its layout. Each figure is
the time from the writing of a run's deck or command to the last line of its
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
     - 8 to 19
     - 81
     - operating point and three .noise sweeps of the analog path
   * - linearity
     - 6
     - 57 to 84
     - 427
     - 8 frames of the analog path with bench controls
   * - offset
     - 80
     - 8 to 17
     - 860
     - operating point and 10.5 us of the integrator, 40 samples
   * - reset
     - 6
     - 37 to 56
     - 266
     - 4 frames of the integrator
   * - testcap
     - 46
     - 9 to 18
     - 538
     - 2 frames of the integrator at C_F = 1 pF, 40 samples
   * - leakage
     - 6, and 6 for the planted fault
     - 5 to 6
     - 31
     - 1 frame of the integrator at 70 C
   * - power
     - 1
     - 323
     - 323
     - 15 us of the channel with its sequencer as transistors
   * - loops
     - 9
     - 14 to 31
     - 165
     - two AC sweeps of nine broken loops (schematic)
   * - chain
     - 3
     - 117 to 137
     - 375
     - 255 us of the channel, sequencer co-simulated
   * - restore
     - 24
     - 87 to 193
     - 2907
     - 255 us of the channel, 505 us for the vcmd steps
   * - model
     - 3, and 3 for the planted fault
     - 57 to 64
     - 182
     - six block decks and the analog channel on a +200 pA step, three ngspice runs at once, then the model in Icarus
   * - logic
     - 1, and 1 for the planted fault
     - 12
     - 12
     - 11.4 ms of the sequencer RTL with the model, and the reset tests on the RTL and on the gate netlist, in Icarus
   * - flow
     - 1
     - 141
     - 141
     - the stock OpenROAD flow on two threads and OpenSTA at two corners

The drawn core's own configuration adds 19 s of testcap runs and about 30 s
of DRC, LVS and extraction, and the planted faults 72 s of the channel's
run. The whole of ``.ci/run`` took 16 minutes 7 seconds on 8 cores. A later
clean-clone run on commit be0fe89, whose benches and figures are the same,
took 22 minutes 2 seconds on the same machine. The
benches hold about 110 CPU-minutes, counting the model bench's three
simulations and the flow's two threads, so a 2-core machine needs about an
hour.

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
