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

   I = C_F (V_f - V_i) / (G dt),   dt = 39 us

A positive current flows into the pad. Full scale is +/-300 pA at
C_F = 100 fF and G = 1. A 100 fF test capacitor on X injects
C_test dV/dt when a tester ramps its far plate (tramp) during test mode.

2  Pins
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
     - 00 gives G = 1, 01 gives G = 5, 10 gives G = 10
   * - test
     - in
     - connects C_test to tramp from the next frame start
   * - samp_i, samp_f
     - out
     - CDS strobes, the ADC samples on each falling edge

3  Operation
============

3.1  Frame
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
     - 9.0
     - 10.0
   * - samp_f
     - V_f strobe
     - 48.0
     - 49.0

cf_sel, gain and test are latched at each frame start.

3.2  T-switch sequence
----------------------

The T-switch makes s1, s2 and s3 from rst_int and restore with two RC delays
of a poly resistor and a MIM capacitor, so its gaps follow the res and cap
corners. When rst_int rises, S3 opens and S1 and S2 close one gap later.
When it falls, S2 opens first while S1 still holds M at vint, S3 closes one
gap later, and S1 opens one gap after that. Node M is held by a closed
switch whenever another switch releases its charge, and S3 never pulls on X
through a closed S2, where X sits at vcmd plus the OTA1 offset. The reset
bench prints the three gaps, which a row holds between 2 and 10 ns.

3.3  Restore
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

4  Electrical characteristics
=============================

.. _characteristics:

The table gives every row of the specification with the worst figure of the
whole sign-off run of 2026-12-20 (``signoff run signoff/bilclamp.toml`` in a
clean clone), except the chain rows. Their three runs hit signoff's
30-minute time-out there, and the chain figure comes from one run of the
chain deck at tt at reltol = 1e-5 outside the sign-off. Every figure is from the schematic, simulated as transistors
with junction areas and estimated wire loads. No block is drawn yet, so no
figure comes from an extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 24 16 18 26 16

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - noise (irn_pa)
     - at most 2.5 pA
     - 1.14 pA
     - ff_hot, vcmd 0.7 V
     - met
   * - noise, stretch
     - at most 1.5 pA
     - 1.14 pA
     - ff_hot, vcmd 0.7 V
     - met (gates nothing)
   * - linearity (inl_pct)
     - at most 1%
     - 0.56%
     - ff_hot, vcmd 0.7 V
     - met
   * - clamp offset (vos_mv)
     - -8 to 8 mV, mean -/+ 3 sigma
     - -2.69 mV
     - ss_cold, vcmd 0.7 V, 40 samples
     - met
   * - reset (err_mv)
     - at most 1 mV
     - 0.018 mV
     - ff_hot, vcmd 0.7 V
     - met
   * - test readback (err_pct)
     - -3 to 3%
     - -0.09%
     - ff_hot, vcmd 0.3 V
     - met
   * - test readback, mismatch
     - -3 to 3%
     - -0.16%
     - ss_cold, 40 samples
     - met
   * - leakage (ileak_pa)
     - at most 2 pA
     - 0.001 pA
     - ff_hot, 70 C
     - met
   * - power (p_mw)
     - at most 1.6 mW
     - 1.20 mW
     - tt
     - met
   * - chain, typical (err_pct)
     - -10 to 10%
     - -0.39%
     - tt
     - met in one run outside sign-off; the clean-clone run timed out
   * - chain (err_pct)
     - -10 to 10%
     - -0.39 at tt%
     - tt only
     - not measured: the clean-clone run timed out at 30 minutes, and ss_cold and ff_hot have not run at reltol = 1e-5
   * - integrate-phase margin
     - at least 45 degrees
     - 87.9 degrees
     - ff_hot, no electrode, C_F 1 pF
     - met
   * - reset-phase margin
     - at least 45 degrees
     - 73.1 degrees
     - ff_hot
     - met
   * - post-amplifier margin
     - at least 45 degrees
     - 58.1 degrees
     - ff_hot, reset phase
     - met
   * - model agreement
     - -2 to 2%
     - not built
     -
     - pending
   * - logic bench, reset test, flow
     - 0 failures, 0 unknowns, 0 violations, slack 0 ns or more
     - not built
     -
     - pending

