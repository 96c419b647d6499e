==========================================
bilclamp voltage-clamp readout channel
==========================================

1  Description
==============

bilclamp is one current-readout channel of a nanopore and lipid-bilayer array
on SKY130. OTA1 holds the electrode pad ``in`` at the command voltage vcmd
through the input switch Sin and integrates the electrode current on C_F
(100 fF or 1 pF) for one 50 us frame. A T-switch resets C_F at the start of
every frame with the pad disconnected, so the reset loop drives only the
summing node X. A switched-capacitor post amplifier (G = 1, 5 or 10) follows,
then an RC low-pass and a PMOS source follower that drives the 2 pF sampling
capacitor of an off-chip ADC. The ADC samples the output at the falling edges
of samp_i and samp_f, and each frame gives

.. code-block:: text

   I = C_F (V_f - V_i) / (G dt),   dt = 37 us

A positive current flows into the pad. Full scale is +/-300 pA at
C_F = 100 fF and G = 1, and each of the six modes has its own (section 5.2).
The post amplifier, low-pass, follower and bias form one cell, the readout,
beside the drawn integrator core. A 100 fF test capacitor on X injects
C_test dV/dt when a tester ramps its far plate (tramp) during test mode.
A real-number SystemVerilog model of the channel, fitted from block
simulations at each corner, serves records too long for transistors
(section 8).

2  Blocks
=========

Each block is one SPICE subcircuit in ``ip/``. The table lists the main
figures of each block, from the schematic, as ranges over the three
corners. Those of ota_miller, postamp and sfbuf come from ``signoff sim
signoff/bilclamp.toml ota`` and ``post`` at each corner. The T-switch's
figures come from the reset and chain benches on the extracted core. Those
of lpf and bias come from single plain ngspice runs at each corner made
while the blocks were designed, whose decks are not kept in the project.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Block
     - Contents
     - Figures (tt, ss_cold, ff_hot)
   * - ota_miller
     - PMOS lvt input pair folded into degenerated NMOS sinks, cascoded PMOS
       mirror, PMOS common-source second stage, Miller Cc of 9.3 pF with a
       2 kOhm nulling resistor, about 287 uA
     - A0 89 to 107 dB over 0.13 to 0.9 V out, GBW 17.4 to 32 MHz,
       follower margin with 5.5 pF 43 to 56 degrees, e_w 5.1 to 6.4 nV/rtHz,
       1/f corner 8.5 to 11.5 kHz, systematic offset under 0.02 mV,
       input capacitance 2.3 to 2.9 pF
   * - tswitch
     - S1 transmission gate 8/0.15, S2 NMOS 4/0.15 with a 2/0.25 dummy,
       S3 NMOS 1/0.15, S2 in the isolated p-well of X at vcmd, and a
       generator of two RC delays (15 um of res_high_po, 8 by 8 um MIM)
       that makes s1, s2 and s3 from rst_int and restore
     - gaps 3.4 to 8.5 ns, pedestal 0.3 to 1.7 mV at vint
   * - cfbank
     - ten 100 fF MIM units (one fixed, nine switched on the vint side) and
       the 100 fF C_test with its plate switch
     - 1 pF to 100 fF ratio 10 by construction, 0.66 fF of extracted
       parasitic across each unit
   * - integ_core
     - OTA1, tswitch, cfbank and Sin (NMOS 3/0.15) with a half-size dummy;
       OTA1's non-inverting input is the pin vclamp
     - see sections 4 and 6
   * - postamp
     - OTA2, C1 bank of ten units, C2 of one unit, reset switch with dummy,
       gain switches on the vint side
     - gain error -0.09 to +0.004%, reset pedestal under 0.6 mV
   * - lpf
     - 150 kOhm res_high_po and 2 pF MIM
     - time constant 0.24 to 0.37 us
   * - sfbuf
     - lvt PMOS follower 640/2 in its own n-well, 85 uA current source
     - gain 0.991 to 0.993, out 0.65 to 1.39 V for vpost of vmid -/+ 0.28 V
   * - bias
     - NMOS diode for ibias, three 5 uA sinks, vmid divider of res_high_po
     - sinks 4.89 to 5.02 uA, vmid 0.275 vdda, 26 uA in all
   * - sequencer
     - 66 sky130_fd_sc_hd cells, synchronous, every output registered
     - co-simulated as RTL in the whole-channel benches, as transistors in
       the power bench, routed by the stock OpenROAD flow (section 9)

