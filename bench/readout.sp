readout linearity bench
* ============================================================================
* readout.sp  CDS reading of vint ramps through the readout alone
* ============================================================================
* vint stands for the integrator at C_F = 100 fF. Each frame it returns to
* vcmd in the reset, holds there until Sin closes 2.5 us into the frame, and
* then ramps at -I/C_F until Sin opens. Frame 0 settles at the negative full
* scale and frames 1 to 7 step from -FS to +FS. The gain is a deck parameter,
* and the full scale is the mode's, 300, 110 or 55 pA at G = 1, 5 or 10.
.param vcmd=0.3 gain=1
.param cfb=100f
.param fs={gain > 7 ? 55p : gain > 2 ? 110p : 300p}
.param dv={fs/3/cfb*47u}
.param valid={abs(gain-1)*abs(gain-5)*abs(gain-10) < 1e-6 ? 1 : 0}
.csparam cf_mode={cfb}
.csparam gain_mode={gain}
.csparam fs_mode={fs}
.csparam valid_mode={valid}
* The default gmin of 1 pS on the junctions at the post amplifier's summing
* node injects about 1.5 pA, which ramps vpost as an input current would.
.option reltol=1e-5 gmin=1e-15
.include lib/frame_controls.spice
.include lib/adc_sampler.spice

* ---------------------------------------------------------------- supplies and bias
vdda   vdda   0 {vdd}
vssa   vssa   0 0
vadc   vadc   0 {vdd}
iref   vdda   ibias 10u

* OTA1's bias input is a diode of its mirror drawing, so ib1 sits where the
* channel holds it.
xmib1  ib1    ib1  vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---------------------------------------------------------------- gain lines
* Static for the run, ga for G = 5 and both for G = 10.
vga    gasrc  0 {gain > 2 ? vdd : 0}
vgb    gbsrc  0 {gain > 7 ? vdd : 0}
rga    gasrc  ga 1k
rgb    gbsrc  gb 1k

* ---------------------------------------------------------------- integrator stand-in
* 1 kOhm stands for OTA1's output. Level n of frame k ends its ramp n*dv from
* vcmd when Sin opens at 49.5 us.
vints  vintsrc 0 pwl(0 {vcmd}
+      {t0+0.5u}   {vcmd} {t0+2.5u}   {vcmd} {t0+49.5u}  {vcmd+3*dv} {t0+50u}   {vcmd+3*dv}
+      {t0+50.5u}  {vcmd} {t0+52.5u}  {vcmd} {t0+99.5u}  {vcmd+3*dv} {t0+100u}  {vcmd+3*dv}
+      {t0+100.5u} {vcmd} {t0+102.5u} {vcmd} {t0+149.5u} {vcmd+2*dv} {t0+150u}  {vcmd+2*dv}
+      {t0+150.5u} {vcmd} {t0+152.5u} {vcmd} {t0+199.5u} {vcmd+dv}   {t0+200u}  {vcmd+dv}
+      {t0+200.5u} {vcmd} {t0+202.5u} {vcmd} {t0+249.5u} {vcmd}      {t0+250u}  {vcmd}
+      {t0+250.5u} {vcmd} {t0+252.5u} {vcmd} {t0+299.5u} {vcmd-dv}   {t0+300u}  {vcmd-dv}
+      {t0+300.5u} {vcmd} {t0+302.5u} {vcmd} {t0+349.5u} {vcmd-2*dv} {t0+350u}  {vcmd-2*dv}
+      {t0+350.5u} {vcmd} {t0+352.5u} {vcmd} {t0+399.5u} {vcmd-3*dv} {t0+400u}  {vcmd-3*dv})
rint   vintsrc vint 1k

* ---------------------------------------------------------------- device under test
xro    vint out ibias ib1 rst_post ga gb vdda vssa readout

* ---------------------------------------------------------------- ADC, one sampler for each strobe
xadci  out samp_i hold_i holdb_i vadc vssa adc_sampler
xadcf  out samp_f hold_f holdb_f vadc vssa adc_sampler

* ---------------------------------------------------------------- wire load estimates
cwint  vint     vssa 15f
cwout  out      vssa 20f
cwib1  ib1      vssa 10f
cwrp   rst_post vssa 10f
cwga   ga       vssa 10f
cwgb   gb       vssa 10f

* ---------------------------------------------------------------- records
* mode <C_F F> <G> <full scale A>, then
* record <frame> <input A> <t_i s> <V_i V> <t_f s> <V_f V>, with each held
* voltage read 0.2 us after its strobe, once both sampler switches are open
.save v(samp_i) v(samp_f) v(hold_i) v(holdb_i) v(hold_f) v(holdb_f)
.control
if valid_mode = 0
  echo "Error: gain $&gain_mode is not a mode of the post amplifier"
  quit 1
end
tran 50n 401u
let held_i = v(hold_i) - v(holdb_i)
let held_f = v(hold_f) - v(holdb_f)
echo "mode $&cf_mode $&gain_mode $&fs_mode"
foreach frame 1 2 3 4 5 6 7
  let strobe = $frame + 1
  meas tran ti when v(samp_i)=0.2 fall=$&strobe
  meas tran tf when v(samp_f)=0.2 fall=$&strobe
  let readi = ti + 0.2u
  let readf = tf + 0.2u
  meas tran vi find held_i at=$&readi
  meas tran vf find held_f at=$&readf
  let level = ($frame - 4)*fs_mode/3
  echo "record $frame $&level $&ti $&vi $&tf $&vf"
end
.endc
.end
