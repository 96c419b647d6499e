* ============================================================================
* adc_sampler.spice  ADC input model, kit transmission gate and 2 pF
* ============================================================================
.subckt adc_sampler vin samp hold vdd vss

* ---------------------------------------------------------------- complement
xm1 samp_b samp vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xm2 samp_b samp vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* ---------------------------------------------------------------- track switch
* Kept small because the charge that the gate releases grows with the held
* level and reads as gain. Near 1 V at ss_cold both devices are weak and the
* tracking time constant reaches about 60 ns, still short of the 1 us strobe.
xm3 vin samp   hold vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 vin samp_b hold vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- hold capacitor
xc1 hold vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.ends adc_sampler
