* ============================================================================
* chain_bench.spice  Supplies, clock and ADC of whole-channel benches
* ============================================================================
* Rising clock edges fall on whole microseconds. rst_n rises at 2.25 us, so
* the synchroniser releases at 4 us and frame 0 starts at 5 us.

.param tedge=2n trelease=2.25u

* The kit's standard-cell netlists give their transistors no junction areas,
* so the latch nodes inside the flip-flops carry almost no capacitance, and at
* ngspice's default tolerances the counter skips and repeats counts. 1 fF from
* every node to ground stands in for the junction and wire capacitance that a
* layout adds, and reltol = 1e-5 is the tolerance at which the sequencer keeps
* its 50-cycle frames at every corner. It also removes about 9 pA of numerical
* error from the CDS current. A run then takes about 40 minutes.
.option cshunt=1e-15 reltol=1e-5

* ---------------------------------------------------------------- supplies and references
vdda   vdda    0 {vdd}
vddd   vddd    0 {vdd}
vssa   vssa    0 0
vssd   vssd    0 0
vadc   vadc    0 {vdd}
vcmds  vcmdsrc 0 {vcmd}
rcmd   vcmdsrc vcmd 100
iref   vdda    ibias 10u

* ---------------------------------------------------------------- clock and digital inputs
* The clock comes from a buffer with 0.2 ns edges through 100 Ohm. The kit's
* flip-flops are characterised up to 1.5 ns of clock slew, and with 2 ns
* through 1 kOhm ngspice resolved their latches wrongly and the counter
* skipped counts.
.param tclk=0.2n
vclk   clksrc  0 pulse(0 {vdd} 1u {tclk} {tclk} {0.5u-tclk} 1u)
rclk   clksrc  clk 100
vrst   rstsrc  0 pwl(0 0 {trelease} 0 {trelease+tedge} {vdd})
rrst   rstsrc  rst_n 1k
rcfsel cf_sel  vssd 1k
rgain1 gain1   vssd 1k
rgain0 gain0   vssd 1k
rtest  test    vssd 1k

* ---------------------------------------------------------------- ADC, one sampler for each strobe
xadci  out samp_i hold_i vadc vssa adc_sampler
xadcf  out samp_f hold_f vadc vssa adc_sampler
