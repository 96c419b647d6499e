ota_miller characterisation
* ============================================================================
* ota.sp  Open-loop and follower figures of ota_miller
* ============================================================================

.include ../ip/ota_miller.spice

* KLU gives wrong .noise results, so the Sparse solver is selected.
.options sparse

* ---------------------------------------------------------------- supply and bias
vdd   vdda 0 {vdd}
vss   vssa 0 0
iib   ib   0 5u

* ---------------------------------------------------------------- follower, loop broken
* The loop is broken at the output by 1 MH to inm and 1 kF from inm to vcin.
* The follower sets the operating point, and above 1 Hz out/inp is the loop
* gain with 5.5 pF on out. vsh moves the output away from the input level,
* and vcin drives inm alone for the input capacitance.
xota  inp inm out ib vdda vssa ota_miller
cload out 0 5.5p
vin   inp  0    dc 0.5 ac 1
vsh   out  outs dc 0
lbrk  outs inm  1e6
cbrk  inm  cin  1e3
vcin  cin  0    dc 0 ac 0

* ---------------------------------------------------------------- reset loop, broken at inm
* Second copy for the reset loop. The output drives the 4 pF summing node
* through 500 Ohm, and v(xr)/v(inpr) is the loop gain.
xotr  inpr inmr outr ib2 vdda vssa ota_miller
iib2  ib2  0 5u
clr   outr 0 5.5p
rsw   outr xr   500
cxr   xr   0    4p
lbrr  xr   inmr 1e6
cbrr  inmr 0    1e3
vinr  inpr 0    dc 0.5 ac 1

.control
foreach vc 0.3 0.7
  alter vin dc = $vc
  alter vinr dc = $vc
  alter vsh dc = 0

  * follower at the input level
  op
  echo "vcm_v = $vc"
  let vos_sys_mv = (v(out) - v(inp)) * 1e3
  * two copies share vdd
  let idd_ua = -i(vdd) * 1e6 / 2
  print vos_sys_mv
  print idd_ua

  * loop gain, follower and reset loop
  ac dec 20 1 1g
  meas ac ugf when vdb(out)=0
  meas ac phase_ugf find vp(out) when vdb(out)=0
  let gbw_mhz = ugf / 1e6
  let pm_deg = 180 + phase_ugf * 180 / pi
  print gbw_mhz
  print pm_deg
  let treset = v(xr) / v(inpr)
  meas ac ugr when vdb(xr)=0
  meas ac phase_ugr find vp(xr) when vdb(xr)=0
  let pm_reset_deg = 180 + phase_ugr * 180 / pi
  print pm_reset_deg

  * input capacitance at inm, 1 MHz
  alter vin ac = 0
  alter vcin ac = 1
  ac lin 1 1meg 1meg
  let cin_pf = -imag(i(vcin)) / (2 * pi * 1e6) * 1e12
  print cin_pf
  alter vcin ac = 0
  alter vin ac = 1

  * input noise, white level at 100 kHz (point 80 of the sweep)
  noise v(out) vin dec 20 10 10meg
  setplot previous
  let density = inoise_spectrum
  let fnoise = frequency
  let white = density[80]
  let ew_nv = white * 1e9
  print ew_nv

  * 1/f corner, where the density squared reaches twice the white level
  let level = 2 * white * white
  let above = (density * density) gt level
  let count = mean(above) * length(above)
  let k1 = count - 1
  let f1 = fnoise[k1]
  let f2 = fnoise[count]
  let s1 = density[k1] * density[k1]
  let s2 = density[count] * density[count]
  let fcorner = exp(ln(f1) + (ln(level) - ln(s1)) / (ln(s2) - ln(s1)) * (ln(f2) - ln(f1)))
  let fcorner_khz = fcorner / 1e3
  print fcorner_khz

  * gain over the output range
  foreach vo 0.13 0.5 0.9
    let shift = $vo - $vc
    alter vsh dc = $&shift
    op
    ac dec 10 0.5 2
    echo "vout_v = $vo"
    meas ac a0_db find vdb(out) at=1
  end
end
.endc

.end
