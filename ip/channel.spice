* ============================================================================
* channel.spice  bilclamp channel top, analog path and sequencer
* ============================================================================
* The leaf cells (integ_core, postamp, lpf, sfbuf, bias, sequencer) are
* supplied by the netlister of the benches, so this file includes none.

* ---------------------------------------------------------------- analog path
* Switch controls are ports here, so benches can drive the path without the
* sequencer.
.subckt bilclamp_analog vdda vssa in vcmd ibias tramp out
+ sin s1 s2 s3 cf tst rst_post ga gb
xbias ibias ib1  ib2  ibsf vmid vdda vssa          bias
xint  in    vint vcmd tramp sin s1 s2 s3 cf tst ib1 vdda vssa integ_core
xpost vint  vpost vmid rst_post ga gb ib2 vdda vssa postamp
xlpf  vpost vlpf vssa                              lpf
xbuf  vlpf  out  ibsf vdda vssa                    sfbuf

* ---------------------------------------------------------------- wire load estimates
cwint  vint  vssa 15f
cwpost vpost vssa 10f
cwlpf  vlpf  vssa 5f
cwout  out   vssa 20f
cwmid  vmid  vssa 20f
.ends bilclamp_analog

* ---------------------------------------------------------------- channel
.subckt bilclamp_channel vdda vssa vddd vssd in vcmd ibias tramp out
+ clk rst_n cf_sel gain1 gain0 test samp_i samp_f
xseq clk rst_n cf_sel gain0 gain1 test sin s1 s2 s3 rst_post tst_en samp_i samp_f
+ cf ga gb vddd vssd sequencer
xana vdda vssa in vcmd ibias tramp out sin s1 s2 s3 cf tst_en rst_post ga gb
+ bilclamp_analog

* ---------------------------------------------------------------- wire load estimates
* control lines run about 100 um from the sequencer to the switches
cwsin  sin      vssd 10f
cws1   s1       vssd 10f
cws2   s2       vssd 10f
cws3   s3       vssd 10f
cwcf   cf       vssd 10f
cwtst  tst_en   vssd 10f
cwrst  rst_post vssd 10f
cwga   ga       vssd 10f
cwgb   gb       vssd 10f
.ends bilclamp_channel
