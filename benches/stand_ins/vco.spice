* Oscillator stand-in
.subckt vco vtune ib_vco en settle band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 outp outn vdd vss
bcycles vss cycles i=(800meg+180meg*(v(vtune)-0.85))*u(v(en)-0.9)
ccycles cycles vss 1
rcycles cycles vss 1e15
boutp outp vss v=0.9*(1+tanh(8*sin(6.283185307*v(cycles))))
boutn outn vss v=0.9*(1-tanh(8*sin(6.283185307*v(cycles))))
.ic v(cycles)=0
rib ib_vco vss 60k
.ends vco
