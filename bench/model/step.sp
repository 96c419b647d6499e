* bilclamp model check, +200 pA step through the analog channel
* ============================================================================
* step.sp  Transistor reading of the step that the model replays
* ============================================================================
* The analog path runs as transistors with its controls from the bench, in
* the frame timing of the sequencer. Frame 1 reads the electrode with no
* stimulus and frame 2 with the step, which starts with frame 2 while Sin is
* open. C_F is 100 fF and G is 1. reltol is that of the chain bench.
.param vcmd=0.3 vbath=0.5
.option reltol=1e-4
.include ../../ip/channel.spice
.include ../lib/analog_bench.spice
.include ../lib/electrode.spice
.include ../lib/adc_sampler.spice

* ---------------------------------------------------------------- static controls
rcf    cf  vssa 1k
rtst   tst vssa 1k
rga    ga  vssa 1k
rgb    gb  vssa 1k

* ---------------------------------------------------------------- electrode and step
vbath  bath 0 {vbath}
xel    in bath electrode
iin    bath in pwl(0 0 {t0+100u} 0 {t0+100u+tedge} 200p)

* ---------------------------------------------------------------- device under test
xana   vdda vssa in vcmd vcmd ibias vcmd out sin rst_int restore cf tst
+      rst_post ga gb bilclamp_analog

* ---------------------------------------------------------------- C_F at this corner
xcref  cref crefb sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
vcref  cref  0 pwl(0 0 1u 1)
vcrefb crefb 0 0

.save v(samp_i) v(samp_f) v(hold_i) v(holdb_i) v(hold_f) v(holdb_f) i(vcrefb) v(out)
.control
tran 50n 150.5u
meas tran cunit find i(vcrefb) at=0.5u
let c_unit = cunit/1e6
echo "c_unit = $&c_unit"

* held voltages, read 0.2 us after each strobe once both switches are open
let held_i = v(hold_i) - v(holdb_i)
let held_f = v(hold_f) - v(holdb_f)
foreach n 1 2
  let strobe = $n + 1
  meas tran ti$n when v(samp_i)=0.2 fall=$&strobe
  meas tran tf$n when v(samp_f)=0.2 fall=$&strobe
  let readi = ti$n + 0.2u
  let readf = tf$n + 0.2u
  meas tran vi$n find held_i at=$&readi
  meas tran vf$n find held_f at=$&readf
end
.endc
.end