3  Pins
=======

The channel top ``bilclamp_channel`` in ``ip/channel.spice`` has these pins.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Type
     - Function
   * - vdda, vssa
     - supply
     - analog supply, 1.62 to 1.98 V
   * - vddd, vssd
     - supply
     - sequencer supply, the same voltage, joined outside the channel
   * - in
     - analog
     - electrode pad, clamped at vcmd
   * - vcmd
     - analog in
     - command voltage, 0.3 to 0.7 V
   * - ibias
     - analog in
     - 10 uA bias current sunk by the channel
   * - tramp
     - analog in
     - tester ramp for the far plate of C_test
   * - out
     - analog out
     - follower output to the ADC
   * - clk
     - in
     - 1 MHz clock, edges of 1.5 ns or faster
   * - rst_n
     - in
     - active low, holds the restore state
   * - cf_sel
     - in
     - 0 selects 100 fF, 1 selects 1 pF, taken at the next frame start
   * - gain1, gain0
     - in
     - 00 gives G = 1, 01 gives G = 5, 10 and 11 give G = 10, taken at the
       next frame start
   * - test
     - in
     - connects C_test to tramp from the next frame start
   * - samp_i, samp_f
     - out
     - CDS strobes, the ADC samples on each falling edge

4  Frame timing
===============

4.1  Frame
----------

A frame is 50 clock cycles. The sequencer is synchronous, with every output
registered, and drives the switches as listed below, in microseconds from
the frame start. sin is registered on the falling clock edge and the other
outputs on the rising edge.

.. list-table::
   :header-rows: 1

   * - Signal
     - Closes
     - High from
     - Low from
   * - sin
     - Sin, pad to X
     - 2.5
     - 49.5
   * - rst_int
     - S1 (vint to M) and S2 (M to X), after the T-switch's gaps
     - 0.0
     - 2.0
   * - rst_post
     - post-amplifier reset
     - 0.0
     - 8.0
   * - samp_i
     - V_i strobe
     - 11.0
     - 12.0
   * - samp_f
     - V_f strobe
     - 48.0
     - 49.0

cf_sel, gain and test are latched at each frame start. V_i is taken 9.5 us
after Sin closes, so the integrating loop has settled toward its lag and
the first reading after a step carries under 1% of the frame before it. The
CDS interval dt is 37 us.

4.2  T-switch sequence
----------------------

The T-switch makes s1, s2 and s3 from rst_int and restore with two RC delays
of a poly resistor and a MIM capacitor, so its gaps follow the res and cap
corners. When rst_int rises, S3 opens and S1 and S2 close one gap later.
When it falls, S2 opens first while S1 still holds M at vint, S3 closes one
gap later, and S1 opens one gap after that. Node M is held by a closed
switch whenever another switch releases its charge, and S3 never pulls on X
through a closed S2, where X sits at vcmd plus the OTA1 offset. The reset
bench prints the three gaps, which a row holds between 2 and 10 ns.

4.3  Restore
------------

While rst_n is low, the sequencer holds restore high and rst_int low, so
Sin, S2 and S3 are closed and S1 is open, and vcmd charges the pad and X
directly. After rst_n rises, a two-stage synchroniser releases the
sequencer, Sin opens on the next falling clock edge and frame 0 starts on
the rising edge after it. restore falls one cycle into frame 0, once S1 has
closed. Frames 0 to 2 run with C_F held at 1 pF and give no strobes, so the
charge that OTA1's offset leaves on the 47 pF pad, 376 fC at the
specification's 8 mV, is absorbed before the first valid frame, frame 3. A
change of vcmd is made with rst_n low, and the same restore follows it.
rst_n may fall at any point of a frame. The restore bench pulls it low with
the vcmd step 45 us into a frame and 1 us into a reset phase, where S1 and
S2 are closed and Sin is open, and both give the same first valid reading.