The benches print these figures beside the rows. They are from the same run
unless noted.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - Value
     - Note
   * - irn_sampled_pa
     - 2.09 to 2.88 pA
     - estimate of the OTA1 noise folded into the two samples, from .noise
   * - ioffset_pa
     - -0.7 (tt, reltol = 1e-5) pA
     - zero-input CDS current less the electrode's standing current
   * - frames_to_valid
     - 1
     - frames after rst_n that give no reading
   * - lowest voltage at M
     - 0.146 V
     - reset bench, tt, vcmd 0.3 V
   * - pedestal at vint
     - 7 to 24 mV
     - offset bench at tt and ff_hot, vcmd 0.3 V (single runs)

5  Blocks
=========

Each block is one SPICE subcircuit in ``ip/``. The table lists the main
figures of each block. The figures are from the schematic, ranges over the three corners. Those of
ota_miller, postamp and sfbuf come from ``signoff sim signoff/bilclamp.toml
ota`` and ``post`` at each corner on 2026-12-20. The pedestal comes from the
offset bench. Those of lpf, bias and the sequencer gap come from single
plain ngspice runs at each corner made while the blocks were designed, whose
decks are not kept in the project.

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
     - S1 transmission gate 8/0.15, S2 NMOS 4/0.15 with a full-size dummy,
       S3 NMOS 1/0.15, S2 in the isolated p-well of X at vcmd
     - pedestal 7 mV at vint (tt, vcmd 0.3 V), 24 mV at ff_hot
   * - cfbank
     - ten 100 fF MIM units (one fixed, nine switched on the vint side) and
       the 100 fF C_test with its plate switch
     - 1 pF to 100 fF ratio 10 by construction
   * - integ_core
     - OTA1, tswitch, cfbank and Sin (NMOS 3/0.15) with a half-size dummy
     - see section 4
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
     - 76 sky130_fd_sc_hd cells (22 flip-flops, 12 delay cells)
     - S1/S3 gap 3.3 ns at ff_hot to 4.6 ns at tt


6  Verification
===============

Every row is judged by ``signoff run signoff/bilclamp.toml`` from the benches
in ``bench/``, at tt, ss_cold and ff_hot, with 40 mismatch samples at ss_cold
where a row asks for them. Figures come from the schematic. ngspice has no
periodic noise analysis, so the noise figure is a .noise estimate of the
integrating state times sqrt(2), as the specification defines it, and the
sampled figure is a further estimate from the wideband noise at vint.

The benches are listed below. Block benches drive the switch controls
through 1 kOhm with 2 ns edges and start from the operating point with Sin,
S1 and S2 closed, so the pad starts at the OTA1 balance. The whole-channel
benches start from rst_n with the sequencer as transistors.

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
     - err_mv, vm_min_v
     - vint minus vcmd 2 us after reset begins, both C_F and both signs
   * - testcap
     - err_pct
     - C_F = 1 pF readback of a 1 V in 50 us ramp, less a frame without it
   * - leakage
     - ileak_pa
     - CDS current with the input open at 70 C, gmin 1e-15 S
   * - power
     - p_mw
     - supply power over frame 1 of the channel with its sequencer
   * - loops
     - pm_int_deg, pm_rst_deg, pm_post_deg
     - Tian probe at each OTA output, electrode 0, 4.7 and 47 pF
   * - chain
     - err_pct, ioffset_pa, frames_to_valid
     - the channel with its sequencer from rst_n, +200 pA step in frame 2

The planted fault ``tests/faults/s3_to_vssa.patch`` ties S3 to vssa, so S2
leaks with vcmd across it. It must fail the leakage row. Single runs of the
fault at tt read 73 and 1413 pA against the 2 pA row.

.. figure:: plots/chain_tt.png

   The channel from rst_n at tt with a +200 pA step at 105 us.

.. figure:: plots/linearity.png

   Deviation of the CDS current from its best-fit line.

7  Open items
=============

The items below are not built or not met yet. Each stands in
``signoff/pending`` with its reason.

Every row of the specification that is not built yet stands there: the
real-number model and its agreement with the transistors, the sequencer's
self-checking bench, its reset test and its OpenROAD flow, the drawn and
extracted integrator core with its configuration of kind analog, and the
planted faults of the model, the layout and the logic. The architecture's block
targets that are missed (the 1/f corner of OTA1, its white noise at ff_hot,
its margin alone with 5.5 pF, the zero-input current) and the length of a
sign-off run are listed there too, each with its figure.
