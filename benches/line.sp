Relaxation clock line sensitivity
* Relaxation clock line sensitivity bench, the oscillation bench at 2.25 V and at 2.75 V

* The supply starts at the corner's own and is set to each end of the range below
.param supply={vdd}
vdd VDD 0 {supply}
ven EN 0 pwl(0 0 0.1n {supply})
xdut VDD 0 EN CLK relaxation_clock
cload CLK 0 100f

* Solve the operating point with EN low, which converged at every point tried, while .ic holds the
* C_T plates 0.2 V apart near their EN-low level and the bias nodes near their running levels. EN then
* rises in 0.1 ns, so the bias starts close to its running point and the clock runs from its first
* period. An operating point with EN high has no solution at some corners and in many Monte Carlo samples.
.ic v(xdut.E1)={supply-0.9} v(xdut.E2)={supply-1.1} v(xdut.NG)=0.78 v(xdut.P)={supply-0.85} v(xdut.Y)=1.45
+ v(xdut.X)=0.56 v(xdut.VCAS)={supply-0.4}

.tran 0.2n 1.8u 0 0.2n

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
