==============================
bilclamp one-off runs
==============================

1  Runs
=======

Some runs are too long for CI or judge cases outside the sign-off corners.
Each of them is a make target in ``mk/oneoff.mk`` that calls ``signoff sim``
with one ngspice run at a time on one thread, and writes the whole output to
``build/oneoff/NAME.log`` and the figures of every run to
``build/oneoff/NAME.txt``. The configuration ``oneoff/bilclamp_oneoff.toml``
includes the channel's sign-off configuration and adds the two crossing
corners and two benches. It lies outside ``signoff/``, so CI does not run it,
and it eases no row. Every figure in this record comes from the schematic,
simulated as transistors with junction areas and estimated wire loads. No
block is drawn yet, so no figure comes from an extracted layout.

The runs were made on 2026-12-21 on a machine that was running other
simulations at the same time. The table lists each target with the
wall-clock time of its run.

.. list-table::
   :header-rows: 1
   :widths: 20 30 10 40

   * - Target
     - Runs
     - Minutes
     - Result
   * - ``make fullscale``
     - 4 transients at ss_cold
     - 2.5
     - every node within its range, step errors -1.3 to -5.8%
   * - ``make bath-vssa``
     - 4 chain runs at tt
     - 2.3
     - chain row met with the bath at vssa
   * - ``make transient-noise``
     - 2 noise runs and 2 transient estimates at tt
     - 20.6
     - 1.87 and 2.00 pA against irn_sampled_pa of 2.34 and 2.46 pA
   * - ``make crossings``
     - 11 benches at 2 crossings, 194 runs
     - 19.7
     - linearity row missed at one crossing, power row not measured, OTA
       and follower targets missed

2  Full scale at G = 5 and 10
=============================

``bench/fullscale.sp`` drives the analog path with the bench controls of the
linearity deck (1 kOhm, 2 ns edges) at C_F = 100 fF. Full scale counts the
whole input current, so each level is the full scale less the standing
current that the bath at 0.5 V drives through the electrode's 10 GOhm, which
is +20 pA at vcmd 0.3 V and -20 pA at 0.7 V. Frame 1 reads the standing
current alone, frame 2 plus and frame 3 minus full scale. The CDS current
takes C_F at its value at the corner (114.5 fF at ss_cold), measured on one
bank unit. The step error compares a full-scale frame less frame 1 with the
stimulus. The deck runs at reltol = 1e-5 for the reason given in section 6.

The target runs ``signoff sim -j 1 oneoff/bilclamp_oneoff.toml fullscale
--corner ss_cold --at gain=5,10 --at vcmd=0.3,0.7``. The node ranges at
ss_cold of the channel architecture, section 5.2, are held against the
extremes of both full-scale frames over all four cases.

.. list-table::
   :header-rows: 1
   :widths: 24 20 18 18 20

   * - Node
     - Range
     - Least
     - Greatest
     - Status
   * - vpost less vmid (0.4455 V)
     - -280 to +280 mV
     - -193.5 mV
     - +193.8 mV
     - met
   * - vint
     - 0.17 to 0.84 V
     - 0.264 V
     - 0.738 V
     - met
   * - follower input (vlpf)
     - 0.15 to 0.75 V
     - 0.254 V
     - 0.642 V
     - met
   * - out
     - 0.6 to 1.45 V
     - 0.923 V
     - 1.309 V
     - met

Each case gave the readings below. Currents are in pA, the errors in percent
of the stimulus, and vpost is given against vmid in mV, at the peak of each
full-scale frame and at V_i of frame 1, just after the post amplifier is
released.

.. list-table::
   :header-rows: 1
   :widths: 6 8 9 10 10 10 9 9 10 10 9

   * - G
     - vcmd (V)
     - Full scale
     - Frame 1
     - Plus
     - Minus
     - Error plus
     - Error minus
     - vpost plus
     - vpost minus
     - vpost at release
   * - 5
     - 0.3
     - 110
     - 19.25
     - 108.05
     - -107.31
     - -1.34
     - -2.64
     - 192.7
     - -191.2
     - 0.99
   * - 5
     - 0.7
     - 110
     - -19.58
     - 108.50
     - -105.58
     - -1.47
     - -4.45
     - 193.8
     - -187.1
     - -1.25
   * - 10
     - 0.3
     - 55
     - 19.19
     - 53.71
     - -54.10
     - -1.37
     - -2.28
     - 191.3
     - -193.5
     - 1.85
   * - 10
     - 0.7
     - 55
     - -19.71
     - 54.17
     - -52.68
     - -1.49
     - -5.81
     - 193.4
     - -186.6
     - -2.77

