Relaxation core noise with C_T held
* The relaxation core held in one state, in .noise and then in a transient with the sized sources
*
* The injection points and tables are those of benches/jitter_noise.sp, with the reference line IREF
* in place of the block's NG. The test adds the title's parameters: transient (0 for .noise),
* stop, noise_step and the amplitudes noise_ramp, noise_bias and noise_threshold.

.option seed=1
.csparam transient={transient}
vdd VDD 0 {vdd}
iref VDD IREF {iref}
xdut VDD 0 IREF relaxation_core

vhold xdut.E1 xdut.E2 -0.1
hsense RAMP 0 vhold 1
iramp xdut.E1 xdut.E2 dc 0 ac 1 trrandom(2 {noise_step} 0 {noise_ramp} 0)
ibias IREF 0 dc 0 ac 1 trrandom(2 {noise_step} 0 {noise_bias} 0)
ib1 xdut.B1 0 dc 0 ac 1 trrandom(2 {noise_step} 0 {noise_threshold} 0)
ib2 xdut.B2 0 dc 0 ac 1 trrandom(2 {noise_step} 0 {noise_threshold} 0)

.tran 0.1n {stop} 0 {noise_step}

.control
set wr_singlescale
set wr_vecnames
if transient > 0
  run
  wrdata waveform.txt v(RAMP) v(xdut.B1) v(xdut.B2)
else
  op
  let t1_v = v(xdut.T1)
  let t2_v = v(xdut.T2)
  print t1_v
  print t2_v
  noise v(RAMP) iramp dec 20 1k 10g
  setplot previous
  wrdata noise_ramp_ramp.txt onoise_spectrum inoise_spectrum
  noise v(RAMP) ibias dec 20 1k 10g
  setplot previous
  wrdata noise_ramp_bias.txt onoise_spectrum inoise_spectrum
  noise v(xdut.B1) ib1 dec 20 1k 10g
  setplot previous
  wrdata noise_b1_b1.txt onoise_spectrum inoise_spectrum
  noise v(xdut.B1) ibias dec 20 1k 10g
  setplot previous
  wrdata noise_b1_bias.txt onoise_spectrum inoise_spectrum
  noise v(xdut.B2) ib2 dec 20 1k 10g
  setplot previous
  wrdata noise_b2_b2.txt onoise_spectrum inoise_spectrum
  noise v(xdut.B2) ibias dec 20 1k 10g
  setplot previous
  wrdata noise_b2_bias.txt onoise_spectrum inoise_spectrum
end
.endc

.end
