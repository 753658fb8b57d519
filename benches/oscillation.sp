Relaxation clock oscillation
* Relaxation clock oscillation bench

vdd VDD 0 {vdd}
ven EN 0 pwl(0 0 10n 0 20n {vdd})
xdut VDD 0 EN CLK relaxation_clock
cload CLK 0 100f

* Start from rest with EN low and C_T pre-charged near the level that the emitters take there, 0.2 V
* apart, so that the core starts in one state once the bias has come up. A pre-charge far from that
* level leaves the operating point without a solution at some corners.
.ic v(xdut.E1)={vdd-0.9} v(xdut.E2)={vdd-1.1}

.tran 0.1n 2.8u 0 0.1n

.control
set wr_singlescale
set wr_vecnames
run
wrdata waveform.txt v(CLK) i(vdd)
.endc

.end
