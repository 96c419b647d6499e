* ============================================================================
* bias.spice  Bias mirrors and mid-rail reference
* ============================================================================

.subckt bias ibias ib1 ib2 ibsf vmid vdda vssa

* ---------------------------------------------------------------- input diode
* two output units wide, 10 uA. Units of 6 by 8 um run in strong inversion,
* with a low gm and so little noise current into the OTAs' bias.
xmd   ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=12   l=8 ad=3.48  as=3.48  pd=24.58 ps=24.58

* ---------------------------------------------------------------- current sinks
* L = 8 um holds each current within 4% with the loads 0.45 V below to 0.1 V
* above the diode. OTA1 takes 7.75 uA for its input noise, OTA2 and the
* follower 5 uA.
xm1   ib1   ibias vssa vssa sky130_fd_pr__nfet_01v8 w=9.3  l=8 ad=2.697 as=2.697 pd=19.18 ps=19.18
xm2   ib2   ibias vssa vssa sky130_fd_pr__nfet_01v8 w=6    l=8 ad=1.74  as=1.74  pd=12.58 ps=12.58
xmsf  ibsf  ibias vssa vssa sky130_fd_pr__nfet_01v8 w=6    l=8 ad=1.74  as=1.74  pd=12.58 ps=12.58

* ---------------------------------------------------------------- vmid divider
* 11 of 40 equal units below vmid give 0.275 vdda. Each unit is about 30 kOhm,
* so the string draws under 2 uA at 1.98 V with res low.
xr1   vdda  t1    vssa sky130_fd_pr__res_high_po_0p35 l=31
xr2   t1    t2    vssa sky130_fd_pr__res_high_po_0p35 l=31
xr3   t2    t3    vssa sky130_fd_pr__res_high_po_0p35 l=31
xr4   t3    t4    vssa sky130_fd_pr__res_high_po_0p35 l=31
xr5   t4    t5    vssa sky130_fd_pr__res_high_po_0p35 l=31
xr6   t5    t6    vssa sky130_fd_pr__res_high_po_0p35 l=31
xr7   t6    t7    vssa sky130_fd_pr__res_high_po_0p35 l=31
xr8   t7    t8    vssa sky130_fd_pr__res_high_po_0p35 l=31
xr9   t8    t9    vssa sky130_fd_pr__res_high_po_0p35 l=31
xr10  t9    t10   vssa sky130_fd_pr__res_high_po_0p35 l=31
xr11  t10   t11   vssa sky130_fd_pr__res_high_po_0p35 l=31
xr12  t11   t12   vssa sky130_fd_pr__res_high_po_0p35 l=31
xr13  t12   t13   vssa sky130_fd_pr__res_high_po_0p35 l=31
xr14  t13   t14   vssa sky130_fd_pr__res_high_po_0p35 l=31
xr15  t14   t15   vssa sky130_fd_pr__res_high_po_0p35 l=31
xr16  t15   t16   vssa sky130_fd_pr__res_high_po_0p35 l=31
xr17  t16   t17   vssa sky130_fd_pr__res_high_po_0p35 l=31
xr18  t17   t18   vssa sky130_fd_pr__res_high_po_0p35 l=31
xr19  t18   t19   vssa sky130_fd_pr__res_high_po_0p35 l=31
xr20  t19   t20   vssa sky130_fd_pr__res_high_po_0p35 l=31
xr21  t20   t21   vssa sky130_fd_pr__res_high_po_0p35 l=31
xr22  t21   t22   vssa sky130_fd_pr__res_high_po_0p35 l=31
xr23  t22   t23   vssa sky130_fd_pr__res_high_po_0p35 l=31
xr24  t23   t24   vssa sky130_fd_pr__res_high_po_0p35 l=31
xr25  t24   t25   vssa sky130_fd_pr__res_high_po_0p35 l=31
xr26  t25   t26   vssa sky130_fd_pr__res_high_po_0p35 l=31
xr27  t26   t27   vssa sky130_fd_pr__res_high_po_0p35 l=31
xr28  t27   t28   vssa sky130_fd_pr__res_high_po_0p35 l=31
xr29  t28   vmid  vssa sky130_fd_pr__res_high_po_0p35 l=31
xr30  vmid  b1    vssa sky130_fd_pr__res_high_po_0p35 l=31
xr31  b1    b2    vssa sky130_fd_pr__res_high_po_0p35 l=31
xr32  b2    b3    vssa sky130_fd_pr__res_high_po_0p35 l=31
xr33  b3    b4    vssa sky130_fd_pr__res_high_po_0p35 l=31
xr34  b4    b5    vssa sky130_fd_pr__res_high_po_0p35 l=31
xr35  b5    b6    vssa sky130_fd_pr__res_high_po_0p35 l=31
xr36  b6    b7    vssa sky130_fd_pr__res_high_po_0p35 l=31
xr37  b7    b8    vssa sky130_fd_pr__res_high_po_0p35 l=31
xr38  b8    b9    vssa sky130_fd_pr__res_high_po_0p35 l=31
xr39  b9    b10   vssa sky130_fd_pr__res_high_po_0p35 l=31
xr40  b10   vssa  vssa sky130_fd_pr__res_high_po_0p35 l=31

* ---------------------------------------------------------------- vmid filter
* 40 pF, because at G = 1 the post amplifier's parked C1 units and OTA2's
* input capacitance carry vmid's noise to the output with a gain well above
* 2. With 5 pF the divider's noise was a fifth of the folded noise power.
* Two units keep the filter within the channel strip's height.
xcf1  vmid  vssa  sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcf2  vmid  vssa  sky130_fd_pr__cap_mim_m3_1 w=100 l=100

.ends bias
