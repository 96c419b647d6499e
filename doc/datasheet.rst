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

A frame is 50 clock cycles. The sequencer drives the switches as listed
below, in microseconds from the frame start. S1 and S3 are separated by a
chain of 12 kit delay cells, which gives 3.3 ns at ff_hot and 4.6 ns at tt.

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
   * - s1, s2
     - S1 (vint to M), S2 (M to X)
     - 0.0
     - 2.0
   * - s3
     - S3 (M to vcmd)
     - 2.0 plus the gap
     - 0.0 less the gap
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

3.2  Restore state and the first frame
---------------------------------------

While rst_n is low, Sin, S2 and S3 are closed and S1 is open, so vcmd charges
the pad and X directly. After rst_n rises, a two-stage synchroniser releases
the sequencer, Sin and S3 open on the next falling clock edge, and S1 closes
at the start of frame 0. Frame 0 runs with C_F forced to 1 pF, so the charge
that the OTA1 offset leaves on the 47 pF pad is absorbed without railing
vint, and it gives no strobes. Frame 1 is the first valid frame.

4  Electrical characteristics
=============================

@CHARACTERISTICS@

5  Blocks
=========

Each block is one SPICE subcircuit in ``ip/``. The table lists the main
figures of each block from its own characterisation deck.

@BLOCKS@

6  Verification
===============

Every row is judged by ``signoff run signoff/bilclamp.toml`` from the benches
in ``bench/``, at tt, ss_cold and ff_hot, with 40 mismatch samples at ss_cold
where a row asks for them. Figures come from the schematic. ngspice has no
periodic noise analysis, so the noise figure is a .noise estimate of the
integrating state times sqrt(2), as the specification defines it, and the
sampled figure is a further estimate from the wideband noise at vint.

@VERIFICATION@

7  Open items
=============

The items below are not built or not met yet. Each stands in
``signoff/pending`` with its reason.

@OPEN@
