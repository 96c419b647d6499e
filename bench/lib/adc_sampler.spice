* ============================================================================
* adc_sampler.spice  ADC input model, bottom-plate sampled 2 pF
* ============================================================================
* The held voltage is v(hold) - v(holdb). It is valid once both switches
* are open, under 0.2 us after the falling edge of samp.

.subckt adc_sampler vin samp hold holdb vdd vss

* ---------------------------------------------------------------- top-switch delay
* Long-channel stages into 500 fF open the top switch some 50 ns after samp
* falls, with slow gate edges, when the bottom plate already floats. A slow
* edge returns most of the top switch's channel charge to the source.
xm5 late_b samp   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm6 late_b samp   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2 late_b vss    sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xm7 late   late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm8 late   late_b vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3 late   vss    sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ---------------------------------------------------------------- bottom-plate switch
* Opens first, on samp itself. Its channel charge lands on a plate held at
* vss whatever the input, so it is the same at every level.
xm9 holdb samp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- top-plate switch
* Minimum devices, because the charge that they leave on the plate grows
* with the level. Both halves are low-threshold, so near 0.9 V at 1.62 V and
* 0 C the gate still conducts and the plate follows within the strobe.
xm3 vin late   hold vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm4 vin late_b hold vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---------------------------------------------------------------- hold capacitor
* The kit's MIM model has no bottom-plate parasitic, so 100 fF stands for it.
xc1 hold  holdb sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcp holdb vss   sky130_fd_pr__cap_mim_m3_1 w=7    l=7

.ends adc_sampler
