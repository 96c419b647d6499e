post amplifier, low-pass and follower characterisation
* ============================================================================
* post.sp  Gain and range of postamp, lpf and sfbuf
* ============================================================================
.include ../ip/postamp.spice
.include ../ip/lpf.spice
.include ../ip/sfbuf.spice
.include lib/adc_sampler.spice

.param vm='0.275*vdd' tedge=2n
* The default gmin of 1 pS on the junctions at x2 injects about 1.5 pA, which
* ramps vpost by 0.6 mV in a frame and reads as a gain error of 0.2%.
.options reltol=1e-4 gmin=1e-15
.save v(vint) v(vpost) v(vlpf) v(out) v(hold) v(holdb)

* ---------------------------------------------------------------- supplies and bias
vdda  vdda   0 {vdd}
vmids vmid   0 {vm}
iib2  ib2    0 5u
iibsf ibsf   0 5u

* ---------------------------------------------------------------- frame controls
* Frames 0, 1 and 2 run at G = 1, 5 and 10. The gain lines change at the frame
* start, while the post amplifier is in reset.
vrst  rstsrc 0 pulse({vdd} 0 8u {tedge} {tedge} {42u-2*tedge} 50u)
rrst  rstsrc rst 1k
vga   gasrc  0 pwl(0 0 50u 0 {50u+tedge} {vdd})
rga   gasrc  ga  1k
vgb   gbsrc  0 pwl(0 0 100u 0 {100u+tedge} {vdd})
rgb   gbsrc  gb  1k

* V_i and V_f strobes at 11 and 48 us of every frame, in series
vsi   sampi  0     pulse(0 {vdd} 11u {tedge} {tedge} {1u-tedge} 50u)
vsf   sampf  sampi pulse(0 {vdd} 48u {tedge} {tedge} {1u-tedge} 50u)
rsmp  sampf  samp  1k

* ---------------------------------------------------------------- integrator stand-in
* Each ramp takes vpost to vmid +/- 0.285 V at the V_f strobe, up in frames 0
* and 2 and down in frame 1. The level steps happen in the next reset.
vints vintsrc 0 pwl(0 {vm+0.15} 8u {vm+0.15} 50u {vm+0.15-0.285*42/41}
+                   {50.5u} {vm-0.10} 58u {vm-0.10} 100u {vm-0.10+0.057*42/41}
+                   {100.5u} {vm+0.05} 108u {vm+0.05} 150u {vm+0.05-0.0285*42/41})
rint  vintsrc vint 1k

* ---------------------------------------------------------------- devices under test
xpost vint  vpost vmid rst ga gb ib2 vdda 0 postamp
xlpf  vpost vlpf  0                         lpf
xbuf  vlpf  out   ibsf vdda 0               sfbuf
xadc  out   samp  hold holdb vdda 0         adc_sampler

* ---------------------------------------------------------------- wire load estimates
cwint  vint  0 15f
cwpost vpost 0 10f
cwlpf  vlpf  0 5f
cwout  out   0 20f

.tran 20n 150u

* ---------------------------------------------------------------- measurements
* Each frame reads the sampled output after both strobes, and vint and vpost
* at the falling strobe edges.
.meas tran vi0 find v(vint)  at=12u
.meas tran vf0 find v(vint)  at=49u
.meas tran pi0 find v(vpost) at=12u
.meas tran pf0 find v(vpost) at=49u
.meas tran li0 find v(vlpf)  at=12u
.meas tran lf0 find v(vlpf)  at=49u
.meas tran oi0 find v(out)   at=12u
.meas tran of0 find v(out)   at=49u
.meas tran hi0 find v(hold,holdb) at=13u
.meas tran hf0 find v(hold,holdb) at=49.5u

.meas tran vi1 find v(vint)  at=62u
.meas tran vf1 find v(vint)  at=99u
.meas tran pi1 find v(vpost) at=62u
.meas tran pf1 find v(vpost) at=99u
.meas tran li1 find v(vlpf)  at=62u
.meas tran lf1 find v(vlpf)  at=99u
.meas tran oi1 find v(out)   at=62u
.meas tran of1 find v(out)   at=99u
.meas tran hi1 find v(hold,holdb) at=63u
.meas tran hf1 find v(hold,holdb) at=99.5u

.meas tran vi2 find v(vint)  at=112u
.meas tran vf2 find v(vint)  at=149u
.meas tran pi2 find v(vpost) at=112u
.meas tran pf2 find v(vpost) at=149u
.meas tran hi2 find v(hold,holdb) at=113u
.meas tran hf2 find v(hold,holdb) at=149.5u

* gain from vint to the sampled output, CDS difference
.meas tran gain_g1  param='-(hf0-hi0)/(vf0-vi0)'
.meas tran gain_g5  param='-(hf1-hi1)/(vf1-vi1)'
.meas tran gain_g10 param='-(hf2-hi2)/(vf2-vi2)'

* post amplifier alone, error against the nominal gain
.meas tran err_g1_pct  param='100*(-(pf0-pi0)/(vf0-vi0)/1  - 1)'
.meas tran err_g5_pct  param='100*(-(pf1-pi1)/(vf1-vi1)/5  - 1)'
.meas tran err_g10_pct param='100*(-(pf2-pi2)/(vf2-vi2)/10 - 1)'

* follower over the upper and the lower half of the range
.meas tran sf_gain_hi param='(of0-oi0)/(lf0-li0)'
.meas tran sf_gain_lo param='(of1-oi1)/(lf1-li1)'

* follower output with its input at vmid +/- 0.28 V
.meas tran out_hi find v(out) when v(vlpf)='vm+0.28' from=8u  to=50u
.meas tran out_lo find v(out) when v(vlpf)='vm-0.28' from=58u to=100u

.end
