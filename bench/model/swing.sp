* bilclamp model fit, integrator output swing
* ============================================================================
* swing.sp  Ends of vint with the integrator driven past full scale
* ============================================================================
* Frame 0 drives 1.5 nA into the pad for 20 us, which takes vint to its floor
* at 100 fF. Frame 1 draws 6 nA for 25 us, which takes vint to its ceiling.
* Each drive stops soon after vint stops, to keep the pad within the
* junctions at X.
.param vcmd=0.3 vbath=0.5
.option reltol=1e-4 gmin=1e-15
.include ../lib/integ_bench.spice
.include ../lib/electrode.spice

* ---------------------------------------------------------------- electrode and drive
vbath  bath 0 {vbath}
xel    in bath electrode
iin    bath in pwl(0 0 {t0+3u} 0 {t0+3u+tedge} 1.5n {t0+23u} 1.5n {t0+23u+tedge} 0
+                  {t0+53u} 0 {t0+53u+tedge} -6n {t0+78u} -6n {t0+78u+tedge} 0)

* ---------------------------------------------------------------- device under test
xdut   in vint vcmd vcmd vcmd sin rst_int restore vssa vssa ib1 vdda vssa integ_core

.save v(vint)
.control
tran 50n 100u
meas tran vint_floor   min v(vint) from=1u to=49u
meas tran vint_ceiling max v(vint) from=51u to=99u
.endc
.end
