cap_cmim capacitance
* cap_cmim capacitance of two plates from the current at 1 MHz

v1 A 0 dc 0 ac 1
xsmall A 0 cap_cmim w=10u l=10u
v2 B 0 dc 0 ac 1
xlarge B 0 cap_cmim w=22.51u l=22.51u

.control
ac lin 1 1meg 1meg
let c_small_ff = -imag(i(v1)) / (2 * pi * 1e6) * 1e15
let c_large_ff = -imag(i(v2)) / (2 * pi * 1e6) * 1e15
print c_small_ff c_large_ff
.endc

.end
