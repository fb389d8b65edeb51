* Filter stand-in
.subckt lpf vctrl vtune force0 force1 vdd vss
r1 vctrl c1top 27k
c1 c1top vss 53p
c2 vctrl vss 1.5p
r3 vctrl vtune 20k
c3 vtune vss 0.3p
.ends lpf
