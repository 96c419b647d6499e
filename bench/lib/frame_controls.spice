* ============================================================================
* frame_controls.spice  Bench switch controls with the frame timing
* ============================================================================
* Frame k starts at t0 + k*tframe. Each control starts in its reset-phase
* level, so at the operating point S1, S2, Sin and the post-amplifier reset
* are closed and S3 is open. restore stays low. 1 kOhm source impedance and
* 2 ns edges, as the sequencer drives them.

.param t0=1u tframe=50u tedge=2n

vsin  sinsrc 0 pulse({vdd} 0 {t0-0.5u} {tedge} {tedge} {3u-tedge} {tframe})
vrst  rstsrc 0 pulse({vdd} 0 {t0+2u} {tedge} {tedge} {48u-tedge} {tframe})
vrp   rpsrc  0 pulse({vdd} 0 {t0+8u} {tedge} {tedge} {42u-tedge} {tframe})
vsi   sisrc  0 pulse(0 {vdd} {t0+11u} {tedge} {tedge} {1u-tedge} {tframe})
vsf   sfsrc  0 pulse(0 {vdd} {t0+48u} {tedge} {tedge} {1u-tedge} {tframe})
rsin  sinsrc sin      1k
rrst  rstsrc rst_int  1k
rrp   rpsrc  rst_post 1k
rsi   sisrc  samp_i   1k
rsf   sfsrc  samp_f   1k
rres  restore vssa    1k
