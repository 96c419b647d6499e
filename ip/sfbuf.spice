* ============================================================================
* sfbuf.spice  PMOS source follower driving the ADC sampler
* ============================================================================
.subckt sfbuf in out ib vdda vssa

* ---------------------------------------------------------------- bias mirror
* 16:1 from the 5 uA sink gives about 80 uA. W/L = 320 keeps the source near
* weak inversion, so it stays saturated with 0.2 V across it at ss_cold.
xm1 ib   ib vdda vdda sky130_fd_pr__pfet_01v8     w=60  l=3 nf=1  ad=17.4  as=17.4  pd=120.58  ps=120.58
xm2 out  ib vdda vdda sky130_fd_pr__pfet_01v8     w=960 l=3 nf=24 ad=278.4 as=278.4 pd=1920.58 ps=1920.58

* ---------------------------------------------------------------- follower
* Own n-well tied to out removes the body effect. A wide lvt device gives a
* low Vsg, so out stays under 1.45 V at ss_cold, and L = 2 a gain above 0.99.
xm3 vssa in out  out  sky130_fd_pr__pfet_01v8_lvt w=640 l=2 nf=16 ad=185.6 as=185.6 pd=1280.58 ps=1280.58

.ends sfbuf
