==============================
bilclamp design notes
==============================

Each entry is a failure met while the first cut of the channel was built,
with its cause and the fix now in the design. Figures are from the schematic.

1  Integrator OTA
=================

1.1  Input-referred noise of the first cut
  The first OTA cut had e_w of 10.2 nV/rtHz. An undegenerated lvt NMOS mirror
  added about 1.8 times the noise of the input pair and most of its 1/f noise.
  Source resistors of about 1.6 kOhm (0.13 V drop) on the mirror brought e_w
  under 6 nV/rtHz at tt.

1.2  Input pair in triode at 0.3 V input
  With the pair's bulk on its source, the pair sat in triode above the mirror
  at vcmd = 0.3 V. The bulk was moved to vdda, so the body effect lifts the
  tail node.

1.3  DC gain of the simple two-stage OTA
  The two-stage cell reached only 75 to 80 dB at mid output and 57 to 65 dB
  with the output at 0.13 V. The pair's output conductance at L = 1.5 um set
  the first stage near 37 dB, and the NMOS second stage had only about 5 U_T
  of drain voltage at 0.13 V. Because the integrator's gain error is 511/A0,
  this meant 7% of gain error and a gain that moves with vint. The first
  stage became a folded cascode with a PMOS common-source second stage, which
  gives 89 dB or more at every corner over 0.13 to 0.9 V.

1.4  Folded-cascode sizing
  The top PMOS mirror at 20/4 was in triode (V_dsat 0.39 V against 0.30 V),
  and at 200/4 its gate capacitance put a pole near 4 MHz that held GBW at
  16 MHz. It is now 60/1.2. The NMOS sinks at 95/2 were in moderate inversion
  with 0.16 V across them, so they are 300/3 with the fold node at 0.55 V. A
  second stage at L = 0.5 um pushed the output-side cascode into triode at
  ff_hot, so L is 1 um.

1.5  Phase margin and GBW spread of the folded cascode
  The PMOS second stage gives about 1 mS at 80 uA, so the margin leans on the
  nulling-resistor zero, and GBW follows the resistor corner (15 MHz at
  ff_hot, 31 MHz at ss_cold). The margins of every loop of the channel are
  met, but the integrating loop is slower than planned at ff_hot (see 3.2).

1.6  Linearity at ff_hot
  With Cc at 12 pF, GBW was 15 MHz at ff_hot, the integrating loop settled
  with tau_L of about 7 us, and the linearity row read 1.03% at vcmd 0.7 V
  (memory between frames, 3.2). Cc is now 9.3 pF, which gives 17 to 18 MHz
  at ff_hot and 0.56% there. The smallest loop margin is then 58 degrees
  (post-amplifier reset at ff_hot). With 5.5 pF on its output, the margin
  that the block target names, the OTA alone keeps 43 degrees at ff_hot.

2  Switches and leakage
=======================

2.1  Pedestal of S2 with a half-size dummy
  With S2 at 6 um and a half-size dummy, S2 put 48 mV of pedestal on vint at
  C_F = 100 fF. M floats for the 5 ns gap while S2 opens, so nearly all of
  the channel charge goes to X, not half. S2 is now 4 um with a full-size
  dummy, which leaves 7 mV at tt and 24 mV at ff_hot, vcmd 0.3 V.

2.2  Junction leakage at the summing node
  The NMOS junctions at X and at the pad leaked 2.4 pA at ff_hot, 70 C,
  against a row of 2 pA, because every junction was reverse biased by vcmd to
  the substrate. Sin, S2 and their dummies now sit in an isolated p-well over
  deep n-well with the well at vcmd, so their junctions see only the clamp
  offset. The leakage figure fell to 0.001 pA.

2.3  Deep n-well diode model
  The kit's parasitic pw2dn diode, placed to model the p-well pocket, stopped
  every transient at vcmd = 0.7 V with a time step too small at t = 10 ps.
  The diode only leaks into vcmd, so it is left out of the schematic.

3  Post amplifier, follower and benches
=======================================

3.1  Post-amplifier pedestal and gain
  A bare reset NMOS left 4.5 to 9.5 mV at vpost, and a half-size dummy driven
  by the local complement brings it to 0.24 to 0.51 mV. The switch is
  0.84 um because the nfet has no model at the 0.21 um a dummy of a 0.42 um
  switch would need. The post-amplifier gain error read -0.4 to -0.8% with the
  early OTA drafts (61 to 72 dB). The folded-cascode OTA clears it.

