* bilclamp bench ADC sampler characterisation
* ============================================================================
* adc_sampler.sp  Slope of known ramps read by the bench's ADC sampler
* ============================================================================
* The source stands for the follower, about 500 Ohm. Each frame takes V_i at
* 12 us and V_f at 49 us of a ramp of 3 mV/us, the slope of a 300 pA reading
* at 100 fF, at levels across the output range of 0.6 to 1.45 V, rising in
* the first six frames and falling in the next six.
.param tedge=2n slope=3k
.option reltol=1e-5
.include lib/adc_sampler.spice

* ---------------------------------------------------------------- supplies
vdd   vdd 0 {vdd}
vss   vss 0 0

* ---------------------------------------------------------------- ramp source
vsrc  src 0 pwl(0 0.55 300u {0.55+300u*slope} 600u 0.55)
rsrc  src vin 500
cwin  vin 0 20f

* ---------------------------------------------------------------- strobes
vsi   sisrc 0 pulse(0 {vdd} 11u {tedge} {tedge} {1u-tedge} 50u)
vsf   sfsrc 0 pulse(0 {vdd} 48u {tedge} {tedge} {1u-tedge} 50u)
rsi   sisrc samp_i 1k
rsf   sfsrc samp_f 1k

* ---------------------------------------------------------------- samplers
xadci vin samp_i hold_i holdb_i vdd vss adc_sampler
xadcf vin samp_f hold_f holdb_f vdd vss adc_sampler

.save v(samp_i) v(samp_f) v(hold_i) v(holdb_i) v(hold_f) v(holdb_f) v(src)
.control
tran 10n 600u
let held_i = v(hold_i) - v(holdb_i)
let held_f = v(hold_f) - v(holdb_f)
let worst = 0
foreach frame 1 2 3 4 5 6 7 8 9 10 11 12
  meas tran ti when v(samp_i)=0.2 fall=$frame
  meas tran tf when v(samp_f)=0.2 fall=$frame
  let ri = ti + 0.2u
  let rf = tf + 0.2u
  meas tran vi find held_i at=$&ri
  meas tran vf find held_f at=$&rf
  meas tran si find v(src) at=$&ti
  meas tran sf find v(src) at=$&tf
  let err = 100*((vf - vi)/(sf - si) - 1)
  echo "frame $frame reads from $&vi V"
  echo "slope_err_pct = $&err"
end
.endc
.end
