* bilclamp full-scale swing bench
* ============================================================================
* fullscale.sp  Node swings and CDS current at full scale, G = 5 and 10
* ============================================================================
* Full scale counts the whole input current, so each full-scale level is the
* full scale less the electrode's standing current from the bath.
* reltol = 1e-5, because at the default tolerances the reset pedestal was
* seen to move by some 20 mV at vint from frame to frame.
.param vcmd=0.3 gain=5 vbath=0.5
.option reltol=1e-5
.include ../ip/channel.spice
.include lib/analog_bench.spice
.include lib/electrode.spice
.include lib/adc_sampler.spice

* ---------------------------------------------------------------- full scale and ranges
.param fullscale = {gain > 7 ? 55p : 110p}
.param standing  = {(vbath - vcmd)/10g}
.param ipos      = {fullscale - standing}
.param ineg      = {-fullscale - standing}

* node ranges at ss_cold
.param vint_lo=0.17 vint_hi=0.84 post_span=0.28
.param lpf_lo=0.15  lpf_hi=0.75  out_lo=0.6 out_hi=1.45

* ---------------------------------------------------------------- values for the control section
.csparam gain={gain}       vbath={vbath}     t0={t0}
.csparam ipos={ipos}       ineg={ineg}
.csparam vint_lo={vint_lo} vint_hi={vint_hi} post_span={post_span}
.csparam lpf_lo={lpf_lo}   lpf_hi={lpf_hi}   out_lo={out_lo} out_hi={out_hi}

* ---------------------------------------------------------------- device under test
xdut  vdda vssa in vcmd vcmd ibias vcmd out sin rst_int restore vssa vssa rst_post ga gb
+     bilclamp_analog

* ---------------------------------------------------------------- gain lines
* static, through the same 1 kOhm as the other controls
vga   gasrc 0 {vdd}
vgb   gbsrc 0 {gain > 7 ? vdd : 0}
rga   gasrc ga 1k
rgb   gbsrc gb 1k

* ---------------------------------------------------------------- electrode and stimulus
* Frame 1 reads the standing current alone, frame 2 plus and frame 3 minus
* full scale. Levels change at the frame starts, while Sin is open.
vbath bath 0 {vbath}
xel   in bath electrode
iin   bath in pwl(0 0 {t0+100u} 0 {t0+100u+tedge} {ipos}
+                 {t0+150u} {ipos} {t0+150u+tedge} {ineg})

* ---------------------------------------------------------------- C_F at this corner
* one unit of the C_F bank, charged by a 1 V/us ramp
xcref cref vssa sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
vcref cref 0 pwl(0 0 1u 1)

* ---------------------------------------------------------------- measurement
.save v(samp_i) v(samp_f) v(hold_i) v(holdb_i) v(hold_f) v(holdb_f) i(vcref) v(in)
+ v(xdut.vint) v(xdut.xro.vpost) v(xdut.xro.vmid) v(xdut.xro.vlpf) v(out)
.control
tran 5n 201u
let held_i = v(hold_i) - v(holdb_i)
let held_f = v(hold_f) - v(holdb_f)
meas tran cunit find i(vcref) at=0.5u
let cf = -cunit/1e6

* CDS current of frames 1 to 3, strobes of frame k fall for the (k+1)th time
foreach frame 1 2 3
  let strobe = $frame + 1
  meas tran ti when v(samp_i)=0.2 fall=$&strobe
  meas tran tf when v(samp_f)=0.2 fall=$&strobe
  let readi = ti + 0.2u
  let readf = tf + 0.2u
  meas tran vi find held_i at=$&readi
  meas tran vf find held_f at=$&readf
  let i$frame = cf*(vf - vi)/(gain*(tf - ti))
end

* total input current of the full-scale frames, from the pad voltage
let tpos = t0 + 130u
let tneg = t0 + 180u
meas tran vpadp find v(in) at=$&tpos
meas tran vpadn find v(in) at=$&tneg
let itotp = ipos + (vbath - vpadp)/10g
let itotn = ineg + (vbath - vpadn)/10g

* step error, each full-scale frame less the frame at standing current
let errp = 100*((i2 - i1)/ipos - 1)
let errn = 100*((i3 - i1)/ineg - 1)
let izero = 1e12*i1
let ipos_pa = 1e12*i2
let ineg_pa = 1e12*i3
let itotp_pa = 1e12*itotp
let itotn_pa = 1e12*itotn

* vpost against vmid at the release and to the end of the V_f strobe
let t1i = t0 + 60u
let t2s = t0 + 100u
let t2e = t0 + 149u
let t3s = t0 + 150u
let t3e = t0 + 199u
meas tran vmid  find v(xdut.xro.vmid) at=$&t1i
meas tran vrel  find v(xdut.xro.vpost) at=$&t1i
meas tran ppos  max v(xdut.xro.vpost) from=$&t2s to=$&t2e
meas tran pneg  min v(xdut.xro.vpost) from=$&t3s to=$&t3e
let release = 1000*(vrel - vmid)
let swingp = 1000*(ppos - vmid)
let swingn = 1000*(pneg - vmid)

* the other nodes over both full-scale frames
meas tran vint_min min v(xdut.vint) from=$&t2s to=$&t3e
meas tran vint_max max v(xdut.vint) from=$&t2s to=$&t3e
meas tran vlpf_min min v(xdut.xro.vlpf) from=$&t2s to=$&t3e
meas tran vlpf_max max v(xdut.xro.vlpf) from=$&t2s to=$&t3e
meas tran out_min  min v(out)       from=$&t2s to=$&t3e
meas tran out_max  max v(out)       from=$&t2s to=$&t3e

* nodes outside their range
let misses = 0
if (abs(swingp) > 1000*post_span) | (abs(swingn) > 1000*post_span)
  let misses = misses + 1
end
if (vint_min < vint_lo) | (vint_max > vint_hi)
  let misses = misses + 1
end
if (vlpf_min < lpf_lo) | (vlpf_max > lpf_hi)
  let misses = misses + 1
end
if (out_min < out_lo) | (out_max > out_hi)
  let misses = misses + 1
end

echo "itotal_pos_pa = $&itotp_pa"
echo "itotal_neg_pa = $&itotn_pa"
echo "izero_pa = $&izero"
echo "icds_pos_pa = $&ipos_pa"
echo "icds_neg_pa = $&ineg_pa"
echo "err_pos_pct = $&errp"
echo "err_neg_pct = $&errn"
echo "vpost_release_mv = $&release"
echo "vpost_pos_mv = $&swingp"
echo "vpost_neg_mv = $&swingn"
echo "vmid_v = $&vmid"
echo "vint_min_v = $&vint_min"
echo "vint_max_v = $&vint_max"
echo "vlpf_min_v = $&vlpf_min"
echo "vlpf_max_v = $&vlpf_max"
echo "out_min_v = $&out_min"
echo "out_max_v = $&out_max"
echo "range_misses = $&misses"
.endc
.end
