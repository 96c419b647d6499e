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
C_F is the MIM capacitance on the chip, 86.6 to 114.5 fF for the 100 fF
setting over the corners (section 8), so a reading taken with the nominal
value is scaled by their ratio, 0.87 to 1.15. C_test is a MIM unit and
tracks C_F, so the test readback calibrates the follower's gain and the
parasitic across C_F, but not that spread.
The post amplifier, low-pass, follower and bias form one cell, the readout,
beside the drawn integrator core. A 100 fF test capacitor on X injects
C_test dV/dt when a tester ramps its far plate (tramp) during test mode.
A real-number SystemVerilog model of the channel, fitted from block
simulations at each corner, serves records too long for transistors
(section 8).

2  Blocks
=========

Each block is one SPICE subcircuit in ``ip/``. The channel top holds two
cells, the drawn integrator core (integ_core) and the readout (post
amplifier, low-pass, follower and bias), with the sequencer beside them.
The table lists the main figures of each block, from the schematic, as
ranges over the three corners. Those of ota_miller come from the ota deck
of the sign-off run named in section 5, which a row reads for the input
pair's headroom. Those of postamp and sfbuf come from ``signoff sim
signoff/bilclamp.toml post``, and those of lpf and bias from ``bias_lpf``,
at each corner on commit 0826651, before the wider post-amplifier reset
switch, and were not run again. The T-switch's figures come from the reset
and chain benches of the sign-off run, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Block
     - Contents
     - Figures (tt, ss_cold, ff_hot)
   * - ota_miller
     - PMOS lvt input pair folded into degenerated NMOS sinks, whose
       cascode bias sits on a copy of the sink reference, cascoded PMOS
       mirror in strong inversion, PMOS common-source second stage, Miller
       Cc of 10.95 pF with a 2 kOhm nulling resistor, and a reset branch of
       16.2 pF and 3.6 kOhm switched in by rst. One drawing serves OTA1 at
       7.75 uA of bias (about 440 uA) and OTA2 at 5 uA.
     - OTA1: A0 86.7 to 110 dB over 0.13 to 0.9 V out, GBW 28 to 51 MHz,
       e_w 4.3 to 5.5 nV/rtHz (input pair 66 to 70% of it), 1/f corner
       9.6 to 12.3 kHz, systematic offset under 0.015 mV, input capacitance
       2.6 to 3.0 pF, input pair 0.27 V or more beyond its saturation edge
       at 0.3 V input, margin alone as a follower with 5.5 pF 18 to 39
       degrees, and 52 to 63 degrees alone in a 500 Ohm, 4 pF reset loop
       with its reset branch
   * - tswitch
     - S1 transmission gate 8/0.15, S2 NMOS 4/0.15 with a 2/0.25 dummy,
       S3 NMOS 1/0.15, S2 in the isolated p-well of X at vcmd, and a
       generator of two RC delays (15 um of res_high_po, 8 by 8 um MIM)
       that makes s1, s2 and s3 from rst_int and restore
     - gaps 3.4 to 8.5 ns, pedestal 0.14 to 1.9 mV at vint (vcmd 0.3 V)
   * - cfbank
     - ten 100 fF MIM units (one fixed, nine switched on the vint side) and
       the 100 fF C_test with its plate switch
     - 1 pF to 100 fF ratio 10 by construction, 0.66 fF of extracted
       parasitic across each unit
   * - integ_core
     - OTA1, tswitch, cfbank and Sin (NMOS 12/0.15) with a 5.8/0.15
       dummy; OTA1's non-inverting input is the pin vclamp
     - see sections 4 and 6
   * - postamp
     - OTA2, C1 bank of ten units, C2 of one unit, reset switch (NMOS
       3.36/0.15) with a half-size dummy, gain switches on the vint side
     - gain error -0.10 to -0.001%
   * - lpf
     - 150 kOhm res_high_po and 2 pF MIM
     - time constant 0.30, 0.37 and 0.24 us
   * - sfbuf
     - lvt PMOS follower 640/2 in its own n-well, 80 uA current source
     - gain 0.991 to 0.993, out 0.65 to 1.39 V for vpost of vmid -/+ 0.28 V
   * - bias
     - NMOS diode for ibias, sinks of 7.75 uA for OTA1 and 5 uA for OTA2
       and the follower, vmid divider of res_high_po with a 40 pF filter
     - OTA1 sink 7.61 to 7.76 uA, others 4.81 to 4.98 uA, vmid 0.275 vdda,
       28.4 to 29.4 uA in all
   * - readout
     - postamp, lpf, sfbuf and bias, the cell beside the core
     - see sections 5 and 6
   * - sequencer
     - 67 sky130_fd_sc_hd cells, synchronous, every output registered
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

