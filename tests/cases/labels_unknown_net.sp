Deck that probes a net the tile lacks
* Reaches ZQ inside the relaxation clock, a net that no schematic or tile has, for tests/test_tile.py

vdd VDD 0 2.5
ven EN 0 2.5
xdut VDD 0 EN CLK relaxation_clock
cload CLK 0 100f
.ic v(xdut.E1)=1.6 v(xdut.ZQ)=0.5

.tran 0.1n 10n 0 0.1n
.end
