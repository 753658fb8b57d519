Relaxation core duty with unequal tails
* Relaxation core duty with unequal tails
*
* An ideal 2.5 uA source beside the E1 tail makes the tails about 27.5 and 25 uA, the known asymmetry
* that the duty analysis is held to. It belongs to this test deck only.

vdd VDD 0 {vdd}
iref VDD IREF {iref}
xdut VDD 0 IREF relaxation_core
iextra xdut.E1 0 2.5u

.ic v(xdut.E1)={vdd-1.45} v(xdut.E2)={vdd-1.65}

.tran 0.1n 2.2u 0 0.1n

.control
run

* Ten whole periods between rising crossings of E1 - E2
let difference = v(xdut.E1) - v(xdut.E2)
meas tran first when difference=0 rise=3
meas tran last when difference=0 rise=13
let freq_mhz = 10 / (last - first) / 1e6
print freq_mhz

* Share of those periods in which Q1 conducts, its base above that of Q2
let sense = v(xdut.B1) - v(xdut.B2)
let count = 3
let high = 0
while count < 13
  meas tran rising when sense=0 rise=$&count
  meas tran falling when sense=0 fall=1 td=$&rising
  let high = high + falling - rising
  let count = count + 1
end
let duty_error_pp = 100 * (high / (last - first) - 0.5)
print duty_error_pp
.endc

.end
