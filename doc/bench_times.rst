==============================
bilclamp bench run times
==============================

1  Seconds for each bench
=========================

The table gives the wall-clock seconds of the runs of each bench in the
clean-clone run of ``.ci/run`` on 2026-12-21 (commit bd5b531), on an 8-core
machine with the integrator core extracted from its layout and the readout
from its schematic. Each figure is the time from the writing of a run's
deck or command to the last line of its log. signoff runs the benches in
parallel over the machine's cores.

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
     - 15 to 22
     - 113
     - operating point, C_F ramp and three .noise sweeps of the analog path, with the split of the folded part
   * - linearity
     - 6
     - 92 to 100
     - 569
     - 8 frames of the analog path with bench controls
   * - offset
     - 80
     - 11 to 15
     - 1050
     - operating point and 10.5 us of the integrator, 40 samples
   * - reset
     - 6
     - 64 to 72
     - 416
     - 4 frames of the integrator
   * - testcap
     - 46
     - 14 to 21
     - 837
     - 2 frames of the integrator at C_F = 1 pF, 40 samples
   * - leakage
     - 6, and 6 for the planted fault
     - 7 to 9
     - 50
     - 1 frame of the integrator at 70 C
   * - power
     - 1
     - 403
     - 403
     - 15 us of the channel with its sequencer as transistors
   * - loops
     - 9
     - 18 to 38
     - 246
     - two AC sweeps of nine broken loops (schematic)
   * - chain
     - 3
     - 225 to 238
     - 691
     - 355 us of the channel, sequencer co-simulated
   * - restore
     - 24
     - 135 to 316
     - 4658
     - 255 us of the channel, 505 us for the vcmd steps
   * - modes
     - 18
     - 107 to 125
     - 2068
     - 11 frames of the analog path at one mode with bench controls
   * - model
     - 3, and 3 for the planted fault
     - 75 to 89
     - 252
     - six block decks and the analog channel on a +200 pA step, three ngspice runs at once, then the model in Icarus
   * - logic
     - 1, and 1 for the planted fault
     - 14
     - 14
     - the sequencer's Icarus benches and the reset tests
   * - flow
     - 1
     - 165
     - 165
     - the stock OpenROAD flow on two threads and OpenSTA at two corners

The channel's spec check took 1494 s and its planted faults 128 s. The
drawn core's own configuration adds 19 s of testcap runs and about 45 s of
DRC, LVS and extraction, and the readout's 72 s of readout runs. The whole
of ``.ci/run`` took 28 minutes 23 seconds on 8 cores. A later clean-clone
run on commit 5c70aa5, which changed only documents, comments and the
measurement scripts' shared helpers, took 20 minutes 35 seconds on the same
machine with every figure the same. The cause of the difference was not
looked into, so the longer time stands as the one to plan for. The benches
hold
about 190 CPU-minutes, counting the model bench's three simulations and the
flow's two threads, so a 2-core machine needs about an hour and a half.
The restore bench holds 78 of them, and the mode bench, new in this run,
35.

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

The chain bench now reads frames 4 to 6, 100 us more than the runs above,
so ``make chain-gates`` takes about 40% longer. It was not run again on the
present circuit.