5.1  Rows
---------

The table gives every row of the specification and of the project at each
corner, as the range over the row's conditions, and over the mismatch
samples where the row asks for them. The figures come from the whole
sign-off run of commit 40c062c, ``.ci/run`` in a clean clone on
2026-12-21, which ended SIGNOFF PASS on the channel, the crossings, the
core and the readout. The integrator core is simulated as extracted from
its layout (capacitance only), from Magic's netlist with the parallel
fingers of each transistor merged. In the channel's rows the readout is
simulated from its schematic with junction areas and without wire
loads, and the loop margins from the schematic; the readout's own row
runs on the extracted readout. The column From names what each row simulates.

.. include:: characteristics.rst

The chain bench prints further figures beside its rows, from the same run.
The third reading of the step stands for the settled reading, so the memory
of the frame before (memory_pct) is held apart from the gain error
(gain_err_pct), taken with C_F at its value at the corner, which the
test-capacitor calibration removes. It does not remove the spread of C_F
itself (section 1).

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Figure
     - Value
     - Note
   * - memory_pct
     - -0.52, -0.41 and -0.75% (tt, ss_cold, ff_hot)
     - first valid reading of the +200 pA step against the third reading
   * - gain_err_pct
     - -1.12, -1.12 and -1.72%
     - third reading against the step, mostly the follower's gain and the
       0.66 fF of extracted parasitic across C_F
   * - pedestal_mv
     - 0.63, 0.14 and 1.9 mV
     - vint step when S1 opens in the first valid frame, vcmd 0.3 V
   * - ioffset_pa
     - 0.92, 1.04 and 1.16 pA with the readout's schematic, -3.5 to -5.2 pA
       with both drawn blocks extracted (clean-clone run of commit
       d7a7862, design notes, section 9.4)
     - zero-input CDS current less the electrode's standing current
   * - vint_err_pct
     - -0.96, -0.80 and -1.71%
     - the step read from vint at the strobe times
   * - frames_to_valid
     - 3
     - frames after rst_n that give no reading, the three restore frames

.. figure:: plots/chain_tt.png

   The channel from rst_n at tt with a +200 pA step in frame 4 (chain bench,
   extracted core, readout schematic).

.. figure:: plots/linearity.png

   Deviation of the CDS current from its best-fit line at every corner and
   both vcmd (linearity bench, extracted core, readout schematic).

5.2  Modes
----------

Full scale counts the whole input current, the electrode's standing current
included, with C_F at its value at the corner. At G = 1 vint binds: it ramps
for 46.5 us from Sin closing to V_f and has 128 mV of room at ss_cold (C_F
114.5 fF) and 168 mV at ff_hot (86.6 fF), which allows 313 pA at 100 fF.
At G = 5 and 10 vpost binds: it ramps for 41 us from the post amplifier's
release within vmid -/+ 0.28 V, which allows 591 pA over G at 100 fF at
ff_hot. The output range of 0.6 to 1.45 V does not bind. At 1 pF every
limit is ten times larger. The table gives the full scale of each mode and
the rows that hold it. Section 6.3 gives each mode's noise and resolution.

.. list-table::
   :header-rows: 1
   :widths: 16 10 20 54

   * - C_F
     - G
     - Full scale
     - Held by rows
   * - 100 fF
     - 1
     - +/-300 pA
     - the specification's linearity and chain rows
   * - 100 fF
     - 5
     - +/-110 pA
     - mode_linearity_g5, mode_step_g5
   * - 100 fF
     - 10
     - +/-55 pA
     - mode_linearity_g10, mode_step_g10
   * - 1 pF
     - 1
     - +/-3 nA
     - mode_linearity_cf1p, mode_step_cf1p, and the test readback
   * - 1 pF
     - 5
     - +/-1.1 nA
     - none (``make fullscale``)
   * - 1 pF
     - 10
     - +/-550 pA
     - none (``make fullscale``)

