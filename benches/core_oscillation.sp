Relaxation core oscillation
* Relaxation core oscillation bench
*
* The run header gives the models, the temperature, vdd and iref, and the netlist of relaxation_core.

* Supply and bias
vdd VDD 0 {vdd}
* Ideal reference current into the mirror's reference device, allowed in this bench only
iref VDD IREF {iref}
xdut VDD 0 IREF relaxation_core

* Pre-charge C_T so that the core starts in one state
.ic v(xdut.E1)={vdd-1.45} v(xdut.E2)={vdd-1.65}

.tran 0.1n 2.2u 0 0.1n

.control
run

* Ten whole periods between interpolated rising crossings of E1 - E2, after two to settle
let difference = v(xdut.E1) - v(xdut.E2)
meas tran first when difference=0 rise=3
meas tran last when difference=0 rise=13
let freq_mhz = 10 / (last - first) / 1e6
print freq_mhz

* Emitter swing and the lowest emitter voltage over the same periods
meas tran e1_high max v(xdut.E1) from=$&first to=$&last
meas tran e1_low min v(xdut.E1) from=$&first to=$&last
meas tran e2_low min v(xdut.E2) from=$&first to=$&last
let swing_v = e1_high - e1_low
compose emitter_lows values 0 0
let emitter_lows[0] = e1_low
let emitter_lows[1] = e2_low
let emitter_min_v = vecmin(emitter_lows)
print swing_v emitter_min_v

* Collector-emitter voltage of every npn13G2
let vce_q1 = v(xdut.C1) - v(xdut.E1)
let vce_q2 = v(xdut.C2) - v(xdut.E2)
let vce_q3 = v(VDD) - v(xdut.B2)
let vce_q4 = v(VDD) - v(xdut.B1)
let vce_q5 = v(xdut.L1) - v(xdut.C1)
let vce_q6 = v(xdut.L2) - v(xdut.C2)
let vce_d1 = v(VDD) - v(xdut.L1)
let vce_d2 = v(VDD) - v(xdut.L2)
compose vce_each values 0 0 0 0 0 0 0 0
let index = 0
foreach device vce_q1 vce_q2 vce_q3 vce_q4 vce_q5 vce_q6 vce_d1 vce_d2
  meas tran highest max $device from=$&first to=$&last
  let vce_each[index] = highest
  let index = index + 1
end
let vce_max_v = vecmax(vce_each)
print vce_max_v

* Supply current of the core, reference included
meas tran supply avg i(vdd) from=$&first to=$&last
let supply_ua = -supply * 1e6
print supply_ua
.endc

.end
