* ============================================================================
* analog_bench.spice  Supplies and ADC of analog-path benches
* ============================================================================
.include frame_controls.spice

* ---------------------------------------------------------------- supplies and references
vdda   vdda    0 {vdd}
vssa   vssa    0 0
vadc   vadc    0 {vdd}
vcmds  vcmdsrc 0 {vcmd}
rcmd   vcmdsrc vcmd 100
iref   vdda    ibias 10u

* ---------------------------------------------------------------- ADC, one sampler for each strobe
xadci  out samp_i hold_i holdb_i vadc vssa adc_sampler
xadcf  out samp_f hold_f holdb_f vadc vssa adc_sampler