The mode bench (``bench/modes.sp``) drives the analog path with bench
controls at one mode a run. Frame 1 reads the standing current, frame 2 plus
full scale and frame 3 minus full scale, which is the reversal. Frame 4
returns to the standing current and frame 5 reads minus full scale again,
so each sign is read as a step from a standing frame. Frames 6 to 10 step
through five levels from minus to plus full scale for the best-fit line.
The table gives the mode rows and the reversal, which no row holds, as the
range over both vcmd at each corner, from the run named in section 5.1.

.. list-table::
   :header-rows: 1
   :widths: 18 22 20 20 20

   * - Mode
     - Figure (row limit)
     - tt
     - ss_cold
     - ff_hot
   * - G = 5, 100 fF
     - inl_pct (1%)
     - 0.13 to 0.14
     - 0.14 to 0.17
     - 0.17 to 0.20
   * -
     - step, both signs (+/-3%)
     - -1.50 to -1.68
     - -1.61 to -1.65
     - -2.11 to -2.37
   * -
     - reversal (no row)
     - -2.22 to -2.76
     - -1.96 to -2.51
     - -3.09 to -3.57
   * - G = 10, 100 fF
     - inl_pct (1%)
     - 0.14 to 0.16
     - 0.12 to 0.32
     - 0.17 to 0.21
   * -
     - step, both signs (+/-3%)
     - -1.56 to -1.64
     - -1.60 to -1.66
     - -2.04 to -2.29
   * -
     - reversal (no row)
     - -2.00 to -3.23
     - -1.84 to -3.00
     - -2.94 to -4.27
   * - G = 1, 1 pF
     - inl_pct (1%)
     - 0.008 to 0.031
     - 0.024 to 0.028
     - 0.008 to 0.036
   * -
     - step, both signs (+/-3%)
     - -1.26 to -1.30
     - -1.16 to -1.23
     - -1.43 to -1.55
   * -
     - reversal (no row)
     - -1.26 to -1.27
     - -1.15 to -1.18
     - -1.48 to -1.49

The reversal reads the change from plus to minus full scale against the
minus stimulus, so the loop's memory of a change twice the stimulus adds to
its error.

5.3  Readout
------------

The readout's own configuration (``signoff/readout.toml``) holds one row on
the readout alone. Its bench drives vint from a source through 1 kOhm with
ramps that stand for -300 to +300 pA at 100 fF and G = 1, with both ADC
samplers as the load. On the extracted readout it reads 0.019% (tt),
0.009% (ss_cold) and 0.018% (ff_hot) of full scale against the 1% of its
row, with a slope 0.58 to 0.64% under G, mostly the follower's gain (run
of section 5.1). The schematic read 0.012, 0.006 and 0.002% with a slope
0.72 to 0.78% under G. The channel's rows keep the readout's schematic
(section 12).

6  Noise
========

6.1  Row figure and sampled estimate
------------------------------------

ngspice has no periodic noise analysis, so both noise figures are estimates
from .noise, and say so. The noise bench holds the channel in its
integrating state with the 47 pF electrode and refers the output noise from
100 Hz to 5 kHz to the pad, times sqrt(2) for the two samples of each
reading, as the specification defines the row figure irn_pa.

