* ============================================================================
* tswitch.spice  Low-leakage T-switch reset of the integrator
* ============================================================================
* S1 joins vint to the middle node m, S2 joins m to the summing node x, and S3
* holds m at vcmd while the integrator runs, so S2 leaks with almost no
* drain-source voltage. S2 has a full-size dummy on x, clocked in antiphase.

.subckt tswitch vint x vcmd s1 s2 s3 vdda vssa

* ---------------------------------------------------------------- control inverters
xi1p s1b  s1   vdda vdda sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xi1n s1b  s1   vssa vssa sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p s2b  s2   vdda vdda sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xi2n s2b  s2   vssa vssa sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------- S1, vint to m
* transmission gate, because vint starts a reset anywhere in 0.13 to 0.9 V
xs1n vint s1   m    vssa sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
xs1p vint s1b  m    vdda sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58

* ---------------------------------------------------------------- S2, m to x
* NMOS alone keeps its gate at vssa while open. 4 um keeps the reset-loop
* margin above 70 degrees with a pedestal of 7 to 24 mV. It sits in the
* isolated p-well of the summing node, whose body is vcmd, so its junctions
* at x see only the clamp offset and do not leak.
xs2  m    s2   x    vcmd sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
* Full-size dummy, not half, because M floats for the gap while S2 opens, so
* nearly all of the channel charge goes to x (48 mV at vint with half size).
xs2d x    s2b  x    vcmd sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---------------------------------------------------------------- S3, m to vcmd
* holds m at vcmd once S1 and S2 are open; resistance is not critical
xs3  m    s3   vcmd vssa sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---------------------------------------------------------------- wire load estimates
cwm  m    vssa 3f
.ends tswitch
