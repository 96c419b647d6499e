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
.save v(vint) v(vpost) v(vlpf) v(out) v(hold) v(holdb) v(samp) v(vdda)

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

* ---------------------------------------------------------------- measurements
* Each frame reads vint, vpost, vlpf and out at the falling strobe edges, and
* the held voltage across the sampler 0.2 us after each edge, once both of
* its switches are open.
.control
tran 20n 150u
let held = v(hold) - v(holdb)
foreach frame 0 1 2
  let strobe_i = 2*$frame + 1
  let strobe_f = 2*$frame + 2
  meas tran ti$frame when v(samp)=0.2 fall=$&strobe_i
  meas tran tf$frame when v(samp)=0.2 fall=$&strobe_f
  let edgei = ti$frame
  let edgef = tf$frame
  let readi = edgei + 0.2u
  let readf = edgef + 0.2u
  meas tran hi$frame find held     at=$&readi
  meas tran hf$frame find held     at=$&readf
  meas tran vi$frame find v(vint)  at=$&edgei
  meas tran vf$frame find v(vint)  at=$&edgef
  meas tran pi$frame find v(vpost) at=$&edgei
  meas tran pf$frame find v(vpost) at=$&edgef
  meas tran li$frame find v(vlpf)  at=$&edgei
  meas tran lf$frame find v(vlpf)  at=$&edgef
  meas tran oi$frame find v(out)   at=$&edgei
  meas tran of$frame find v(out)   at=$&edgef
end

* gain from vint to the sampled output, CDS difference
let gain_g1  = -(hf0 - hi0)/(vf0 - vi0)
let gain_g5  = -(hf1 - hi1)/(vf1 - vi1)
let gain_g10 = -(hf2 - hi2)/(vf2 - vi2)

* post amplifier alone, error against the nominal gain
let err_g1  = 100*(-(pf0 - pi0)/(vf0 - vi0)/1  - 1)
let err_g5  = 100*(-(pf1 - pi1)/(vf1 - vi1)/5  - 1)
let err_g10 = 100*(-(pf2 - pi2)/(vf2 - vi2)/10 - 1)

* follower over the upper and the lower half of the range
let sf_hi = (of0 - oi0)/(lf0 - li0)
let sf_lo = (of1 - oi1)/(lf1 - li1)

* follower output with its input at vmid +/- 0.28 V
let vm_top = 0.275*v(vdda)[0] + 0.28
let vm_bottom = 0.275*v(vdda)[0] - 0.28
meas tran out_hi find v(out) when v(vlpf)=$&vm_top    from=8u  to=50u
meas tran out_lo find v(out) when v(vlpf)=$&vm_bottom from=58u to=100u

echo "gain_g1 = $&gain_g1"
echo "gain_g5 = $&gain_g5"
echo "gain_g10 = $&gain_g10"
echo "err_g1_pct = $&err_g1"
echo "err_g5_pct = $&err_g5"
echo "err_g10_pct = $&err_g10"
echo "sf_gain_hi = $&sf_hi"
echo "sf_gain_lo = $&sf_lo"
.endc

.end
