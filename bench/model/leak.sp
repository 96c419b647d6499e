* bilclamp model fit, integrator core with the input open
* ============================================================================
* leak.sp  Leakage into the summing node, C_F = 100 fF
* ============================================================================
* The pad is left open and the slope of vint over the CDS interval of frame 0
* gives the leakage at the corner's own temperature.
.param vcmd=0.3
.option reltol=1e-5 gmin=1e-15
.include ../lib/integ_bench.spice

* ---------------------------------------------------------------- device under test
xdut  in vint vcmd vcmd vcmd sin rst_int restore vssa vssa ib1 vdda vssa integ_core

.save v(vint)
.control
tran 50n 50.5u
meas tran leak_vi find v(vint) at=12u
meas tran leak_vf find v(vint) at=49u
.endc
.end