5  Electrical characteristics
=============================

.. _characteristics:

The table gives every row of the specification and of the project at each
corner, as the range over the row's conditions, and over the mismatch
samples where the row asks for them. The figures come from the whole
sign-off run of 2026-12-21, ``.ci/run`` in a clean clone of commit 77dd5fc,
which ended SIGNOFF PASS on both configurations. The integrator core is
simulated as extracted from its layout (capacitance only). The post
amplifier, low-pass, follower and bias are simulated from their schematics
with junction areas and estimated wire loads, and the loop margins from the
schematic. The column From names what each row simulates.

.. include:: characteristics.rst

The chain benches print further figures beside their rows, from the same
run.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Figure
     - Value
     - Note
   * - pedestal_mv
     - 0.3 to 1.7 mV
     - vint step when S1 opens in the first valid frame, vcmd 0.3 V
   * - ioffset_pa
     - 0.69 to 0.71 pA
     - zero-input CDS current less the electrode's standing current
   * - vint_err_pct
     - -1.12 to -2.09%
     - the step read from vint at the strobe times, which holds the
       integrating loop's memory and the 0.66 fF of extracted parasitic
       across C_F (0.66%)
   * - frames_to_valid
     - 3
     - frames after rst_n that give no reading, the three restore frames

.. figure:: plots/chain_tt.png

   The channel from rst_n at tt with a +200 pA step in frame 4 (chain bench,
   extracted core, other blocks schematic).

.. figure:: plots/linearity.png

   Deviation of the CDS current from its best-fit line at every corner and
   both vcmd (linearity bench, extracted core, other blocks schematic).

6  Noise
========

ngspice has no periodic noise analysis, so the noise row is a .noise
estimate. The noise bench holds the channel in its integrating state with
the 47 pF electrode and refers the output noise from 100 Hz to 5 kHz to the
pad, times sqrt(2) for the two samples of each reading, as the specification
defines the figure. That figure, irn_pa, is 1.03 to 1.14 pA over the corners
against the specification's 2.5 pA and its stretch goal of 1.5 pA.

The .noise figure leaves out the wideband noise of OTA1 that each sample
folds into the frame rate. The bench therefore also prints irn_sampled_pa,
an estimate that adds the noise at vint from 5 kHz to 20 MHz, taken over
the CDS interval at C_F = 100 fF, with two independent samples and the 49%
of their variance that falls in 100 Hz to 5 kHz. It is 2.06 to 2.85 pA
over the corners, and the real-number model draws its noise with that rms.
A seeded transient estimate (``make transient-noise``, one-off runs record,
schematic before the final T-switch) read 1.87 and 2.00 pA at tt against
2.34 and 2.46 pA of irn_sampled_pa.

.. figure:: plots/noise.png

   Input-referred current noise density at the pad at tt, both vcmd (noise
   bench, .noise estimate, extracted core, other blocks schematic).

7  Stability
============

Each loop is broken at its OTA output by a Tian probe, with the loading of
both sides kept, and its phase margin read at the first unity crossing. The
integrating loop is judged at both C_F with 0, 4.7 and 47 pF of electrode,
the integrator's reset loop with S1 and S2 in it, and the post amplifier in
its amplify and reset phases at G = 1, 5 and 10. The lowest margins are
87.9 degrees integrating, 73.1 degrees in reset and 58.1 degrees in the post
amplifier's reset phase, all at ff_hot (schematic).

.. figure:: plots/loop_gain.png

   Loop gain of the integrating loop at 100 fF with the 47 pF electrode, the
   integrator's reset loop and the post amplifier's reset loop at G = 1, at
   ff_hot (loops bench, schematic).

8  Real-number model
====================

