bias and low-pass characterisation
* ============================================================================
* bias_lpf.sp  Bias sinks, vmid and low-pass time constant
* ============================================================================
* The readout's blocks are instantiated one by one, as the readout joins
* them, so that each bias sink can be read through its own 0 V source. Each
* sink feeds the diode that it feeds in the channel: OTA1's mirror input,
* OTA2 in the post amplifier, and the follower's current source. vint ramps
* at G = 1 so that vpost rises 0.28 V over the frame, and the low-pass time
* constant is the lag of vlpf behind vpost on that ramp, with the follower
* and both ADC samplers as its load.
.param vstart=0.6 rate=6k
.option reltol=1e-5 gmin=1e-15
.include ../ip/postamp.spice
.include ../ip/lpf.spice
.include ../ip/sfbuf.spice
.include ../ip/bias.spice
.include lib/frame_controls.spice
.include lib/adc_sampler.spice

* ---------------------------------------------------------------- supplies
* The bias block's own supply pin feeds only the vmid divider.
vdda   vdda   0 {vdd}
vdbias vdbias 0 {vdd}
vssa   vssa   0 0
vadc   vadc   0 {vdd}
iref   vdda   ibias 10u

* ---------------------------------------------------------------- bias block and its sinks
xbias  ibias  sink1 sink2 sinksf vmid vdbias vssa bias
vam1   ib1    sink1  0
vam2   ib2    sink2  0
vamsf  ibsf   sinksf 0
xmib1  ib1    ib1    vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---------------------------------------------------------------- gain lines at G = 1
rga    ga     vssa 1k
rgb    gb     vssa 1k

* ---------------------------------------------------------------- integrator stand-in
vints  vintsrc 0 pwl(0 {vstart} {t0+2.5u} {vstart} {t0+49.5u} {vstart-rate*47u})
rint   vintsrc vint 1k

* ---------------------------------------------------------------- readout blocks
xpost  vint  vpost vmid rst_post ga gb ib2 vdda vssa postamp
xlpf   vpost vlpf  vssa                              lpf
xbuf   vlpf  out   ibsf vdda vssa                    sfbuf
xadci  out   samp_i hold_i holdb_i vadc vssa         adc_sampler
xadcf  out   samp_f hold_f holdb_f vadc vssa         adc_sampler

* ---------------------------------------------------------------- wire load estimates
cwint  vint     vssa 15f
cwpost vpost    vssa 10f
cwlpf  vlpf     vssa 5f
cwmid  vmid     vssa 20f
cwout  out      vssa 20f
cwib1  ib1      vssa 10f
cwrp   rst_post vssa 10f

* ---------------------------------------------------------------- measurements
* Currents are read at 5 us, in the post amplifier's reset, from the
* transient, and the lag at 30 us, 22 us into the ramp of vpost.
.save v(vdda) v(vmid) v(vpost) v(vlpf) i(vam1) i(vam2) i(vamsf) i(vdbias)
.control
tran 20n 51u
meas tran ib1_a   find i(vam1)   at=5u
meas tran ib2_a   find i(vam2)   at=5u
meas tran ibsf_a  find i(vamsf)  at=5u
meas tran idiv_a  find i(vdbias) at=5u
meas tran vmid_v  find v(vmid)   at=5u
meas tran vsup    find v(vdda)   at=5u
meas tran post_at find v(vpost)  at=30u
meas tran lpf_at  find v(vlpf)   at=30u
meas tran lpf_lo  find v(vlpf)   at=29u
meas tran lpf_hi  find v(vlpf)   at=31u
let ib1_ua   = 1e6*ib1_a
let ib2_ua   = 1e6*ib2_a
let ibsf_ua  = 1e6*ibsf_a
let idiv_ua  = -1e6*idiv_a
let total_ua = 10 + ib1_ua + ib2_ua + ibsf_ua + idiv_ua
let ratio    = vmid_v/vsup
let lpf_rate = (lpf_hi - lpf_lo)/2u
let lpf_tau  = 1e6*(post_at - lpf_at)/lpf_rate
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ibsf_ua = $&ibsf_ua"
echo "divider_ua = $&idiv_ua"
echo "bias_total_ua = $&total_ua"
echo "vmid_ratio = $&ratio"
echo "lpf_tau_us = $&lpf_tau"
.endc
.end