That figure leaves out the wideband noise that each sample folds into the
frame rate. The bench therefore also reads the noise at out from 5 kHz to
20 MHz as a reading is taken, C_F (V_f - V_i) / (G dt), with C_F measured on
a unit at the corner, the mode's G and dt of 37 us. The two samples of a
frame lie 37 us apart and a reset separates the frames, so a reading carries
twice the variance of one sample, spread evenly up to half the 20 kHz frame
rate, of which 100 Hz to 5 kHz holds 49%. irn_sampled_pa adds that folded
part to the row figure, and a project row holds it to the specification's
2.5 pA at every corner and both vcmd. The bench splits the folded part into
OTA white noise, Sin's resistance and 1/f noise. The table gives the
figures of the run named in section 5.1 (extracted core).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner, vcmd
     - irn_pa
     - folded
     - white
     - Sin
     - 1/f
     - irn_sampled_pa
   * - tt, 0.3 V
     - 0.94
     - 2.05
     - 1.63
     - 0.31
     - 1.20
     - 2.26
   * - tt, 0.7 V
     - 0.97
     - 2.11
     - 1.67
     - 0.41
     - 1.22
     - 2.32
   * - ss_cold, 0.3 V
     - 0.91
     - 1.95
     - 1.52
     - 0.34
     - 1.16
     - 2.15
   * - ss_cold, 0.7 V
     - 0.95
     - 2.05
     - 1.56
     - 0.58
     - 1.19
     - 2.26
   * - ff_hot, 0.3 V
     - 1.01
     - 2.21
     - 1.80
     - 0.32
     - 1.25
     - 2.43
   * - ff_hot, 0.7 V
     - 1.03
     - 2.27
     - 1.84
     - 0.37
     - 1.27
     - 2.49

All figures are in pA rms. The row figure meets the specification's 2.5 pA
and its stretch goal of 1.5 pA, and the sampled figure meets 2.5 pA with
0.01 pA to spare at ff_hot and vcmd 0.7 V. At the crossings of the ranges
(section 11) it reads 2.39 and 2.49 pA at the fast crossing and 2.17 and
2.22 pA at the slow one, at vcmd 0.3 and 0.7 V.

.. figure:: plots/noise.png

   Input-referred current noise density at the pad at tt, both vcmd (noise
   bench, .noise estimate, extracted core, readout schematic).

6.2  Noise budget
-----------------

The table splits the folded part at the worst corner, ff_hot and vcmd
0.7 V, by device group, from each device's part of the .noise result, on
the circuit of commit 0826651, before Sin was widened and the sink
resistors cut, because ``make noise-budget`` was not run again.
OTA1 runs at 7.75 uA, so its input pair carries half of the folded power.
Sin is now 12 um wide, because its resistance sits in series with the 47 pF
electrode and its noise folds like OTA1's. The vmid filter is 40 pF, because at G = 1
the parked C1 units and OTA2's input capacitance carry vmid's noise to the
output with a gain above 2.

.. include:: noise_budget.rst

6.3  Noise of each mode
-----------------------

The noise bench takes the mode as a parameter. ``make noise-modes`` ran it
at all six modes, three corners and both vcmd on commit 75b45ac (extracted
core, readout schematic), on the circuit before the reset compensation,
the wider Sin and the shorter sink resistors, and was not run again. The table gives the worst figure of each mode
over the corners and vcmd, and the ratio of full scale to the sampled
noise. Only the G = 1, 100 fF figures are held by rows. At 1 pF the loop is
ten times faster, so each sample folds more of OTA1's white noise, and at
G = 1 the readout's own noise counts ten times more in current.

.. list-table::
   :header-rows: 1
   :widths: 12 8 16 16 24 24

   * - C_F
     - G
     - Full scale
     - irn_pa
     - irn_sampled_pa (where)
     - Resolution, full scale over irn_sampled_pa
   * - 100 fF
     - 1
     - +/-300 pA
     - 1.01 pA
     - 2.48 pA (ff_hot, vcmd 0.7 V)
     - 121, 41.6 dB
   * - 100 fF
     - 5
     - +/-110 pA
     - 0.98 pA
     - 2.30 pA (ff_hot, vcmd 0.7 V)
     - 48, 33.6 dB
   * - 100 fF
     - 10
     - +/-55 pA
     - 0.98 pA
     - 2.29 pA (ff_hot, vcmd 0.7 V)
     - 24, 27.6 dB
   * - 1 pF
     - 1
     - +/-3 nA
     - 3.21 pA
     - 10.90 pA (ff_hot, vcmd 0.7 V)
     - 275, 48.8 dB
   * - 1 pF
     - 5
     - +/-1.1 nA
     - 1.17 pA
     - 4.70 pA (ff_hot, vcmd 0.7 V)
     - 234, 47.4 dB
   * - 1 pF
     - 10
     - +/-550 pA
     - 1.04 pA
     - 4.38 pA (ff_hot, vcmd 0.7 V)
     - 126, 42.0 dB