All four cases pass. At G = 10 the post-amplifier output stays within 194 mV
of vmid, 86 mV inside its range, and the pedestal left at the release is under
3 mV against the 5 mV of the channel architecture, section 5.4. Every step
error is negative and within the 10% of the main-function rows. The largest
errors fall on the negative step at vcmd 0.7 V, which is 4.0 pA at G = 5 and
2.0 pA at G = 10. The target runs ss_cold alone. At the cap-low corner C_F is
about 24% smaller than here (86.6 fF at slow_cold_high_supply), so the same
currents would swing vpost by about 256 mV, an estimate that no run has
checked.

3  Bath at vssa
===============

The chain bench runs the whole channel from rst_n, every analog block as
transistors and the sequencer co-simulated, and reads a +200 pA step. With
the bath at vssa the electrode draws 30 pA out of the pad at vcmd 0.3 V and
70 pA at 0.7 V. The target runs ``signoff sim -j 1 signoff/bilclamp.toml chain
--corner tt --at vbath=0,0.5 --at vcmd=0.3,0.7``, so the usual bath at 0.5 V
is simulated beside it from the same sources.

The table gives the chain figures at tt. The chain rows hold err_pct within
10%.

.. list-table::
   :header-rows: 1
   :widths: 12 12 14 16 16 16 14

   * - vbath (V)
     - vcmd (V)
     - err_pct
     - ioffset_pa
     - pedestal_mv
     - frames_to_valid
     - Status
   * - 0
     - 0.3
     - -1.70
     - 0.55
     - 11.95
     - 3
     - met
   * - 0
     - 0.7
     - -2.13
     - -1.74
     - -1.01
     - 3
     - met
   * - 0.5
     - 0.3
     - -1.38
     - -0.66
     - 11.96
     - 3
     - met
   * - 0.5
     - 0.7
     - -1.72
     - -2.30
     - -1.01
     - 3
     - met

The bath at vssa moves the readback error by 0.4 points at most and the
zero-input current by under 1.3 pA. Over the two readback frames vint stays
between 0.239 and 0.735 V, read from the waveform file that the chain bench
writes. The +200 pA step flows into the pad, against the standing current, so
this run does not reach the case of finding R12 of the design review, 300 pA
leaving the pad on top of 70 pA standing. No bench with a settable bath
covers that case yet.

4  Sampled noise
================

4.1  Folded part in the noise bench
-----------------------------------

The noise bench prints irn_sampled_pa, which adds to the row figure the noise
that the two CDS samples fold in from the wideband noise at vint (5 kHz to
20 MHz). The two samples of a frame lie 38 us apart and a reset separates the
frames, so each sample is independent. A reading then carries twice the
variance of one sample, spread evenly up to 10 kHz (half the frame rate), and
100 Hz to 5 kHz holds 49% of it. The bench now computes the folded part in
this way. It took one sample's variance before, all of it in band, so the
factor is now sqrt(2 x 0.49) = 0.99 in place of 1 and the figures fall by 1%.

The table compares the figures of ``signoff sim -j 1 signoff/bilclamp.toml
noise --corner C`` before and after the change, in pA. The row figure irn_pa
does not change.

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 15 15 15 15

   * - Corner
     - vcmd (V)
     - irn_pa
     - irn_folded_pa before
     - irn_folded_pa after
     - irn_sampled_pa before
     - irn_sampled_pa after
   * - tt
     - 0.3
     - 1.058
     - 2.112
     - 2.091
     - 2.362
     - 2.343
   * - tt
     - 0.7
     - 1.097
     - 2.219
     - 2.196
     - 2.475
     - 2.455
   * - ss_cold
     - 0.3
     - 1.036
     - 1.811
     - 1.793
     - 2.087
     - 2.071
   * - ss_cold
     - 0.7
     - 1.109
     - 2.035
     - 2.015
     - 2.318
     - 2.300
   * - ff_hot
     - 0.3
     - 1.110
     - 2.546
     - 2.520
     - 2.777
     - 2.754
   * - ff_hot
     - 0.7
     - 1.141
     - 2.640
     - 2.613
     - 2.876
     - 2.851

4.2  Transient estimate
-----------------------

