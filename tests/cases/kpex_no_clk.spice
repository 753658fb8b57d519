* The netlist of kpex_block.spice without the port CLK, written by hand for tests/test_extract.py
.SUBCKT relaxation_clock E1 E2 NG P Y X VCAS VDD EN VSS \$13.RA1_N1 sub!
X$1 E1 E2 cap_cmim w=2.1615e-05 l=2.1615e-05 m=1
X$2 NA EN VSS VSS sg13_hv_nmos w=3e-06 l=4.5e-07 as=1.02e-12 ad=1.02e-12
+ ps=6.68e-06 pd=6.68e-06
X$3 VDD \$13.RA1_N1 VSS rppd w=1e-06 l=1.52e-05 ps=0 b=0 m=1
Cext_1 E1 $I5 2f
Cext_2 $I5 VSS 2f
Cext_3 E1 E2 24.2f
Cext_4 E2 sub! 1f
Cext_5 NG P 0.5f
.ENDS relaxation_clock