The real-number model ``model/bilclamp_channel.sv`` follows the channel
frame by frame in SystemVerilog, driven by the sequencer's RTL in Icarus.
The pad current charges the electrode and, while Sin is closed, reaches C_F
through a first-order integrating loop of time constant tau_L, so the pad
keeps the charge of the 3 us that Sin is open and each frame remembers the
one before it. The integrator adds the clamp offset, the offset current, the
leakage into the pad and the reset pedestal, and clips at the ends of OTA1's
swing. The post amplifier applies G, and the low-pass and follower give
``out``. Each CDS reading carries a seeded Gaussian noise whose rms is the
noise bench's sampled figure, irn_sampled_pa. At 1 pF that figure is scaled
by the square root of the loop bandwidth, about 3.1 times, which is an
extrapolation, because the noise bench gives the figure at 100 fF alone.
C_test and tst_en are not modelled.

The model bench (``bench/model/run.py``) fits the parameters at each corner
from block decks of the integrator with the electrode (extracted core), of
the post amplifier, low-pass and follower, of the leakage into the open pad
and of OTA1's swing, and from the noise deck. It then reads a +200 pA step
on the model and on the analog channel as transistors, driven by bench
controls with the same timing, and prints the model's error against the
transistors. The whole-channel step is used only for that comparison. The
table gives the fitted figures and the agreement, from the run named in
section 5.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Fitted figure
     - tt
     - ss_cold
     - ff_hot
   * - C_F unit (fF)
     - 99.97
     - 114.48
     - 86.60
   * - integrator gain at 100 fF and at 1 pF
     - 0.9909, 0.9938
     - 0.9918, 0.9945
     - 0.9864, 0.9925
   * - loop time constant tau_L (us)
     - 3.86
     - 3.61
     - 4.24
   * - clamp offset (mV)
     - -0.005
     - -0.004
     - -0.015
   * - offset current with bench controls (pA)
     - -1.88
     - -0.89
     - -3.64
   * - leakage into the pad (pA)
     - 0.000
     - 0.0003
     - 0.0018
   * - reset pedestal at vint (mV)
     - 0.57
     - 0.97
     - 0.43
   * - OTA1 swing (V)
     - 0.017 to 1.743
     - 0.040 to 1.569
     - 0.015 to 1.920
   * - post-amplifier gain at G = 1, 5, 10
     - 1.0003, 5.0015, 10.011
     - 1.0003, 5.0014, 10.017
     - 1.0006, 4.9973, 10.007
   * - low-pass time constant (us)
     - 0.30
     - 0.37
     - 0.24
   * - follower gain
     - 0.9924
     - 0.9916
     - 0.9926
   * - noise of one reading at 100 fF (pA rms)
     - 2.34
     - 2.06
     - 2.75
   * - +200 pA step, transistors and model (pA)
     - 195.81, 195.63
     - 196.21, 195.96
     - 194.37, 194.37
   * - model against transistors, model.err_pct (row: -2 to 2%)
     - -0.09%
     - -0.13%
     - -0.0003%
   * - model against the step, model.readback_err_pct (row: -10 to 10%)
     - -2.18%
     - -2.02%
     - -2.82%

The leakage at tt reads zero, because vint does not move between the two
strobes of the leakage deck there.

Records too long for CI run on the model at each corner's fitted
parameters, and their results are kept in the one-off runs record, sections
7 and 8. ``make events`` replays blocking events of 250, 300 and 350 pA
lasting 2, 10 and 50 ms at C_F = 1 pF and G = 10, the smallest full scale
(550 pA) that holds the largest event with the 20 pA standing current. Every
event is read within -0.69 to -2.08% with its dwell exact to the frame.
``make linearity-full`` sweeps both C_F and G = 1, 5 and 10 to plus and
minus full scale, and no setting reaches the ends of the swing. The model is
linear inside its swing, so that sweep shows range and gain only, and the
transistors' nonlinearity is judged by the linearity row.

.. figure:: plots/events.png

   The 350 pA blocking events at tt, every frame's CDS current (model,
   ``make events`` on commit 77babbc).

.. figure:: plots/linearity_full.png

   Reading less stimulus, in percent of full scale, for the six settings at
   tt (model, ``make linearity-full`` on commit 77babbc).

9  Sequencer
============

