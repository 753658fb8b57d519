Relaxation clock noise with the core held in one state
* Noise densities behind the sources of benches/jitter.sp, with C_T held and the bias solved by a pin on NG

vdd VDD 0 {vdd}
ven EN 0 {vdd}
xdut VDD 0 EN CLK relaxation_clock
cload CLK 0 100f

* Hold E1 - E2 a quarter of the way along a ramp (hold = -0.1 V). The operating point then has one
* pair transistor on, and the current that would charge C_T flows in vhold. hsense turns it into a
* voltage, because .noise needs a voltage output.
vhold xdut.E1 xdut.E2 {hold}
hsense RAMP 0 vhold 1

* Pin the gate line NG through 1 MH for the operating point only. With EN high the operating point
* has no solution at some corners, and with NG pinned it solves at every corner without a nodeset.
* The sweep below moves the pin to where it draws no current. The inductor is 6 Gohm at 1 kHz, the
* lowest frequency swept, so the noise is that of the free circuit.
vpin PIN 0 0.8
lpin PIN xdut.NG 1e6

* Injection points, each the input of one noise sweep
iramp xdut.E1 xdut.E2 dc 0 ac 1
ibias xdut.NG 0 dc 0 ac 1
ib1 xdut.B1 0 dc 0 ac 1
ib2 xdut.B2 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* Find the gate line voltage at which the pin carries no current
dc vpin 0.5 1.2 0.005
meas dc bias_v when i(vpin)=0
set bias = $&bias_v
alter vpin dc = $bias
op
let ramp_ua = 1e6 * abs(i(vhold))
let pin_na = 1e9 * i(vpin)
let t1_v = v(xdut.T1)
let t2_v = v(xdut.T2)
print ramp_ua
print pin_na
print t1_v
print t2_v

* Output density and the density referred to each injection point, 20 points a decade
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
.endc

.end