3.2  Memory between frames
  The linearity bench steps the input by 100 pA at each frame start, and the
  first frame, which has no step, reads 4% of a step apart from the others.
  The integrating loop settles with tau_L of about 5 us at tt (GBW 21 MHz),
  so part of the charge of a current step is still on the electrode at V_i.
  The error is a memory of the previous frame's current and costs about 0.7%
  of full scale in the linearity figure at tt. A faster OTA1 shortens it.

3.3  Follower gain
  A lvt follower of 20/0.5 gave 0.956, and a regular pfet needed 1.18 V of
  V_sg. A wide lvt device at L = 2 um and a current source near weak
  inversion give 0.99 or more over the range.

3.4  Sampler charge
  The ADC sampler at 8/16 um read the gain 0.7% high because the charge it
  releases grows with the held level. At 2/4 um it reads 0.1 to 0.2% high and
  still tracks in about 60 ns.

3.5  Default gmin in the benches
  ngspice's default gmin of 1 pS on the junctions at X and x2 injects pA, which
  reads as leakage and as gain error. Every bench that integrates a small
  current sets gmin to 1e-15 S.

3.6  Sequencer flip-flops in ngspice
  With the clock fed through 1 kOhm with 2 ns edges, the sequencer as
  transistors counted wrongly (29 to 31 at 35 us, frames of 49 to 136
  cycles, stray rst_post pulses). A counter flip-flop changed state while clk
  was still at 0.3 V, with ngspice taking only three steps across the edge.
  The kit's cell netlists give their transistors no junction areas, so the
  latch nodes carry almost no capacitance. Each of these was tried on the
  chain bench or the sequencer alone and failed at one corner or another:
  Gear integration, trtol = 1, reltol of 1e-4, chgtol down to 1e-17, a clock
  buffer on clk, a clock of 0.2 ns edges through 100 Ohm, and cshunt of 1 fF
  on every node. Break points every 50 ps after each clock edge had not
  finished a chain run after 30 minutes, so that run was stopped. Only
  reltol = 1e-5 kept 50-cycle frames every time (the sequencer alone at all
  three corners, the whole channel at tt). The whole-channel benches
  therefore run at reltol = 1e-5 with cshunt = 1 fF and the 0.2 ns clock, and
  a run takes about 40 minutes. The chain bench checks the start of frame 2
  against its stimulus, so a wrong sequence fails the run. The switch
  controls of the block benches keep 1 kOhm and 2 ns edges.

3.7  Numerical error of the CDS current
  At default tolerances the chain bench read the zero-input current as
  -9.9 pA and the +200 pA step 2.2% low at tt. At reltol = 1e-5 the same
  circuit reads -0.7 pA and 0.4% low, so about 9 pA of the default-tolerance
  reading was numerical. The block benches (linearity, reset, testcap,
  leakage, offset) still run at default tolerances, and their figures may
  carry part of such an error.

3.8  Non-overlap gap at ff_hot
  Eight dlygate4sd3 cells gave only 2.24 ns of S1/S3 gap at ff_hot, because
  the kit's SPICE cells carry no wiring parasitics and run faster than the
  timing library says. The chain has 12 cells, which gives 3.3 ns at ff_hot
  and 4.6 ns at tt.

3.9  Low-power cell picked by synthesis
  Yosys mapped the s2 OR gate to lpflow_inputiso1p. The lpflow and probe
  cells are excluded in abc and dfflibmap.

3.10  Loop gain above the crossover
  At ff_hot the Tian probe shows the reset-phase loop gains of both
  integrator and post amplifier falling through unity near 15 MHz and rising
  above unity again between 60 and 250 MHz, with the phase between -290 and
  -400 degrees, so the Nyquist curve does not enclose -1. The bench reads the
  margin at the first unity crossing. The reset transients settle without
  ringing at every corner.

3.11  One restore frame at 1 pF is not enough for -8 mV
  A chain run at tt with -8 mV added to OTA1 (outside CI) kept vint at vssa
  through frame 0 and every frame after it, and read the +200 pA step 52%
  low. The pad leaves restore at vcmd, 8 mV above the OTA1 balance, and
  47 pF times 8 mV is 376 fC, while vint can fall only about 0.3 V from
  vcmd = 0.3 V, which is 300 fC at 1 pF. Offsets within about 6 mV, 7 sigma
  of the measured 0.8 mV, are absorbed in frame 0. A second frame at 1 pF,
  as the second reading of the architecture suggested, is still to be added
  to the sequencer.
