* bilclamp model fit, integrator core with the electrode
* ============================================================================
* integ.sp  Offset, pedestal, gain and loop settling of the integrator
* ============================================================================
* Frames 0 and 1 have no stimulus, and frame 0, the first after the operating
* point, is not read. Frame 2 steps the electrode current to 150 pA 15 us
* after its start, with Sin closed, so the loop's settling shows apart from
* the memory of the pad. Frame 3 runs at 1 pF and steps the current to 1 nA
* 10 us after its start. gmin is 1e-15 S, because the default 1 pS per
* junction at X reads as a fraction of a pA.
.param vcmd=0.3 vbath=0.5
.option reltol=1e-4 gmin=1e-15
.include ../lib/integ_bench.spice
.include ../lib/electrode.spice

* ---------------------------------------------------------------- controls
vcfs   cfsrc 0 pwl(0 0 {t0+150u+0.2u} 0 {t0+150u+0.2u+tedge} {vdd})
rcf    cfsrc cf 1k

* ---------------------------------------------------------------- electrode and stimulus
vbath  bath 0 {vbath}
xel    in bath electrode
iin    bath in pwl(0 0 {t0+115u} 0 {t0+115u+tedge} 150p {t0+160u} 150p {t0+160u+tedge} 1n)

* ---------------------------------------------------------------- device under test
xdut   in vint vcmd vcmd vcmd sin rst_int restore cf vssa ib1 vdda vssa integ_core

* ---------------------------------------------------------------- C_F at this corner
* one unit of the C_F bank, charged by a 1 V/us ramp
xcref  cref crefb sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
vcref  cref  0 pwl(0 0 1u 1)
vcrefb crefb 0 0

.save v(vint) v(in) v(vcmd) i(vcrefb)
.control
tran 20n 200.5u
meas tran cunit find i(vcrefb) at=0.5u
let c_unit = cunit/1e6
echo "c_unit = $&c_unit"
linearize v(vint) v(in) v(vcmd)
wrdata integ.txt v(vint) v(in) v(vcmd)
.endc
.end
