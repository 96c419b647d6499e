* ============================================================================
* sequencer_gates.spice  Synthesised sequencer as kit-cell transistors
* ============================================================================
* The kit's standard-cell netlists give their transistors no junction areas,
* so the latch nodes inside the flip-flops carry almost no capacitance, and at
* ngspice's default tolerances the counter skips and repeats counts. 1 fF from
* every node to ground stands in for the junction and wire capacitance that a
* layout adds, and reltol = 1e-5 is the tolerance at which the sequencer keeps
* its 50-cycle frames at every corner. Such a run costs about 16 s of CPU for
* each microsecond of the channel.
.option cshunt=1e-15 reltol=1e-5

.subckt sequencer_drive clk rst_n cf_sel gain0 gain1 test sin rst_int restore
+ rst_post tst_en samp_i samp_f cf ga gb vpwr vgnd
xgates clk rst_n cf_sel gain0 gain1 test sin rst_int restore rst_post tst_en
+      samp_i samp_f cf ga gb vpwr vgnd sequencer
.ends sequencer_drive