6.4  Transient estimate
-----------------------

A seeded transient estimate (``make transient-noise``, one-off runs record,
section 4.2, commit 75b45ac, extracted core, an earlier circuit not run
again) puts OTA1's white noise, as one
trrandom source in its reference input, through the real frame and the ADC
samplers for 32 frames. It read 2.04 and 2.16 pA at tt and 2.20 and 2.30 pA
at ff_hot (vcmd 0.3 and 0.7 V), against irn_sampled_pa of 2.25, 2.33, 2.41
and 2.48 pA, which also counts the 1/f noise, Sin, the readout and the row
figure. It lies 10 to 12% above the .noise figure of the same source, within
its statistical uncertainty of about 12%.

7  Stability
============

Each loop is broken at its OTA output by a Tian probe, with the loading of
both sides kept, and its phase margin read at the first unity crossing.
Every loop is built twice, one copy for each of Tian's two injections, so
one operating point and one AC run serve both, and the bench fails if any
OTA output or summing node sits more than 20 mV from vcmd or vmid there.
The integrating loop is judged at both C_F with 0, 4.7 and 47 pF of
electrode, the integrator's reset loop with S1 and S2 in it, and the post
amplifier in its amplify and reset phases at G = 1, 5 and 10. The table
gives the lowest margin of each loop in the run named in section 5.1 and in
the crossings configuration (section 11), on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 16 17

   * - Loop
     - tt
     - ss_cold
     - ff_hot
     - fast crossing
     - slow crossing
   * - OTA1 integrating, both C_F
     - 90.0
     - 90.2
     - 89.4
     - 90.5
     - 89.9
   * - OTA1 in reset, S1 and S2 in the loop
     - 70.9
     - 63.7
     - 64.3
     - 68.1
     - 69.8
   * - OTA2 amplifying and in reset, G = 1, 5, 10
     - 74.0
     - 84.9
     - 57.7
     - 78.6
     - 66.7

While the reset switches are closed each OTA carries a second Miller branch
of 16.2 pF with its own 3.6 kOhm, switched at its output by a 10 um NMOS.
It more than halves the unity-gain frequency in reset, where S1 and S2
(1.92 kOhm at ss_cold) and some 4 pF at X put a pole inside the crossover,
and the branch's own resistor keeps the Miller zero in the left half plane
for both bias currents. The branch's switch follows a copy of s1 in the
T-switch and of the post amplifier's reset line through its complement, so
it opens after the reset switch, and its charge on vint or vpost settles
through a loop whose summing node keeps its charge. In the integrating and
amplifying phases the branch is open, so the integrating loop's crossover,
its memory and the noise of a reading are those of the 10.95 pF Cc alone.

The bench also injects 2 uA for 20 ns (40 fC) into each reset loop's
summing node and prints each extreme of the OTA output over the one before
it (ring_rst, ring_post), until an extreme falls on the same side as the
one before. The first overshoot is 0.04 to 0.05 of the first extreme in the
integrator's reset loop, and 0.14 in the post amplifier's at ff_hot, where
a 45 degree loop gives about 0.23. At tt neither loop overshoots. Later
ratios belong to the slow settling tail and say little of the damping.

.. figure:: plots/loop_gain.png

   Loop gain of the integrating loop at 100 fF with the 47 pF electrode, the
   integrator's reset loop and the post amplifier's reset loop at G = 1, at
   ff_hot, each on one operating point (loops bench, schematic).

.. figure:: plots/reset_impulse.png

   Both reset loops after a 40 fC impulse into the summing node at ff_hot
   (loops bench, schematic).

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
by the square root of the loop bandwidth, about 3.1 times. That scaling is
an extrapolation: the noise bench at 1 pF and G = 1 reads 4.3 times the
100 fF figure at tt (section 6.3), because the readout's noise also counts
ten times more in current there, so the model's noise at 1 pF is low by
about a quarter. C_test and tst_en are not modelled.

