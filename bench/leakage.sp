* bilclamp input leakage bench
* ============================================================================
* leakage.sp  CDS current with the input open
* ============================================================================
* gmin at 1e-15 S, because the default 1 pS per junction at X reads as
* 0.3 to 0.7 pA. The temperature comes from the row (70 C).
.param vcmd=0.3
.option gmin=1e-15 reltol=1e-4
.include lib/integ_bench.spice

* ---------------------------------------------------------------- device under test
* the pad is left open
xdut  in vint vcmd vcmd vcmd sin rst_int restore vssa vssa ib1 vdda vssa integ_core

* ---------------------------------------------------------------- measurement
* V_i and V_f at 10 and 49 us of frame 0 (t0 = 1 us), C_F = 100 fF
.save v(vint)
.control
tran 50n 50.5u
meas tran vi0 find v(vint) at=11u
meas tran vf0 find v(vint) at=50u
let cf = 100f
let dt = 39u
let ileak = 1e12*abs(cf*(vf0 - vi0)/dt)
echo "ileak_pa = $&ileak"
.endc
.end
