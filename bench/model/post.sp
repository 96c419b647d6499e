* bilclamp model fit, post amplifier, low-pass and follower
* ============================================================================
* post.sp  Stage gains, low-pass lag and output level
* ============================================================================
* Frames 0, 1 and 2 run at G = 1, 5 and 10. A ramp on vint, driven from the
* bench through 1 kOhm, takes vpost about 0.25 V from vmid by the V_f strobe.
* The bias block makes vmid and the follower's sink. Its OTA1 sink is held
* by a source near the voltage of OTA1's bias input.
.param tedge=2n
.option reltol=1e-5 gmin=1e-15
.include ../../ip/postamp.spice
.include ../../ip/lpf.spice
.include ../../ip/sfbuf.spice
.include ../../ip/bias.spice
.include ../lib/adc_sampler.spice

* ---------------------------------------------------------------- supplies and bias
vdda  vdda   0 {vdd}
vssa  vssa   0 0
iref  vdda   ibias 10u
vib1  ib1    0 {vdd-0.8}
xbias ibias  ib1 ib2 ibsf vmid vdda vssa bias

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

* ---------------------------------------------------------------- devices under test
xpost vint  vpost vmid rst ga gb ib2 vdda vssa postamp
xlpf  vpost vlpf  vssa                         lpf
xbuf  vlpf  out   ibsf vdda vssa               sfbuf
xadc  out   samp  hold holdb vdda vssa         adc_sampler

* ---------------------------------------------------------------- wire load estimates
cwint  vint  vssa 15f
cwpost vpost vssa 10f
cwlpf  vlpf  vssa 5f
cwout  out   vssa 20f
cwmid  vmid  vssa 20f

.save v(vint) v(vpost) v(vlpf) v(out) v(hold) v(vmid)
.control
tran 20n 150u
linearize v(vint) v(vpost) v(vlpf) v(out) v(hold) v(vmid)
wrdata post.txt v(vint) v(vpost) v(vlpf) v(out) v(hold) v(vmid)
.endc
.end