The sequencer ``rtl/sequencer.sv`` is synchronous, with every output
registered, and is synthesised to sky130_fd_sc_hd cells. cf_sel, gain and
test are latched at each frame start. The gain code 11 is taken as G = 10.
rst_n is also the restore request after a change of vcmd. Asserting it
enters the restore state at once, and its release passes the same two-stage
synchroniser, so every restore runs the frames that follow power-up.

The self-checking Icarus testbench ``bench/logic/sequencer_tb.sv`` runs the
RTL with the real-number model at its design values for 11.4 ms. It compares
every output with the frame table twice a clock period, checks the restore
state while rst_n is low and the three restore frames after it, that no
output changes between clock edges, that rst_int and sin are never high
together, that cf, ga, gb and tst_en change only at frame starts while the
inputs toggle mid-frame, that nine restore requests made mid-run give the
restore that follows power-up, and that the model reads a known current at
every C_F and G within 10%. The reset test ``bench/logic/reset_tb.sv``
starts three sequencers with unknown registers and inputs, resets them at
different points of the clock, and counts every output that is unknown
afterwards, on the RTL and on the gate netlist with the kit's cell models.

The stock OpenROAD flow routes the sequencer on sky130hd by
``flow/run.sh``, with the slow and fast Liberty of the kit
(ss_n40C_1v60 and ff_n40C_1v95, which bracket the operating range) and a 5%
derate. OpenSTA then times the routed netlist with one corner loaded at a
time. The table gives the results of the run named in section 5.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Row
   * - logic.failures
     - 0
     - at most 0
   * - logic.unknown_outputs, RTL and gate netlist
     - 0 and 0
     - at most 0
   * - flow.violations, routing DRC and antenna
     - 0
     - at most 0
   * - flow.slack_slow_ns, worst of setup and hold
     - 0.654 ns
     - at least 0 ns
   * - flow.slack_fast_ns, worst of setup and hold
     - 0.161 ns
     - at least 0 ns

The routed sequencer holds 21 registers and 3 clock buffers, 1154 um2 of
cells on a 68 by 68 um die. The worst hold path is the reset synchroniser's
second stage at both corners. One extraction serves both corners, because
the platform has one set of extraction rules, and the fast Liberty is for
1.95 V against the top of the supply range at 1.98 V, the nearest view of
the kit.

The flow's violation count covers routing DRC and antennas. The kit's
KLayout DRC deck (sky130A_mr.drc with front end, back end and off-grid
checks) was also run once on the routed GDS of the same sign-off run and
reported no violation.

.. figure:: plots/sequencer_layout.png

   The routed sequencer, 68 by 68 um (stock OpenROAD flow of the sign-off
   run named in section 5, drawn by ``layout/plot.py``).

10  Layout
==========

The integrator core is drawn by ``layout/integ_core.py`` from device cells
of the kit's generators, with its own MIM units, and checked by
``signoff run signoff/integ_core.toml``: zero DRC errors in the KLayout deck
and in Magic's full rules, an LVS match, and the test readback of the
extracted core alone within +0.05 to +0.09% at every corner. The core is
678.9 by 115.1 um.

.. figure:: plots/integ_core_layout.png

   The integrator core: Cc at the left, OTA1 in two rows, the C_F array in
   its ring of dummies, and the switch pocket with the T-switch at the
   right.

The ten C_F units and C_test sit in a 4 by 4 common-centroid array inside a
ring of 20 dummy units. Each MIM unit has its top-plate contacts at one edge
under a narrow metal 4 strap, so the extracted parasitic across a unit is
0.66 fF. The input pair is interdigitated ABBAABBA with end dummies, and the
mirror, cascodes and sinks ABBA with end dummies. X stays on metal 4 inside
the switch pocket, where Sin, S2 and their dummies share a p-well over deep
n-well at vcmd, and vcmd ties shield it from the control lines, each of
which couples 0.16 fF or less to X.

11  Verification
================

Every row is judged by ``signoff run`` on ``signoff/bilclamp.toml`` and
``signoff/integ_core.toml`` from the benches in ``bench/``, at tt, ss_cold
and ff_hot, with 40 mismatch samples at ss_cold where a row asks for them.
ngspice has no periodic noise analysis, so the noise figure is a .noise
estimate of the integrating state times sqrt(2), as the specification
defines it, and the sampled figure is a further estimate from the wideband
noise at vint.

