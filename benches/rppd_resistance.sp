rppd resistance
* rppd resistance of three straight resistors at 0.1 V

v1 A 0 0.1
xnarrow A 0 0 rppd w=0.5u l=100u
v2 B 0 0.1
xunit B 0 0 rppd w=1u l=15.2u
v3 C 0 0.1
xwide C 0 0 rppd w=2u l=10u

.control
op
let r_narrow = 0.1 / (-i(v1))
let r_unit = 0.1 / (-i(v2))
let r_wide = 0.1 / (-i(v3))
print r_narrow r_unit r_wide
.endc

.end
