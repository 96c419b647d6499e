* bilclamp test capacitor readback bench
* ============================================================================
* testcap.sp  C_F = 1 pF readback of the tester ramp
* ============================================================================
* Frame 0 runs without the ramp and frame 1 with it, so the electrode's
* standing current and the pedestal cancel in the difference.
.param vcmd=0.3
.option reltol=1e-4
.include lib/integ_bench.spice
.include lib/electrode.spice

* ---------------------------------------------------------------- device under test
xdut  in vint vcmd vcmd tramp sin rst_int restore vdda tst ib1 vdda vssa integ_core

* ---------------------------------------------------------------- electrode, no stimulus
vbath bath 0 0.5
xel   in bath electrode

* ---------------------------------------------------------------- tester ramp
* 1 V in 50 us through frame 1, 2 nA through 100 fF
vtst  tstsrc  0 pwl(0 0 {t0+50u} 0 {t0+50u+tedge} {vdd})
rtst  tstsrc  tst 1k
vramp rampsrc 0 pwl(0 0.1 {t0+50u} 0.1 {t0+100u} 1.1)
rramp rampsrc tramp 1k

* ---------------------------------------------------------------- measurement
* V_i and V_f at 12 and 49 us of each frame (t0 = 1 us)
.save v(vint)
.control
tran 50n 100.5u
meas tran vi0 find v(vint) at=13u
meas tran vf0 find v(vint) at=50u
meas tran vi1 find v(vint) at=63u
meas tran vf1 find v(vint) at=100u
let cf = 1p
let ctest = 100f
let slope = 1/50u
let dt = 37u
let i0 = -cf*(vf0 - vi0)/dt
let i1 = -cf*(vf1 - vi1)/dt
let err = 100*((i1 - i0)/(ctest*slope) - 1)
echo "err_pct = $&err"
.endc
.end
