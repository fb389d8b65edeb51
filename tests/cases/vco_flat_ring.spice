* flat three-stage ring in the form of an extracted oscillator, written for tests
.subckt vco vtune ib_vco en band0 outp outn vdd vss
X1 outn b3 vring vring sky130_fd_pr__pfet_01v8 w=12 l=0.15
X2 outn b3 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3
X3 outp a3 vring vring sky130_fd_pr__pfet_01v8 w=12 l=0.15
X4 outp a3 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3
X5 outn outp vring vring sky130_fd_pr__pfet_01v8 w=3 l=0.15
X6 outp outn vring vring sky130_fd_pr__pfet_01v8 w=3 l=0.15
X7 b2 outp vring vring sky130_fd_pr__pfet_01v8 w=12 l=0.15
X8 b2 outp vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3
X9 a2 outn vring vring sky130_fd_pr__pfet_01v8 w=12 l=0.15
X10 a2 outn vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3
X11 b2 a2 vring vring sky130_fd_pr__pfet_01v8 w=3 l=0.15
X12 a2 b2 vring vring sky130_fd_pr__pfet_01v8 w=3 l=0.15
X13 b3 a2 vring vring sky130_fd_pr__pfet_01v8 w=12 l=0.15
X14 b3 a2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3
X15 a3 b2 vring vring sky130_fd_pr__pfet_01v8 w=12 l=0.15
X16 a3 b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3
X17 b3 a3 vring vring sky130_fd_pr__pfet_01v8 w=3 l=0.15
X18 a3 b3 vring vring sky130_fd_pr__pfet_01v8 w=3 l=0.15
X19 a2 bank_a2_bot0 sky130_fd_pr__cap_mim_m3_1 l=2.6 w=2.6
X20 vss band0 bank_a2_bot0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X21 vring vtune vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1
C1 a2 vss 1f
.ends vco
