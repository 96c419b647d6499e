* bilclamp whole-channel readback bench, sequencer as transistors
* ============================================================================
* chain_gates.sp  The chain bench with the synthesised sequencer as kit cells
* ============================================================================
.param vcmd=0.3 vbath=0.5
.include ../ip/channel.spice
.include lib/sequencer_gates.spice
.include lib/chain_bench.spice
.include lib/electrode.spice
.include lib/adc_sampler.spice
.include lib/chain_readback.spice
.end
