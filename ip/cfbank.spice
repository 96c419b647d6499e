* ============================================================================
* cfbank.spice  Feedback capacitor bank and test capacitor
* ============================================================================
* Every top plate (capm) sits on the summing node x and every switch on the
* low-impedance side, so no switch junction leaks into x.

.subckt cfbank x vint vcmd tramp cf tst vdda vssa

* ---------------------------------------------------------------- control inverters
xicp cfb  cf   vdda vdda sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xicn cfb  cf   vssa vssa sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xitp tstb tst  vdda vdda sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xitn tstb tst  vssa vssa sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------- C_F, fixed unit
* 6.92 um square gives 100 fF at tt with the edge term
xcf0 x    vint  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* ---------------------------------------------------------------- C_F, nine switched units
xcf1 x    pbank sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf2 x    pbank sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf3 x    pbank sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf4 x    pbank sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf5 x    pbank sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf6 x    pbank sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf7 x    pbank sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf8 x    pbank sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf9 x    pbank sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* bank plate to vint when cf is high; 900 fF through 200 Ohm stays far above the loop
xbsn vint cf   pbank vssa sky130_fd_pr__nfet_01v8 w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58
xbsp vint cfb  pbank vdda sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58
* bank plate parked at vcmd otherwise
xbpn vcmd cfb  pbank vssa sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xbpp vcmd cf   pbank vdda sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---------------------------------------------------------------- C_test
xct  x    ptest sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* far plate to the tester ramp, 0 to 1.2 V, so a transmission gate
xtrn tramp tst  ptest vssa sky130_fd_pr__nfet_01v8 w=2  l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xtrp tramp tstb ptest vdda sky130_fd_pr__pfet_01v8 w=2  l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xtpn vcmd tstb ptest vssa sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xtpp vcmd tst  ptest vdda sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends cfbank