The model bench (``bench/model/run.py``) fits the parameters at each corner
from block decks of the integrator with the electrode (extracted core), of
the readout cell (post amplifier, low-pass and follower), of the leakage
into the open pad and of OTA1's swing, and from the noise deck. It then reads a +200 pA step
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
     - 0.9913, 0.9945
     - 0.9926, 0.9949
     - 0.9860, 0.9937
   * - loop time constant tau_L (us)
     - 3.14
     - 2.94
     - 3.47
   * - clamp offset (mV)
     - 0.003
     - 0.003
     - 0.008
   * - offset current with bench controls (pA)
     - -3.78
     - -1.64
     - -7.26
   * - leakage into the pad (pA)
     - -0.0003
     - 0.0000
     - -0.0019
   * - reset pedestal at vint (mV)
     - 0.80
     - 0.78
     - 1.10
   * - OTA1 swing (V)
     - 0.028 to 1.757
     - 0.047 to 1.571
     - 0.027 to 1.940
   * - post-amplifier gain at G = 1, 5, 10
     - 1.0000, 5.0444, 10.212
     - 1.0000, 5.0333, 10.195
     - 1.0016, 5.0346, 10.202
   * - low-pass time constant (us)
     - 0.30
     - 0.37
     - 0.24
   * - follower gain
     - 0.9923
     - 0.9916
     - 0.9926
   * - noise of one reading at 100 fF (pA rms)
     - 2.26
     - 2.15
     - 2.43
   * - +200 pA step, transistors and model (pA)
     - 196.70, 196.40
     - 196.80, 196.64
     - 195.20, 195.44
   * - model against transistors, model.err_pct (row: -2 to 2%)
     - -0.150%
     - -0.082%
     - 0.124%
   * - model against the step, model.readback_err_pct (row: -10 to 10%)
     - -1.80%
     - -1.68%
     - -2.28%

The leakage at ss_cold reads zero, because vint does not move between the
two strobes of the leakage deck there. The fitted gain at G = 10 lies 2.0 to
2.1% above the post deck's figure for the post amplifier alone (-0.002 to
-0.016% on commit 0826651), 1.0 to 1.4% in the run before the post
amplifier's reset switch was widened to 3.36 um, and it was 10.01 on the
circuit of commit 77dd5fc. Its cause was not run down. The fit deck takes vmid from the readout's own divider with
its 40 pF filter, where the post deck holds vmid with a source, and at
G = 10 vpost follows a drift of vmid eleven times, which is the likely
difference. The model's rows read G = 1, and the mode rows read G = 10 on
the transistors, where every step is within 2.3%.

Records too long for CI run on the model at each corner's fitted
parameters, and their results are kept in the one-off runs record, sections
7 and 8. ``make events`` replays blocking events of 250, 300 and 350 pA
lasting 2, 10 and 50 ms at C_F = 1 pF and G = 10, the smallest full scale
(550 pA) that holds the largest event with the 20 pA standing current. Every
event is read within -0.90 to +0.58% with its dwell exact to the frame.
``make linearity-full`` sweeps both C_F and G = 1, 5 and 10 to plus and
minus full scale, and no setting reaches the ends of the swing. The model is
linear inside its swing, so that sweep shows range and gain only, and the
transistors' nonlinearity is judged by the linearity row.

.. figure:: plots/events.png

   The 350 pA blocking events at tt, every frame's CDS current (model,
   ``make events`` on commit 423f6db).

.. figure:: plots/linearity_full.png

   Reading less stimulus, in percent of full scale, for the six settings at
   tt (model, ``make linearity-full`` on commit 423f6db).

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
     - 0.653 ns
     - at least 0 ns
   * - flow.slack_fast_ns, worst of setup and hold
     - 0.161 ns
     - at least 0 ns

