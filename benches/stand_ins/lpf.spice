* Filter stand-in
.subckt lpf vctrl vtune force0 force1 vdd vss
r1 vctrl nc1 27k
c1 nc1 vss 53p
c2 vctrl vss 1.5p
r3 vctrl vtune 20k
c3 vtune vss 0.3p
.ends lpf
