* bilclamp model fit, readout
* ============================================================================
* post.sp  Stage gains, low-pass lag and output level of the readout
* ============================================================================
* Frames 0, 1 and 2 run at G = 1, 5 and 10. A ramp on vint, driven from the
* bench through 1 kOhm, takes vpost about 0.25 V from vmid by the V_f strobe.
* The readout's own bias block makes vmid and the sinks, and its OTA1 sink
* feeds a diode of OTA1's mirror drawing, as in the channel.
.param tedge=2n
.option reltol=1e-5 gmin=1e-15
.include ../lib/adc_sampler.spice

* ---------------------------------------------------------------- supplies and bias
vdda  vdda   0 {vdd}
vssa  vssa   0 0
iref  vdda   ibias 10u
xmib1 ib1    ib1 vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---------------------------------------------------------------- frame controls
vrst  rstsrc 0 pulse({vdd} 0 8u {tedge} {tedge} {42u-2*tedge} 50u)
rrst  rstsrc rst 1k
vga   gasrc  0 pwl(0 0 50u 0 {50u+tedge} {vdd})
rga   gasrc  ga  1k
vgb   gbsrc  0 pwl(0 0 100u 0 {100u+tedge} {vdd})
rgb   gbsrc  gb  1k
vsi   sampi  0     pulse(0 {vdd} 11u {tedge} {tedge} {1u-tedge} 50u)
vsf   sampf  sampi pulse(0 {vdd} 48u {tedge} {tedge} {1u-tedge} 50u)
rsmp  sampf  samp  1k

* ---------------------------------------------------------------- integrator stand-in
vints vintsrc 0 pwl(0 0.50 8u 0.50 50u 0.295 50.5u 0.40 58u 0.40 100u 0.451
+                   100.5u 0.50 108u 0.50 150u 0.4745)
rint  vintsrc vint 1k

* ---------------------------------------------------------------- device under test
xro   vint  out   ibias ib1   rst  ga gb vdda vssa readout
xadc  out   samp  hold  holdb vdda vssa           adc_sampler

* ---------------------------------------------------------------- wire load estimates
cwint  vint  vssa 15f
cwout  out   vssa 20f
cwib1  ib1   vssa 10f

.save v(vint) v(xro.vpost) v(xro.vlpf) v(out) v(xro.vmid)
.control
tran 20n 150u
linearize v(vint) v(xro.vpost) v(xro.vlpf) v(out) v(xro.vmid)
wrdata post.txt v(vint) v(xro.vpost) v(xro.vlpf) v(out) v(xro.vmid)
.endc
.end