``bench/noise_transient.sp`` simulates the analog path with the frame
controls, the electrode returned to vcmd and both ADC samplers. A first pass
holds the circuit in its integrating state and runs .noise, which refers the
noise at vint to a source in OTA1's reference input (the vclamp pin). The
white level of that input-referred noise from 100 kHz to 1 MHz sizes a
Gaussian trrandom source in the same pin, with a new value every 50 ns, so
that sigma is e_w / sqrt(2 x 50 ns). Its seed is the fixed seed that signoff
gives every run (1). The transient then runs three frames without noise and
32 frames with it, at reltol = 1e-5, and reads the CDS current of each frame
through out and the samplers, with C_F measured at the corner. The noise of a
frame is its reading less the mean of the quiet frames, and their rms is
scaled by sqrt(0.49) to the band of 100 Hz to 5 kHz on the assumption of
section 4.1. The same .noise run also gives the folded figure that the noise
bench would print for this white source alone (irn_folded_white_pa).

The target runs ``signoff sim -j 1 oneoff/bilclamp_oneoff.toml noise
noise_transient --corner tt --at vcmd=0.3,0.7``. The table gives the figures
of both benches at tt.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - vcmd 0.3 V
     - vcmd 0.7 V
   * - white level at OTA1's reference input, ew_nv (nV/rtHz)
     - 6.28
     - 6.76
   * - sigma of the trrandom source, sigma_uv (uV)
     - 19.9
     - 21.4
   * - spread of the three quiet frames, quiet_spread_pa (pA)
     - 0.006
     - 0.001
   * - rms over the 32 noisy frames, inoise_frame_pa (pA)
     - 2.67
     - 2.86
   * - transient estimate in 100 Hz to 5 kHz, inoise_band_pa (pA)
     - 1.87
     - 2.00
   * - .noise figure of the same white source, irn_folded_white_pa (pA)
     - 1.94
     - 2.05
   * - noise bench, irn_folded_pa (pA)
     - 2.09
     - 2.20
   * - noise bench, irn_sampled_pa (pA)
     - 2.34
     - 2.46
   * - noise bench, row figure irn_pa (pA)
     - 1.06
     - 1.10

The transient estimate lies within 4% of the .noise figure of the same white
source, well inside its own statistical uncertainty of about 12% (one
standard deviation over 32 frames). It lies 20% below irn_sampled_pa at vcmd
0.3 V and 18% below at 0.7 V. In the noise bench's own figures, the white
source alone gives 1.94 of the 2.09 pA folded part at vcmd 0.3 V, and the row
figure of 1.06 pA adds to the folded part in quadrature, which makes up the
difference.

The estimate includes all noise that reaches vint between 100 kHz and 1 MHz,
referred to OTA1's reference input as one white source, which is mostly the
thermal noise of OTA1. That source acts through the real frame, so the
folding by the two samples, the OTA1 noise that X carries when Sin closes,
the settling of the loop at V_i, and the post amplifier, low-pass, follower
and samplers all shape the figure. It leaves out OTA1's 1/f noise (corner 8
to 12 kHz), the electrode's 10 GOhm, leakage shot noise, the thermal charge
that Sin and S2 freeze when they open, and the noise of the post amplifier,
follower and ADC, because ngspice keeps every device silent in a transient.
It also leaves out the low-frequency noise that the row figure counts. Both
runs draw the same sequence from the same seed, so they are not two
independent estimates.

The CDS current of every frame is listed below in pA. Frames 1 to 3 run
without noise.

=====  ==========  ==========
Frame  vcmd 0.3 V  vcmd 0.7 V
=====  ==========  ==========
1      -1.471      0.228
2      -1.482      0.231
3      -1.484      0.228
4      -7.098      -5.703
5      0.695       2.661
6      -4.342      -2.656
7      -2.286      -0.428
8      -0.021      1.853
9      -0.777      1.030
10     -0.277      1.607
11     0.026       1.966
12     -0.238      1.592
13     3.768       5.906
14     -2.830      -1.164
15     -0.351      1.576
16     -1.984      -0.210
17     -6.011      -4.514
18     -0.261      1.707
19     -4.660      -3.032
20     -1.866      -0.013
21     -1.015      0.843
22     4.729       6.988
23     -1.153      0.600
24     -0.049      1.874
25     2.463       4.473
26     -3.168      -1.546
27     0.872       2.830
28     -3.832      -2.189
29     -0.346      1.551
30     0.256       2.092
31     0.120       1.938
32     3.143       5.239
33     -1.833      -0.062
34     -1.764      0.069
35     -5.109      -3.545
=====  ==========  ==========

