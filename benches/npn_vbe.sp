npn13G2 base-emitter voltage
* npn13G2 base-emitter voltage of one diode-connected unit at five currents

iforce 0 C 2u
xq C C 0 0 npn13G2 Nx=1 le=0.9u we=0.07u

.control
alter iforce dc = 2u
op
let vbe_2ua = v(C)
print vbe_2ua

alter iforce dc = 5u
op
let vbe_5ua = v(C)
print vbe_5ua

alter iforce dc = 12.5u
op
let vbe_12p5ua = v(C)
print vbe_12p5ua

alter iforce dc = 25u
op
let vbe_25ua = v(C)
print vbe_25ua

alter iforce dc = 50u
op
let vbe_50ua = v(C)
print vbe_50ua
.endc

.end
