* ============================================================================
* lpf.spice  RC low-pass between post amplifier and follower
* ============================================================================
.subckt lpf in out vssa

* 150 kOhm and 2 pF with the follower gate give 0.30 us at tt
xr1 in  out vssa sky130_fd_pr__res_high_po_0p35 l=150

* two 1 pF units
xc1 out vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc2 out vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends lpf
