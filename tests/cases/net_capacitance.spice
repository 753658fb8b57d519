* Capacitors on E1 and E2 in the form that signoff extract writes, for tests/test_passives.py
.subckt pair_caps E1 E2 VSS
X0 E2 E1 cap_cmim l=22.355u w=22.355u
Cw0 E1 E2 1.36159e-14
Cw1 E1 VSS 5.5e-15
Cw2 E1 untied_substrate 12.2f
Cw3 E2 VSS 6.1fF
Cw4 E2 untied_substrate
+ 1.15e-14
Cw5 VSS untied_substrate 1.33479e-14
Cw6 E1 X3 2f
Rsubstrate untied_substrate 0 1m
.ends pair_caps
