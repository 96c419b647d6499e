* ============================================================================
* integ_bench.spice  Supplies, bias and load of integrator benches
* ============================================================================
.include frame_controls.spice

* ---------------------------------------------------------------- supplies and references
vdda   vdda    0 {vdd}
vssa   vssa    0 0
vcmds  vcmdsrc 0 {vcmd}
rcmd   vcmdsrc vcmd 100
iref   vdda    ibias 10u
* outputs that feed no block here draw from vdda
xbias  ibias ib1 vdda vdda vmid vdda vssa bias

* ---------------------------------------------------------------- next stage
* post-amplifier input at G = 10, 1 pF to its virtual ground
xcload vint vmid sky130_fd_pr__cap_mim_m3_1 w=22 l=22
