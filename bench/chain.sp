* bilclamp whole-channel readback bench
* ============================================================================
* chain.sp  +200 pA electrode step through the channel and sequencer
* ============================================================================
* Frame 0 after rst_n is not valid and gives no strobes. Frame 1 reads the
* electrode with no stimulus and frame 2 with the step, which starts with
* frame 2 at 105 us while Sin is open.
.param vcmd=0.3
.include ../ip/channel.spice
.include lib/chain_bench.spice
.include lib/electrode.spice
.include lib/adc_sampler.spice

* ---------------------------------------------------------------- device under test
xdut  vdda vssa vddd vssd in vcmd ibias vcmd out clk rst_n cf_sel gain1 gain0 test
+     samp_i samp_f bilclamp_channel

* ---------------------------------------------------------------- electrode and step
vbath bath 0 0.5
xel   in bath electrode
iin   bath in pwl(0 0 105u 0 {105u+tedge} 200p)

* ---------------------------------------------------------------- C_F at this corner
* one unit of the C_F bank, charged by a 1 V/us ramp
xcref cref vssa sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
vcref cref 0 pwl(0 0 1u 1)

* ---------------------------------------------------------------- measurement
.save v(samp_i) v(samp_f) v(hold_i) v(hold_f) v(xdut.s1) i(vcref) v(out) v(xdut.xana.vint) v(vcmd)
.control
tran 50n 156u
meas tran cunit find i(vcref) at=0.5u
meas tran vref find v(vcmd) at=60u
meas tran tframe0 when v(xdut.s1)=0.5 rise=1
meas tran tframe2 when v(xdut.s1)=0.5 rise=3
meas tran tfirst  when v(samp_i)=0.5 rise=1
meas tran ti1 when v(samp_i)=0.2 fall=1
meas tran ti2 when v(samp_i)=0.2 fall=2
meas tran tf1 when v(samp_f)=0.2 fall=1
meas tran tf2 when v(samp_f)=0.2 fall=2
meas tran vi1 find v(hold_i) when v(samp_i)=0.2 fall=1
meas tran vi2 find v(hold_i) when v(samp_i)=0.2 fall=2
meas tran vf1 find v(hold_f) when v(samp_f)=0.2 fall=1
meas tran vf2 find v(hold_f) when v(samp_f)=0.2 fall=2

* The step is placed at 105 us, so the sequencer must start frame 2 there.
if abs(tframe2 - 105u) > 0.1u
  echo "Error: frame 2 starts at $&tframe2 s, not at the step"
end

* G = 1, C_F at its value at this corner
let cf = -cunit/1e6
let gain = 1
let i1 = cf*(vf1 - vi1)/(gain*(tf1 - ti1))
let i2 = cf*(vf2 - vi2)/(gain*(tf2 - ti2))
let err = 100*((i2 - i1)/200p - 1)
let standing = (0.5 - vref)/10g
let ioffset = 1e12*(i1 - standing)
let frames = floor((tfirst - tframe0)/50u)
echo "err_pct = $&err"
echo "ioffset_pa = $&ioffset"
echo "frames_to_valid = $&frames"

* waveforms for the datasheet plot
wrdata chain_wave.txt v(out) v(xdut.xana.vint) v(samp_i) v(samp_f)
.endc
.end
