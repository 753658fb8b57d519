Relaxation clock collector-emitter stress
* Relaxation clock V_CE stress bench: EN low, enable, settling, one disable and one re-enable

vdd VDD 0 {vdd}
ven EN 0 pwl(0 0 0.2u 0 0.21u {vdd} 2.2u {vdd} 2.21u 0 2.7u 0 2.71u {vdd})
xdut VDD 0 EN CLK relaxation_clock
cload CLK 0 100f

* Hold the C_T plates 20 mV apart near their EN-low level while the operating point is solved. Without
* it the EN-low operating point had no solution at one crossing (MOS ff, HBT wcs, 2.75 V, 27 C), where
* the plates sit exactly level. The 20 mV stands for the pair's own offset and is gone within the start.
.ic v(xdut.E1)={vdd-0.32} v(xdut.E2)={vdd-0.34}

.tran 0.2n 4.2u 0 0.2n

.control
set wr_singlescale
set wr_vecnames
run

* Collector-emitter voltage of every npn13G2, core and reference
let vce_pair1 = v(xdut.C1) - v(xdut.E1)
let vce_pair2 = v(xdut.C2) - v(xdut.E2)
let vce_follower3 = v(VDD) - v(xdut.B2)
let vce_follower4 = v(VDD) - v(xdut.B1)
let vce_cascode5 = v(xdut.L1) - v(xdut.C1)
let vce_cascode6 = v(xdut.L2) - v(xdut.C2)
let vce_clamp1 = v(VDD) - v(xdut.L1)
let vce_clamp2 = v(VDD) - v(xdut.L2)
let vce_reference = v(xdut.QC)
let vce_bias_upper = v(xdut.W) - v(xdut.WM)
let vce_bias_lower = v(xdut.WM)
let vce_replica_follower = v(VDD) - v(xdut.BR)
wrdata waveform.txt vce_pair1 vce_pair2 vce_follower3 vce_follower4 vce_cascode5 vce_cascode6 vce_clamp1 vce_clamp2 vce_reference vce_bias_upper vce_bias_lower vce_replica_follower
.endc

.end
