* ============================================================================
* tswitch.spice  Low-leakage T-switch reset with its non-overlap generator
* ============================================================================
* S1 joins vint to the middle node m, S2 joins m to the summing node x, and S3
* holds m at vcmd while the integrator runs, so S2 leaks with almost no
* drain-source voltage. s3 follows rst_int through one inverter and s1 through
* an RC delay, so S3 opens one gap before S1 and S2 close and closes one gap
* before they open. M is then never left floating while S1 and S2 release
* their channel charge.

.subckt tswitch vint x vcmd rst_int restore vdda vssa

* ---------------------------------------------------------------- s3, inverted request
xr3p s3   rst_int vdda vdda sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xr3n s3   rst_int vssa vssa sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ---------------------------------------------------------------- gap delay
* A poly resistor and a MIM capacitor set the gap, so it follows the res and
* cap corners rather than the transistor speed. 100 kOhm and 50 fF give
* about 4 ns at tt.
xrd  s3   dly  vssa sky130_fd_pr__res_high_po_0p35 l=108
xcd  dly  vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ---------------------------------------------------------------- s1 and its complement
* The first stage sees the slow RC edge and is kept small for its crowbar current.
xd1p s1   dly  vdda vdda sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xd1n s1   dly  vssa vssa sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xd2p s1b  s1   vdda vdda sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xd2n s1b  s1   vssa vssa sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---------------------------------------------------------------- s2 = s1 or restore
xo1p o1   s1      vdda vdda sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xo2p s2b  restore o1   vdda sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xo1n s2b  s1      vssa vssa sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xo2n s2b  restore vssa vssa sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xi2p s2   s2b     vdda vdda sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xi2n s2   s2b     vssa vssa sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ---------------------------------------------------------------- S1, vint to m
* transmission gate, because vint starts a reset anywhere in 0.13 to 0.9 V
xs1n vint s1   m    vssa sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
xs1p vint s1b  m    vdda sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58

* ---------------------------------------------------------------- S2, m to x
* NMOS alone keeps its gate at vssa while open. 4 um keeps the reset-loop
* margin above 70 degrees. It sits in the isolated p-well of the summing
* node, whose body is vcmd, so its junctions at x see only the clamp offset.
xs2  m    s2   x    vcmd sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
* dummy on x, clocked in antiphase
xs2d x    s2b  x    vcmd sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---------------------------------------------------------------- S3, m to vcmd
xs3  m    s3   vcmd vssa sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---------------------------------------------------------------- wire load estimates
cwm  m    vssa 3f
cwd  dly  vssa 2f
.ends tswitch
