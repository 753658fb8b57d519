Relaxation clock line sensitivity
* Relaxation clock line sensitivity bench, the oscillation bench at 2.25 V and at 2.75 V

* The supply starts at the corner's own and is set to each end of the range below
.param supply={vdd}
vdd VDD 0 {supply}
ven EN 0 pwl(0 0 10n 0 20n {supply})
xdut VDD 0 EN CLK relaxation_clock
cload CLK 0 100f

* Start from rest with EN low and C_T pre-charged 0.2 V apart near the level that the emitters take there
.ic v(xdut.E1)={supply-0.9} v(xdut.E2)={supply-1.1}

.tran 0.1n 2.8u 0 0.1n

.control
set wr_singlescale
set wr_vecnames
alterparam supply=2.25
reset
run
wrdata low.txt v(CLK)
alterparam supply=2.75
reset
run
wrdata high.txt v(CLK)
.endc

.end
