Relaxation clock start-up
* Relaxation clock start-up bench, from an EN step at 0.1 us with every node at rest

vdd VDD 0 {vdd}
ven EN 0 pwl(0 0 0.1u 0 0.11u {vdd})
xdut VDD 0 EN CLK relaxation_clock
cload CLK 0 100f

.tran 0.1n 4u 0 0.1n

.control
set wr_singlescale
set wr_vecnames
run
wrdata waveform.txt v(CLK)
.endc

.end
