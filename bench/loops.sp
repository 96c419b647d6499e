* bilclamp loop stability bench
* ============================================================================
* loops.sp  Phase margin of each OTA loop, Tian probe at the OTA output
* ============================================================================
* Each loop is broken at its OTA output by a series voltage probe and a shunt
* current probe. Two AC runs give the loop gain with the loading of both
* sides kept. Integrating and amplifying loops get a noiseless 10 GOhm DC
* path across their feedback capacitor. The loops are built from the
* schematics of the OTA and the switch networks, because the loops are broken
* inside the drawn blocks.
.param vcmd=0.5 celec=47p
.include ../ip/ota_miller.spice
.include ../ip/integ_net.spice
.include ../ip/post_net.spice
.include ../ip/lpf.spice
.include lib/electrode.spice

* ---------------------------------------------------------------- supplies and references
vdda   vdda 0 {vdd}
vssa   vssa 0 0
vcmd   vcmd 0 {vcmd}
vmid   vmid 0 {0.275*vdd}

* ---------------------------------------------------------------- integrator loops
* 1: integrate at 100 fF, 2: integrate at 1 pF, 3: reset with S1 and S2 in the loop
.subckt integ_loop a b ib in vcmd vmid sin rst cf vdda vssa
xota vcmd x a ib vdda vssa ota_miller
xnet in x b vcmd vcmd sin rst vssa cf vssa vdda vssa integ_net
rdc  x b 10g noisy=0
xcl  b vmid sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends integ_loop

xl1 a1 b1 ib1 in1 vcmd vmid vdda vssa vssa vdda vssa integ_loop
xl2 a2 b2 ib2 in2 vcmd vmid vdda vssa vdda vdda vssa integ_loop
xl3 a3 b3 ib3 in3 vcmd vmid vssa vdda vssa vdda vssa integ_loop
xe1 in1 vcmd electrode celec={max(celec,1f)}
xe2 in2 vcmd electrode celec={max(celec,1f)}
xe3 in3 vcmd electrode celec={max(celec,1f)}

* ---------------------------------------------------------------- post-amplifier loops
* 4 to 6: amplify at G = 1, 5, 10; 7 to 9: reset at G = 1, 5, 10
.subckt post_loop a b ib vint vmid rst ga gb vdda vssa
xota vmid x2 a ib vdda vssa ota_miller
xnet vint x2 b vmid rst ga gb vdda vssa post_net
rdc  x2 b 10g noisy=0
xlpf b lpf_out vssa lpf
.ends post_loop

xl4 a4 b4 ib4 vcmd vmid vssa vssa vssa vdda vssa post_loop
xl5 a5 b5 ib5 vcmd vmid vssa vdda vssa vdda vssa post_loop
xl6 a6 b6 ib6 vcmd vmid vssa vdda vdda vdda vssa post_loop
xl7 a7 b7 ib7 vcmd vmid vdda vssa vssa vdda vssa post_loop
xl8 a8 b8 ib8 vcmd vmid vdda vdda vssa vdda vssa post_loop
xl9 a9 b9 ib9 vcmd vmid vdda vdda vdda vdda vssa post_loop

* ---------------------------------------------------------------- probes
vp1 a1 b1 dc 0 ac 1
vp2 a2 b2 dc 0 ac 1
vp3 a3 b3 dc 0 ac 1
vp4 a4 b4 dc 0 ac 1
vp5 a5 b5 dc 0 ac 1
vp6 a6 b6 dc 0 ac 1
vp7 a7 b7 dc 0 ac 1
vp8 a8 b8 dc 0 ac 1
vp9 a9 b9 dc 0 ac 1
ip1 0 b1 dc 0 ac 0
ip2 0 b2 dc 0 ac 0
ip3 0 b3 dc 0 ac 0
ip4 0 b4 dc 0 ac 0
ip5 0 b5 dc 0 ac 0
ip6 0 b6 dc 0 ac 0
ip7 0 b7 dc 0 ac 0
ip8 0 b8 dc 0 ac 0
ip9 0 b9 dc 0 ac 0

* ---------------------------------------------------------------- bias sinks
* OTA1 and OTA2 take the currents that the bias block gives them
.param ibota1=7.75u ibota2=5u
ib1 ib1 vssa {ibota1}
ib2 ib2 vssa {ibota1}
ib3 ib3 vssa {ibota1}
ib4 ib4 vssa {ibota2}
ib5 ib5 vssa {ibota2}
ib6 ib6 vssa {ibota2}
ib7 ib7 vssa {ibota2}
ib8 ib8 vssa {ibota2}
ib9 ib9 vssa {ibota2}

.control
* voltage injection
ac dec 40 10 2g
foreach k 1 2 3 4 5 6 7 8 9
  let vv$k = v(b$k)
  let iv$k = i(vp$k)
end

* current injection
foreach k 1 2 3 4 5 6 7 8 9
  alter @vp$k[acmag] = 0
  alter @ip$k[acmag] = 1
end
ac dec 40 10 2g

* loop gain from the two runs, probe side b, OTA side a. The margin is read
* at the first unity crossing.
foreach k 1 2 3 4 5 6 7 8 9
  let yl = ac1.iv$k/ac1.vv$k
  let zo = -v(b$k)/ac1.vv$k
  let gain = -(1 + ac1.vv$k)/ac1.vv$k - zo*yl
  let loop$k = gain/(1 + zo*yl)
  let mag$k = abs(loop$k)
  let phase$k = 180/pi*cph(loop$k)
  meas ac fc$k when mag$k=1 fall=1
  meas ac pc$k find phase$k when mag$k=1 fall=1
end
let pm1 = 180 + pc1
let pm2 = 180 + pc2
let pm3 = 180 + pc3
let pm4 = 180 + pc4
let pm5 = 180 + pc5
let pm6 = 180 + pc6
let pm7 = 180 + pc7
let pm8 = 180 + pc8
let pm9 = 180 + pc9
echo "pm_int_deg = $&pm1"
echo "pm_int_deg = $&pm2"
echo "pm_rst_deg = $&pm3"
echo "pm_post_deg = $&pm4"
echo "pm_post_deg = $&pm5"
echo "pm_post_deg = $&pm6"
echo "pm_post_deg = $&pm7"
echo "pm_post_deg = $&pm8"
echo "pm_post_deg = $&pm9"

* loop gain for the datasheet plot
wrdata loop_gain.txt mag1 phase1 mag3 phase3 mag7 phase7
.endc
.end
