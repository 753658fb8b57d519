Relaxation clock jitter
* Relaxation clock jitter bench, the oscillation bench run for 200 periods with noise sources

vdd VDD 0 {vdd}
ven EN 0 pwl(0 0 0.1n {vdd})
xdut VDD 0 EN CLK relaxation_clock
cload CLK 0 100f

* White current sources sized by aeglay.noise from benches/jitter_noise.sp, redrawn every
* noise_step: the tail noise across C_T, the bias loop's noise into the gate line, and the noise
* of the loads and followers at each base. trrandom is used because ngspice seeds the white
* noise of trnoise from its process id, so no seed repeats it.
iramp xdut.E1 xdut.E2 dc 0 trrandom(2 {noise_step} 0 {noise_ramp} 0)
ibias xdut.NG 0 dc 0 trrandom(2 {noise_step} 0 {noise_bias} 0)
ib1 xdut.B1 0 dc 0 trrandom(2 {noise_step} 0 {noise_threshold} 0)
ib2 xdut.B2 0 dc 0 trrandom(2 {noise_step} 0 {noise_threshold} 0)

* The rising part of the base noise: a white current into 1 ohm in parallel with rise_tau henries,
* a high-pass whose voltage drives 1 A/V into each base. The source must be a current, because a
* trrandom voltage source stops ngspice-45 from redrawing the trrandom current sources after their
* first draw. An inductor shapes it so that cload stays the bench's only capacitor.
irise1 0 SHELF1 dc 0 trrandom(2 {noise_step} 0 {noise_rise} 0)
rrise1 SHELF1 0 1
lrise1 SHELF1 0 {rise_tau}
grise1 xdut.B1 0 SHELF1 0 1
irise2 0 SHELF2 dc 0 trrandom(2 {noise_step} 0 {noise_rise} 0)
rrise2 SHELF2 0 1
lrise2 SHELF2 0 {rise_tau}
grise2 xdut.B2 0 SHELF2 0 1

* Start as the oscillation bench does. The operating point is solved with EN low while .ic holds the
* C_T plates 0.2 V apart and the bias nodes near their running levels, and EN rises in 0.1 ns.
.ic v(xdut.E1)={vdd-0.9} v(xdut.E2)={vdd-1.1} v(xdut.NG)=0.78 v(xdut.P)={vdd-0.85} v(xdut.Y)=1.45
+ v(xdut.X)=0.56 v(xdut.VCAS)={vdd-0.4}

* Keep the 0.1 ns step of the earlier benches. At 0.2 ns the jitter at fast moved by up to 12 % for the
* same noise draws, more than the spread between seeds (doc/benches.md, Maximum step).
.tran 0.1n {stop} 0 0.1n

.control
set wr_singlescale
set wr_vecnames
run
wrdata waveform.txt v(CLK)
.endc

.end
