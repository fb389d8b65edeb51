* Datasheet test deck holding the oscillator
xring en band0 band1 band2 band3 vtune outp outn vdd 0 vco
.end
