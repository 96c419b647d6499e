* ============================================================================
* integ_core.spice  Integrator core, OTA1 with its feedback network
* ============================================================================
.include ota_miller.spice
.include integ_net.spice

.subckt integ_core in vint vcmd tramp sin s1 s2 s3 cf tst ib vdda vssa
xota vcmd x    vint ib vdda vssa ota_miller
xnet in   x    vint vcmd tramp sin s1 s2 s3 cf tst vdda vssa integ_net
cwv  vint vssa 20f
.ends integ_core
