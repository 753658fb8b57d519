Relaxation clock start-up
* Relaxation clock start-up bench, from an EN step at 0.1 us from rest

vdd VDD 0 {vdd}
ven EN 0 pwl(0 0 0.1u 0 0.11u {vdd})
xdut VDD 0 EN CLK relaxation_clock
cload CLK 0 100f

* Hold the C_T plates 20 mV apart near their EN-low level while the operating point is solved. Without
* it the EN-low operating point had no solution at one crossing (MOS ff, HBT wcs, 2.75 V, 27 C), where
* the plates sit exactly level. The 20 mV stands for the pair's own offset and is gone within the start.
.ic v(xdut.E1)={vdd-0.32} v(xdut.E2)={vdd-0.34}

* Run 1 us past the 2 us limit, so that a start-up near the limit still has seven periods or more after
* it to be judged on
.tran 0.2n 3u 0 0.2n

.control
set wr_singlescale
set wr_vecnames
run
wrdata waveform.txt v(CLK)
.endc

.end
