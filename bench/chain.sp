* bilclamp whole-channel readback bench
* ============================================================================
* chain.sp  +200 pA electrode step through the channel, sequencer co-simulated
* ============================================================================
* Every analog block runs as transistors and the sequencer's RTL runs in
* Icarus. At reltol = 1e-4 the CDS current is within 0.01 pA of a run at
* 1e-5, in a third of the time, while 1e-3 moves it by 0.7 pA.
.param vcmd=0.3 vbath=0.5
.option reltol=1e-4
.include ../ip/channel.spice
.include lib/sequencer_rtl.spice
.include lib/chain_bench.spice
.include lib/electrode.spice
.include lib/adc_sampler.spice
.include lib/chain_readback.spice
.end
