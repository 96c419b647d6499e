* bilclamp input-referred noise bench
* ============================================================================
* noise.sp  .noise of the channel in the integrating state
* ============================================================================
* ngspice has no periodic noise analysis, so the figure is a .noise estimate
* of the integrating state times sqrt(2) for the two CDS samples. The
* electrode returns to vcmd, and each integrator's DC loop is closed by a
* noiseless 10 GOhm path, which moves the input-referred current by under 1%
* above 100 Hz.
.param vcmd=0.3
.option gmin=1e-15
.include ../ip/channel.spice
.include lib/electrode.spice

* ---------------------------------------------------------------- supplies and references
vdda   vdda    0 {vdd}
vssa   vssa    0 0
vcmds  vcmdsrc 0 {vcmd}
rcmd   vcmdsrc vcmd 100
iref   vdda    ibias 10u

* ---------------------------------------------------------------- device under test
* integrating state: Sin and S3 closed, S1, S2 and both resets open, G = 1
xdut  vdda vssa in vcmd vcmd ibias vcmd out vdda vssa vssa vssa vssa vssa vssa vssa
+     bilclamp_analog
rdcint xdut.xint.x   xdut.vint  10g noisy=0
rdcpst xdut.xro.xpost.x2 xdut.xro.vpost 10g noisy=0

* ---------------------------------------------------------------- electrode and input
xel   in vcmd electrode
iin   vcmd in dc 0 ac 1

* ---------------------------------------------------------------- ADC load while tracking
xcadc out vssa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
op
let offset = abs(v(xdut.vint) - v(vcmd))
if offset > 0.02
  echo "Error: vint sits $&offset V from vcmd at the operating point"
end

* row figure, 100 Hz to 5 kHz at the output, referred to the pad
noise v(out) iin dec 50 100 5k
setplot noise2
let irn = 1e12*sqrt(2)*inoise_total
echo "irn_pa = $&irn"
set row = "$&irn"

* OTA1 noise folded into the CDS samples, from the wideband noise at vint
* (5 kHz to 20 MHz) over the CDS interval of 39 us at C_F = 100 fF. The two
* samples of a frame lie 38 us apart, far beyond the loop time constant, and
* a reset separates the frames, so every sample is taken as independent. A
* reading then carries twice the variance of one sample, spread evenly up
* to half the 20 kHz frame rate, and 100 Hz to 5 kHz holds 49% of it.
noise v(xdut.vint) iin dec 20 5k 20meg
setplot noise4
let share = (5k - 100)/10k
let folded = 1e12*100f*onoise_total*sqrt(2*share)/39u
let sampled = sqrt($row^2 + folded^2)
echo "irn_folded_pa = $&folded"
echo "irn_sampled_pa = $&sampled"

* spectrum at the pad for the datasheet plot
noise v(out) iin dec 20 10 100k
setplot noise5
wrdata noise_spectrum.txt inoise_spectrum
.endc
.end