The routed sequencer holds 21 registers, 1206 um2 of cells on a 68 by
68 um die. The worst hold path is the reset synchroniser's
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
of the kit's generators, with its own MIM units, on the rows and metal 4
channel of ``layout/rows.py`` and the OTA placement of ``layout/ota.py``
(the OTA's rows and both compensation arrays, mapped to its ports), and
checked by ``signoff run signoff/integ_core.toml``: zero DRC errors in the
KLayout deck and in Magic's full rules, an LVS match, and the test readback
of the extracted core alone within +0.04 to +0.09% at every corner. The
readout is drawn by ``layout/readout.py`` on the same modules, with OTA2
placed by the same call as OTA1, and checked by ``signoff run
signoff/readout.toml`` in the same way, with its linearity row on the
extracted readout. ``make layout`` writes both blocks and a LEF abstract of
each, which the lef check of each configuration passes. The table gives
the sizes as ``make layout`` prints them, the areas as the lvs of the run
of section 5.1 records them.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Block
     - Width (um)
     - Height (um)
     - Area (um2)
   * - integ_core
     - 800.9
     - 118.8
     - 95,177
   * - readout
     - 1099.8
     - 118.8
     - 130,701
   * - channel strip, both abutted
     - 1900.6
     - 118.8
     - 225,878

The two blocks have one height and one lower rail, and the readout's vint
enters on its left edge at the height of the core's vint track, which runs
to the core's right edge, so the two abut into one channel strip. In the
core the reset compensation's array and its switch take some 17,000 um2;
in the readout the vmid filter's two 100 um units take 20,500 um2 and
OTA2's two compensation arrays as much as OTA1's. A channel of "CMOS Low
Current Measurement System for Nanopore Sensing Applications", section II,
takes 290 by 275 um (79,750 um2) for its integrator, post amplifier and
capacitors in a 0.5 um process. The strip is 2.8 times that, mostly in
parts that set noise and stability here (each OTA's 27 pF of
compensation and 1000 um input pair, and the 40 pF vmid filter), and it
also holds a follower and a low-pass of its own, where that chip shares
one filter and output buffer among its channels.

.. figure:: plots/integ_core_layout.png

   The integrator core: the reset compensation's array and Cc at the left,
   OTA1 in two rows, the C_F array in its ring of dummies, and the switch
   pocket with the T-switch at the right.

.. figure:: plots/readout_layout.png

   The readout: OTA2's compensation arrays and rows, the C1 and C2 array
   in its ring of dummies with the post amplifier's switches, the bias
   sinks, the follower with its current source under the low-pass, the
   vmid divider, and the vmid filter at the right.

.. figure:: plots/channel_strip_layout.png

   The channel strip at one scale: the core at the left and the readout
   abutted on its right edge.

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

Every row is judged by ``signoff run`` on ``signoff/bilclamp.toml``,
``signoff/integ_core.toml`` and ``signoff/readout.toml`` from the benches in
``bench/``, at tt, ss_cold and ff_hot, with 40 mismatch samples at ss_cold
where a row asks for them. ``signoff/crossings.toml`` holds the noise of a
reading at both vcmd, the loop memory, every loop margin and the input
pair's headroom at the crossings of the ranges, x_ff_lv_hot (ff, 1.62 V,
70 C, res and cap high) and x_ss_hv_cold (ss, 1.98 V, 0 C, res and cap
low), on its own limits, so a crossing that stops working fails CI. There
every row is met: irn_sampled_pa 2.39 to 2.49 pA, memory_pct -0.96 and
-0.40%, margins 90.5, 68.1 and 78.6 degrees and 89.9, 69.8 and 66.7 degrees
(integrating, integrator reset, post amplifier), and the pair 0.122 and
0.556 V beyond its saturation edge. ngspice has no periodic noise analysis, so the
noise figure is a .noise estimate of the integrating state times sqrt(2),
as the specification defines it, and the sampled figure is a further
estimate from the wideband noise at out.