5  Crossings
============

Each block's shortest bench ran once at two crossings of the specification's
ranges, with fast transistors at the low supply and slow ones at the high
supply, and the passives against the transistors in both. The corners are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
   * - fast_hot_low_supply
     - ff
     - 1.62
     - 70
     - high
   * - slow_cold_high_supply
     - ss
     - 1.98
     - 0
     - low

The target runs ``signoff sim -j 1 oneoff/bilclamp_oneoff.toml BENCH --corner
C`` for ota, post, offset, reset, testcap, leakage, loops, noise, linearity,
power and chain, each with its rows' own sweeps. The clamp offset ran its
40-sample mismatch set. The test readback ran without its mismatch row
(``--samples 0``). The leakage row sets 70 C, so it ran at 70 C at both
crossings.

5.1  Rows
---------

The rows of the specification gave these worst figures at the crossings, as
signoff judged them.

.. list-table::
   :header-rows: 1
   :widths: 26 18 18 18 20

   * - Row
     - Limit
     - fast_hot_low_supply
     - slow_cold_high_supply
     - Status
   * - noise, irn_pa
     - at most 2.5 pA (stretch 1.5)
     - 1.30 pA
     - 1.05 pA
     - met, stretch met
   * - linearity, inl_pct
     - at most 1%
     - 1.03%
     - 0.71%
     - missed at fast_hot_low_supply
   * - clamp offset, mean -/+ 3 sigma of 40 samples
     - -8 to 8 mV
     - -2.87 to 2.31 mV
     - -2.60 to 2.12 mV
     - met
   * - reset, err_mv
     - at most 1 mV
     - 0.034 mV
     - 0.009 mV
     - met
   * - test readback, err_pct
     - -3 to 3%
     - -0.13%
     - -0.04%
     - met
   * - leakage at 70 C, ileak_pa
     - at most 2 pA
     - 0.002 pA
     - 0.0003 pA
     - met
   * - power, p_mw
     - at most 1.6 mW (typical)
     - not measured
     - not measured
     - the run gave no value (section 6)
   * - integrate-phase margin
     - at least 45 degrees
     - 90.2 degrees
     - 89.2 degrees
     - met
   * - reset-phase margin
     - at least 45 degrees
     - 106.0 degrees
     - 80.1 degrees
     - met
   * - post-amplifier margin
     - at least 45 degrees
     - 81.2 degrees
     - 59.4 degrees
     - met
   * - chain, err_pct
     - -10 to 10%
     - -3.00%
     - -1.32%
     - met

The same runs printed these figures beside the rows. The power bench's
currents are its own measurements, and the power from them is computed here
at the corner's supply.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 34

   * - Figure
     - fast_hot_low_supply
     - slow_cold_high_supply
     - Target and status
   * - irn_sampled_pa
     - 2.39 to 2.43 pA
     - 2.51 to 2.59 pA
     - no row
   * - chain, ioffset_pa
     - -0.50 pA
     - -0.31 pA
     - 5 pA, met
   * - chain, pedestal_mv
     - 5.4 mV
     - 19.1 mV
     - at most 12 mV, missed at slow_cold_high_supply
   * - chain, frames_to_valid
     - 3
     - 3
     - none
   * - reset, vm_min_v
     - 0.204 V
     - 0.178 V
     - above vssa, met
   * - power, sin, rst_int and restore edges
     - within 1 ns of their times
     - within 1 ns of their times
     - within 20 ns, met
   * - power, vdda and vddd current
     - 665.5 uA (1.08 mW)
     - 668.5 uA (1.32 mW)
     - 1.6 mW, met by this computation

5.2  Block targets
------------------

The ota and post decks print the block figures, which the channel
architecture, section 4, sets targets for. The table gives the worst of both
input levels (ota) or both halves of the range (post).

