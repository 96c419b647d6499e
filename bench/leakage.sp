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
* V_i and V_f at 12 and 49 us of frame 0 (t0 = 1 us), C_F = 100 fF. A leak
* large enough to take vint out of 0.13 to 0.90 V would read as no current
* once vint sits at a rail, so then the slope is taken from 1 us after Sin
* closes to the moment vint leaves that range.
.save v(vint)
.control
tran 50n 50.5u
let cf = 100f
meas tran vi0   find v(vint) at=13u
meas tran vf0   find v(vint) at=50u
meas tran vtop  max  v(vint) from=4.5u to=50u
meas tran vbot  min  v(vint) from=4.5u to=50u
let ileak = 1e12*abs(cf*(vf0 - vi0)/37u)
if vtop > 0.9
  meas tran vstart find v(vint) at=4.5u
  meas tran tout   when v(vint)=0.9 cross=1 td=4.5u
  let ileak = 1e12*abs(cf*(0.9 - vstart)/(tout - 4.5u))
end
if vbot < 0.13
  meas tran vstart find v(vint) at=4.5u
  meas tran tout   when v(vint)=0.13 cross=1 td=4.5u
  let ileak = 1e12*abs(cf*(vstart - 0.13)/(tout - 4.5u))
end
echo "ileak_pa = $&ileak"
.endc
.end
