* Wiring of the core's ten nets in the form of signoff's extraction, for tests/test_wiring.py
* Most nets are in lower case, as Magic writes them, and B2 is written both ways
.subckt core_wiring VDD VSS
X0 e1 e2 cap_cmim l=21.615u w=21.615u
Cw0 e1 e2 30f
Cw1 e1 VSS 80f
Cw2 e1 untied_substrate 15f
Cw3 e2 VSS 90f
Cw4 e2 0 6.5e-15
Cw5 e1 ng 5f
Cw6 b1 b2 2.5f
Cw7 b1 VSS 10f
Cw8 b2 VSS 12fF
Cw9 B2 VDD 1.5f
Cw10 c1 c2 3f
Cw11 c1 l1 8f
Cw12 c2 l2
+ 8.5f
Cw13 c1 VSS 6f
Cw14 c2 VSS 6.2f
Cw15 l1 l2 1f
Cw16 l1 VSS 5f
Cw17 l2 VSS 4f
Cw18 t1 t2 0.8f
Cw19 t1 VSS 2f
Cw20 t2 VSS 3f
Cw21 t2 b1 0.4f
Cw22 VSS untied_substrate 13f
Rsubstrate untied_substrate 0 1m
.ends core_wiring