Block benches drive the switch controls through 1 kOhm with 2 ns edges and
start from the operating point with Sin, S1 and S2 closed. The chain and
restore benches run the sequencer's RTL in Icarus through d_cosim, with
bridges of 0.2 ns edges and 1 kOhm, and start in the restore state. The
power bench and ``make chain-gates`` run the synthesised sequencer as
kit-cell transistors.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Bench
     - Figure
     - What it runs
   * - noise
     - irn_pa, irn_sampled_pa
     - .noise of the analog path in the integrating state, both vcmd
   * - linearity
     - inl_pct
     - CDS current at 7 levels from -300 to +300 pA, best-fit line by
       ``meas/linearity.py``
   * - offset
     - vos_mv
     - pad minus vcmd 7.5 us after Sin closes, 40 samples, a railed vint fails
   * - reset
     - err_mv, vm_min_v, gap_ns
     - vint minus vcmd 2 us after reset begins, both C_F and both signs
   * - testcap
     - err_pct
     - C_F = 1 pF readback of a 1 V in 50 us ramp, less a frame without it
   * - leakage
     - ileak_pa
     - CDS current with the input open at 70 C, gmin 1e-15 S, slope to the
       rail where a leak takes vint out of range
   * - power
     - p_mw
     - supply power over the ten cycles of frame 0, with checks of sin,
       rst_int and restore
   * - loops
     - pm_int_deg, pm_rst_deg, pm_post_deg
     - Tian probe at each OTA output, electrode 0, 4.7 and 47 pF
   * - chain
     - err_pct, ioffset_pa, pedestal_mv, vint_err_pct, frames_to_valid
     - the channel from rst_n, +200 pA step in frame 4
   * - restore
     - err_pct, frames_to_valid, vint_margin_mv
     - the chain with -8, 0 and +8 mV at OTA1's reference, and after a
       vcmd step made under rst_n
   * - model
     - err_pct, readback_err_pct and the fitted figures
     - block decks that fit the model, then a +200 pA step on the model in
       Icarus and on the analog channel with bench controls
   * - logic
     - failures, unknown_outputs
     - the sequencer's self-checking Icarus testbench with the model, and
       the reset test on the RTL and on the gate netlist
   * - flow
     - violations, slack_slow_ns, slack_fast_ns
     - the stock OpenROAD flow on sky130hd and OpenSTA at the slow and fast
       corners with a 5% derate

Four faults are planted, each a patch that signoff applies to a copy. The
table gives what each one read in the run named in section 5.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Fault
     - Slip
     - Caught by
   * - s3_to_vssa
     - S3 tied to vssa in the schematic and the layout alike
     - leakage row, 30 pA to 18 nA
   * - cf_unit_side
     - the C_F unit's side typed 6.29 for 6.92 um, in the schematic and the
       layout alike, so LVS still matches
     - model_readback row, +16.2 to +17.1%, through the model's fitted gain
   * - x_spine_short
     - the summing node's spine in the C_F array cut short of its upper bar
     - LVS of the drawn core
   * - samp_i_late
     - the V_i strobe decoded one cycle late in the sequencer's RTL
     - logic bench, 809 failed checks

12  Open items
==============

Every row of the specification is built and met, and both sign-off
configurations end SIGNOFF PASS. The items that stand in ``signoff/pending``
are block targets of the channel architecture that are missed while the
rows that they serve are met: the 1/f corner of OTA1 (8.5 to 11.5 kHz
against 2 kHz), its white noise at ff_hot (6.2 to 6.4 nV/rtHz against 6),
its margin alone with 5.5 pF (43 degrees at ff_hot), the resistance of S1
and S2 (1.92 kOhm at ss_cold and vcmd 0.7 V against 500 Ohm), and the OTA,
follower and loop-term targets at the crossings of the ranges, which the
one-off runs record.

The post amplifier, low-pass, follower and bias are not drawn, so every row
holds them as schematics. The model's noise at 1 pF is extrapolated from
the figure at 100 fF, and the model leaves out C_test.
