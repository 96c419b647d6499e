* ============================================================================
* integ_bench.spice  Supplies, bias and load of integrator benches
* ============================================================================
.include frame_controls.spice

* ---------------------------------------------------------------- supplies and references
vdda   vdda    0 {vdd}
vssa   vssa    0 0
vcmds  vcmdsrc 0 {vcmd}
rcmd   vcmdsrc vcmd 100
* OTA1's bias sink and the post amplifier's reference come from the bench,
* so the core can be simulated alone. The sink carries the 7.75 uA that the bias
* block gives OTA1 in the channel.
iib1   ib1     vssa 7.75u
vmid   vmid    0 {0.275*vdd}

* ---------------------------------------------------------------- next stage
* post-amplifier input at G = 10, 1 pF to its virtual ground
xcload vint vmid sky130_fd_pr__cap_mim_m3_1 w=22 l=22
