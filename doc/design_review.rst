==============================
bilclamp design review
==============================

1  Findings
===========

The channel architecture was reviewed before design by reviewers who had no
part in it and were given only the specification and the architecture.
Findings R1 to R14 come from that review and its reading of the revised
architecture, and S1 and S2 from a later reading of both documents. The table
keeps each finding with its failing case, the fix that the design carries and
the test or run that covers it. Results are from the schematic, by the run
named below the table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Id
     - Failing case
     - Severity
     - Fix in this design
     - Covered by
     - Result
   * - R1
     - Two-sample CDS folds wideband OTA1 noise into every frame, which a
       .noise figure cannot see (e_w 12 nV/rtHz, GBW 40 MHz gives about
       5 pA in band).
     - serious
     - Sin removes the reset-phase Miller capacitor, so OTA1 keeps one
       compensation, e_w under 6 nV/rtHz at tt and a loop time constant of
       about 5 us.
     - noise bench prints irn_sampled_pa beside irn_pa at every corner
     - irn_pa 1.04 to 1.14 pA, irn_sampled_pa 2.09 to 2.88 pA (estimates)
   * - R2
     - The reset pedestal is still settling at the post-amplifier release and
       at V_i (30 mV at vint, 7 pA with no input).
     - serious
     - rst_post ends at 8 us and V_i is taken at 10 us (dt = 39 us). S2 has a
       full-size dummy, which leaves 7 to 24 mV at vint.
     - chain bench prints ioffset_pa
     - ioffset_pa -0.7 (tt, reltol = 1e-5) pA
   * - R3
     - The reset switch cannot meet 400 Ohm and 3 fC together.
     - serious
     - The reset loop drives only X through S1 and S2, and S2 and Sin are
       sized for resistance at ss_cold and charge at ff_hot, with dummies.
     - reset bench at both vcmd and every corner, chain bench ioffset_pa
     - reset err_mv 0.004 to 0.018 mV; ioffset_pa -0.7 (tt, reltol = 1e-5) pA
   * - R4
     - Node M floats below vssa during a half-period non-overlap.
     - serious
     - s1 and s3 are separated by a feed-forward chain of kit delay cells.
     - reset bench prints vm_min_v; the sequencer bench assertion that S1
       and S3 never overlap is not built yet
     - lowest M 0.146 V at vcmd 0.3 V (tt), never below vssa
   * - R5
     - The noise and loop benches have no valid operating point with the
       electrode returned to vssa, and the default gmin reads as leakage.
     - serious
     - The electrode returns to vcmd, a noiseless 10 GOhm path closes each DC
       loop, gmin is 1e-15 S, and the noise deck fails unless vint lies
       within 20 mV of vcmd.
     - noise and loops benches
     - noise and loops decks run at every corner and condition
   * - R6
     - Post-amplifier swing and full scale at G = 5 and 10 do not fit.
     - serious
     - vmid = 0.275 vdda, full scale of 300, 110 and 55 pA at G = 1, 5, 10.
     - full-scale sweep at G = 5 and 10 at ss_cold
     - not run yet
   * - R7
     - The first reset after rst_n has no defined state.
     - moderate
     - rst_n holds the restore state (Sin, S2, S3 closed, S1 open, strobes
       low).
     - chain bench from rst_n; the sequencer's reset bench is not built yet
     - chain bench starts from rst_n and reads within -0.39% at tt (one run at reltol = 1e-5 outside sign-off)
   * - R8
     - The readings include the electrode's standing current (7% of a 1 nA
       test ramp at vcmd 0.7 V).
     - moderate
     - Every reading is a stimulus frame less a frame without stimulus, and
       the tester ramp is 1 V in 50 us (2 nA).
     - testcap and chain benches
     - testcap err_pct -0.16 to +0.16%; chain err_pct -0.39% at tt (one run at reltol = 1e-5 outside sign-off)
   * - R9
     - CI time was not shown.
     - moderate
     - Benches are sized by frames, the chain runs 3 frames after rst_n, and
       the seconds of each bench are kept in the bench-time table.
     - bench-time table and the CI log
     - a whole sign-off run takes about 45 minutes, over the 30-minute aim
   * - R10
     - An arithmetic slip in the first plan.
     - minor
     - The passage was rewritten.
     - none needed
     - closed
   * - R11
     - Nothing drives the pad back to vcmd after power-up (44 frames).
     - serious
     - Restore state while rst_n is low, with Sin, S2 and S3 closed.
     - chain bench prints frames_to_valid
     - frames_to_valid 1 (tt; 1 also at ss_cold and ff_hot at default tolerances)
   * - R12
     - The swing table left out the standing current and the pedestal.
     - serious
     - The electrode returns to a bath at 0.5 V, and OTA1 keeps 85 dB over
       0.13 to 0.9 V.
     - linearity bench at both vcmd
     - inl_pct 0.26 to 0.56%
   * - R13
     - The pedestal budget contradicted its residue target, and a half-size
       dummy sized in a block bench is wrong with the sequencer's edges.
     - moderate
     - The S2 dummy is full size, from the split simulated with 2 ns edges
       through 1 kOhm. The split with the sequencer's own edges is read by the
       chain bench.
     - chain bench ioffset_pa
     - ioffset_pa -0.7 (tt, reltol = 1e-5) pA against the 5 pA target
   * - R14
     - The sampled noise missed the charge that Sin samples, and e_w rises at
       ff_hot.
     - moderate
     - e_w must hold 6 nV/rtHz at 70 C, and the sampled figure is printed at
       every corner.
     - noise bench at every corner
     - irn_sampled_pa 2.09 to 2.88 pA; e_w 6.2 to 6.4 nV/rtHz at ff_hot, over 6
   * - S1
     - After restore, an OTA1 offset of -4.5 mV leaves 212 fC on the pad that
       100 fF cannot absorb in one frame, so several frames read near zero.
     - serious
     - The sequencer forces C_F to 1 pF through the first frame after rst_n
       and gives no strobes in it.
     - chain bench frames_to_valid; a run with OTA1 offset added is not
       made yet
     - still open: with -8 mV added to OTA1 (tt, vcmd 0.3 V, one chain run at default tolerances outside CI) vint rails through frame 0 and the +200 pA step reads -52%; one frame at 1 pF absorbs about 6 mV of offset, against a measured sigma of 0.8 mV
   * - S2
     - The offset bench can pass a channel whose offset is beyond 8 mV,
       because a railed integrator compresses large offsets.
     - serious
     - Each sample starts from the operating point with Sin, S1 and S2 closed,
       and a sample whose vint is outside 0.1 to 1.0 V when the pad is read
       fails the run.
     - offset bench, 40 samples at ss_cold
     - vos_mv mean -0.24 mV, sigma 0.78 to 0.82 mV, mean -/+ 3 sigma -2.69 to +2.21 mV; no sample railed

The results are those of the whole sign-off run of 2026-12-20 (``signoff run
signoff/bilclamp.toml`` in a clean clone), except the chain figures
(ioffset_pa, err_pct, frames_to_valid), which come from one run of the
chain deck at tt at reltol = 1e-5 outside the sign-off, because the chain
runs of the whole run hit its 30-minute time-out, S1, which comes from one
chain run at tt at default tolerances outside CI, and the e_w figure of R14,
from the ota deck.
