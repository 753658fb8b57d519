v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {relaxation_clock.sym} 0 0 0 0 {name=x1}
C {iopin.sym} 0 -100 3 0 {name=p1 lab=VDD}
C {iopin.sym} 0 100 1 0 {name=p2 lab=VSS}
C {ipin.sym} -140 0 0 0 {name=p3 lab=EN}
C {opin.sym} 140 0 0 0 {name=p4 lab=CLK}
