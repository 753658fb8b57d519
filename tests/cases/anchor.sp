Relaxation clock duty anchor
* Relaxation clock duty anchor, the oscillation bench with unequal tails
*
* An ideal 2.5 uA source beside the E1 tail makes the tails about 27.5 and 25 uA. CLK is high while
* Q1 conducts, so the duty must read 27.5 / 52.5 - 0.5 = +2.4 pp. The source belongs to this deck only.

vdd VDD 0 {vdd}
ven EN 0 pwl(0 0 0.1n {vdd})
xdut VDD 0 EN CLK relaxation_clock
cload CLK 0 100f
iextra xdut.E1 0 2.5u

* Solve the operating point with EN low, which converged at every point tried, while .ic holds the
* C_T plates 0.2 V apart near their EN-low level and the bias nodes near their running levels. EN then
* rises in 0.1 ns, so the bias starts close to its running point and the clock runs from its first
* period. An operating point with EN high has no solution at some corners and in many Monte Carlo samples.
.ic v(xdut.E1)={vdd-0.9} v(xdut.E2)={vdd-1.1} v(xdut.NG)=0.78 v(xdut.P)={vdd-0.85} v(xdut.Y)=1.45
+ v(xdut.X)=0.56 v(xdut.VCAS)={vdd-0.4}

.tran 0.2n 1.8u 0 0.2n

.control
set wr_singlescale
set wr_vecnames
run
wrdata waveform.txt v(CLK) i(vdd)
.endc

.end