.. list-table::
   :header-rows: 1
   :widths: 32 18 18 32

   * - Target
     - fast_hot_low_supply
     - slow_cold_high_supply
     - Status
   * - OTA gain at least 85 dB, output 0.13 to 0.9 V
     - 83.5 dB (output 0.13 V, input 0.3 V)
     - 99.1 dB
     - missed at fast_hot_low_supply
   * - OTA GBW at least 20 MHz (the ss_cold target)
     - 19.1 MHz (input 0.3 V)
     - 21.8 MHz
     - missed at fast_hot_low_supply
   * - OTA with 5.5 pF, second pole at 2.2 GBW, about 66 degrees
     - 54.7 degrees
     - 47.2 degrees
     - missed at both, as at the sign-off corners
   * - OTA reset loop with 500 Ohm and 4 pF, at least 45 degrees
     - 49.3 degrees
     - 32.6 degrees
     - missed at slow_cold_high_supply
   * - OTA e_w at most 6 nV/rtHz
     - 6.63 nV/rtHz
     - 5.28 nV/rtHz
     - missed at fast_hot_low_supply
   * - OTA 1/f corner at most 2 kHz
     - 10.6 kHz
     - 12.0 kHz
     - missed at both, as at the sign-off corners
   * - OTA systematic offset under 0.3 mV
     - 0.033 mV
     - 0.006 mV
     - met
   * - post-amplifier gain error under 0.3%
     - -0.11%
     - -0.02%
     - met
   * - follower gain at least 0.99
     - 0.992
     - 0.992
     - met
   * - out 0.6 to 1.45 V for vpost at vmid -/+ 0.28 V
     - 0.551 to 1.106 V
     - 0.935 to 1.491 V
     - missed at both

No bench prints the low-pass time constant, the bias currents, vmid or the
S1/S3 gap, so these did not run at the crossings. The restore bench is not in
the sign-off configuration of this branch and did not run either.

6  Misses and open points
=========================

The runs above missed these rows and targets, or gave no value.

.. list-table::
   :header-rows: 1
   :widths: 26 20 54

   * - Item
     - Figure
     - Run and remark
   * - linearity row at fast_hot_low_supply, vcmd 0.3 V
     - 1.03% against 1%
     - ``make crossings``. The linearity deck runs at ngspice's default
       tolerances. The same deck at the same corner with reltol = 1e-5 added,
       run once by hand with ngspice on one thread, gives 0.48%, and its
       residues follow a smooth curve where those of the default run jump
       by up to 6 pA between neighbouring levels. The miss is therefore most likely
       numerical, and it stands as missed until the deck runs tighter.
   * - power row at both crossings
     - no value
     - ``make crossings``. The power deck saves only i(vdda), i(vddd) and the
       three switch lines, so its measure of v(vdda) fails at any corner,
       and tt as well. The sequencer edges and supply currents were measured,
       and give 1.08 and 1.32 mW.
   * - OTA gain at fast_hot_low_supply
     - 83.5 dB against 85 dB
     - ota deck, output at 0.13 V, input at 0.3 V
   * - OTA GBW at fast_hot_low_supply
     - 19.1 MHz against 20 MHz
     - ota deck, input at 0.3 V
   * - OTA reset-loop margin at slow_cold_high_supply
     - 32.6 degrees against 45
     - ota deck, with a fixed 500 Ohm and 4 pF. The channel's reset-loop row,
       with the T-switch itself, is met there at 80.1 degrees.
   * - OTA e_w at fast_hot_low_supply
     - 6.63 nV/rtHz against 6
     - ota deck
   * - follower output range
     - 0.551 V at fast_hot_low_supply, 1.491 V at slow_cold_high_supply,
       against 0.6 to 1.45 V
     - post deck, vpost driven to vmid -/+ 0.28 V. vmid follows the supply
       and the follower's Vsg follows the process and temperature, so the
       crossings shift the whole output range, down at fast_hot_low_supply
       and up at slow_cold_high_supply.
   * - chain pedestal at slow_cold_high_supply
     - 19.1 mV against 12 mV
     - chain deck. C_F is 13% small at this corner.

Two further points came out of these runs. At ngspice's default tolerances
the edges of s1 and s2 in the T-switch resolve in either order from frame to
frame. In the full-scale deck at ss_cold and G = 10 the reset pedestal at
vint was -7 mV in one frame and +12 to +14 mV in the others, which made the
step error -7.3%. At reltol = 1e-5 every frame gave +5.6 mV and the error was
-1.4%. The full-scale and transient noise decks therefore run at reltol =
1e-5. Every bench that reads a CDS current at the default tolerances (such as
linearity) can carry this error.

The sampled noise figure of the noise bench fell by 1% with the change of
section 4.1, so at the sign-off corners it is now 2.07 to 2.85 pA.
