* ============================================================================
* chain_readback.spice  +200 pA step read through the whole channel
* ============================================================================
* Frames 0 to 2 after rst_n restore the pad at 1 pF and give no strobes.
* Frame 3 reads the electrode with no stimulus and frames 4 to 6 the step,
* which starts with frame 4 at 205 us while Sin is open. Frame 4 is the
* first valid reading of the step, and frame 6 stands for the settled one.

* ---------------------------------------------------------------- references and reset
vcmds  vcmdsrc 0 {vcmd}
rcmd   vcmdsrc vcmd 100
* rst_n falls at 10 ns, because the co-simulated registers start unknown and
* reset on that edge
vrst   rstsrc  0 pwl(0 {vdd} 10n {vdd} {10n+tedge} 0 {trelease} 0 {trelease+tedge} {vdd})

* ---------------------------------------------------------------- electrode and step
vbath  bath 0 {vbath}
xel    in bath electrode
iin    bath in pwl(0 0 205u 0 {205u+tedge} 200p)

* ---------------------------------------------------------------- C_F at this corner
* One unit of the C_F bank, charged by a 1 V/us ramp. Its current is read at
* the driven bottom plate, so a shunt capacitance that an option adds to the
* top plate is not counted.
xcref  cref crefb sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
vcref  cref  0 pwl(0 0 1u 1)
vcrefb crefb 0 0

* ---------------------------------------------------------------- measurement
.save v(samp_i) v(samp_f) v(hold_i) v(holdb_i) v(hold_f) v(holdb_f) v(rst_int) i(vcrefb) v(out) v(bath)
+ v(xana.vint) v(vcmd) v(in)
.control
tran 50n 354.5u
meas tran cunit   find i(vcrefb) at=0.5u
meas tran vref    find v(vcmd) at=150u
meas tran vpad    find v(in) at=150u
meas tran vbathv  find v(bath) at=150u
meas tran tframe0 when v(rst_int)=0.5 rise=1
meas tran tframe4 when v(rst_int)=0.5 rise=5
meas tran tend3   when v(rst_int)=0.5 fall=4
meas tran tfirst  when v(samp_i)=0.5 rise=1

* held voltages, read 0.2 us after each strobe once both switches are open
let held_i = v(hold_i) - v(holdb_i)
let held_f = v(hold_f) - v(holdb_f)
foreach n 1 2 3 4
  meas tran ti$n when v(samp_i)=0.2 fall=$n
  meas tran tf$n when v(samp_f)=0.2 fall=$n
  let readi = ti$n + 0.2u
  let readf = tf$n + 0.2u
  meas tran vi$n find held_i at=$&readi
  meas tran vf$n find held_f at=$&readf
end

* The step is placed at 205 us, so the sequencer must start frame 4 there.
if abs(tframe4 - 205u) > 0.1u
  echo "Error: frame 4 starts at $&tframe4 s, not at the step"
end

* pedestal of the first valid frame, from just before S1 opens to just
* before Sin closes
let tbefore = tend3 - 5n
let tafter  = tend3 + 0.45u
meas tran vbefore find v(xana.vint) at=$&tbefore
meas tran vafter  find v(xana.vint) at=$&tafter
let pedestal = 1000*(vafter - vbefore)

* G = 1, C_F at its value at this corner
let cf = cunit/1e6
let gain = 1
let i1 = cf*(vf1 - vi1)/(gain*(tf1 - ti1))
let i2 = cf*(vf2 - vi2)/(gain*(tf2 - ti2))
let i4 = cf*(vf4 - vi4)/(gain*(tf4 - ti4))
let err = 100*((i2 - i1)/200p - 1)

* loop memory apart from gain, the first reading of the step against the
* third
let memory = 100*((i2 - i1)/(i4 - i1) - 1)
let gainerr = 100*((i4 - i1)/200p - 1)

* the same reading taken from vint at the strobe times, which leaves out the
* post amplifier, low-pass, follower and sampler
meas tran wi1 find v(xana.vint) at=$&ti1
meas tran wi2 find v(xana.vint) at=$&ti2
meas tran wf1 find v(xana.vint) at=$&tf1
meas tran wf2 find v(xana.vint) at=$&tf2
let j1 = -cf*(wf1 - wi1)/(tf1 - ti1)
let j2 = -cf*(wf2 - wi2)/(tf2 - ti2)
let errint = 100*((j2 - j1)/200p - 1)
let standing = (vbathv - vpad)/10g
let ioffset = 1e12*(i1 - standing)
let frames = floor((tfirst - tframe0)/50u)
echo "err_pct = $&err"
echo "memory_pct = $&memory"
echo "gain_err_pct = $&gainerr"
echo "ioffset_pa = $&ioffset"
echo "vint_err_pct = $&errint"
echo "pedestal_mv = $&pedestal"
echo "frames_to_valid = $&frames"

* waveforms for the datasheet plot
wrdata chain_wave.txt v(out) v(xana.vint) v(samp_i) v(samp_f)
.endc
