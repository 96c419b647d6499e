* bilclamp supply power bench
* ============================================================================
* power.sp  Channel supply power over one valid frame
* ============================================================================
* vdda and vddd carry the channel, ibias included. The ADC sampler has its
* own supply, which is not counted.
.param vcmd=0.5
.include ../ip/channel.spice
.include lib/chain_bench.spice
.include lib/electrode.spice
.include lib/adc_sampler.spice

* ---------------------------------------------------------------- device under test
xdut  vdda vssa vddd vssd in vcmd ibias vcmd out clk rst_n cf_sel gain1 gain0 test
+     samp_i samp_f bilclamp_channel
vbath bath 0 0.5
xel   in bath electrode

* ---------------------------------------------------------------- measurement
* frame 1 runs from 55 to 105 us
.tran 50n 106u
.save i(vdda) i(vddd)
.meas tran ianalog  avg i(vdda) from=55u to=105u
.meas tran idigital avg i(vddd) from=55u to=105u
.meas tran p_mw param='-1000*vdd*(ianalog + idigital)'
.end