The bench ADC is a bottom-plate sampler of 2 pF. Its bottom-plate switch
opens on the strobe's falling edge and its top-plate switch some 50 ns
later, and every bench reads the held voltage across the capacitor 0.2 us
after the edge, once both have opened. It reads the slope of known ramps at
every level of the output range within 0.081% at every corner
(``adc_sampler`` deck).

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
     - irn_pa, irn_sampled_pa and its white, Sin and 1/f parts
     - .noise of the analog path in the integrating state, both vcmd, with
       C_F measured at the corner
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
     - pm_int_deg, pm_rst_deg, pm_post_deg, op_dev_mv, ring_rst, ring_post
     - Tian probe at each OTA output on one operating point, electrode 0,
       4.7 and 47 pF, with a check of every loop's operating point and a
       40 fC impulse into each reset loop's summing node
   * - chain
     - err_pct, memory_pct, gain_err_pct, ioffset_pa, pedestal_mv,
       vint_err_pct, frames_to_valid
     - the channel from rst_n, +200 pA step in frames 4 to 6
   * - modes
     - inl_pct, step_err_pct, reversal_pct
     - the analog path at G = 5 and 10 at 100 fF and G = 1 at 1 pF, each
       sign of full scale from a standing frame and five levels
   * - readout
     - inl_pct, gain_err_pct
     - the readout alone, vint ramps of each mode's full scale through
       1 kOhm, both ADC samplers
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

The ota deck (OTA1 alone, with each device group's share of e_w at
100 kHz) prints pair_margin_v, the input pair's drain-source voltage beyond
the larger of BSIM4's vdsat and 4 kT/q at 0.3 and 0.7 V input, which the
project row pair_margin holds at 0.1 V or more. It fails when, at
the operating point that its figures are read from, the follower's output
or the reset loop's summing node sits more than 20 mV from the input, or
the output more than 20 mV from the level that the gain sweep sets. Three decks serve ``signoff
sim`` while designing and no row reads them: ``post`` (postamp, lpf and
sfbuf), ``bias_lpf`` (each bias sink, vmid and
the low-pass time constant) and ``adc_sampler``. The loops bench breaks the
post amplifier's loop inside the readout, so it stays on the schematic, and
so do the post and bias_lpf decks, which instantiate the readout's
sub-blocks one by one. The model's fit decks and the readout bench
instantiate the readout cell.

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
     - leakage row, 30 pA to 18.4 nA
   * - cf_unit_side
     - the C_F unit's side typed 6.29 for 6.92 um, in the schematic and the
       layout alike, so LVS still matches
     - model_readback row, +17.4 to +17.9%, through the model's fitted gain
   * - x_spine_short
     - the summing node's spine in the C_F array cut short of its upper bar
     - LVS of the drawn core
   * - samp_i_late
     - the V_i strobe decoded one cycle late in the sequencer's RTL
     - logic bench, 808 failed checks

12  Open items
==============

Every row of the specification and of the project that is built is met,
and all four configurations end SIGNOFF PASS. The readout is drawn and
meets its own row extracted, but the channel's and the crossings' rows
still simulate it from its schematic. With both drawn blocks extracted the
model's agreement read -2.50% at ff_hot against 2% and the noise of a
reading 2.548 pA against 2.5 pA, and the zero-input current read -3.5
to -5.2 pA, because vmid, on the track beside x2, takes a kick at each
release of the post amplifier's reset and recovers over some 10 us
through its divider (design notes, section 9.4). On the drawn readout
OTA2's reset loop at G = 10 and ff_hot also decays a little less far
over a period than on the schematic, and the channel's and the
crossings' configurations cannot carry the drawn blocks' areas as goals,
because signoff measures no area in a configuration of kind models. The
window comparators, the flag and the restore on over-range are not built
yet. The other items that stand there are targets of
the channel architecture that are missed while the rows that they serve
are met: OTA1's 1/f corner (9.6 to 12.3 kHz against 4 kHz) and white noise
(5.5 nV/rtHz at ff_hot against 3.8), the folded part of the sampled noise
(2.27 pA against 1.9) and the sampled noise against its aim of 2.1 pA,
OTA1's margin alone with 5.5 pF and its integrating compensation (18
degrees at ss_cold), the resistance of S1 and S2 (1.92 kOhm against
500 Ohm), and OTA1's A0 and 1/f corner and the follower's output range at
the crossings of the ranges.

The sampled noise meets its 2.5 pA with 0.01 pA to spare at ff_hot and at
the fast crossing, and the loop memory its 1% with 0.04% to spare at the
fast crossing, because a shorter loop time constant moves one against the
other. The model's noise at 1 pF is extrapolated from the figure at 100 fF
and reads about a quarter low, the model's fitted gain at G = 10 is 1.0 to
1.4% high (section 8), and the model leaves out C_test.
