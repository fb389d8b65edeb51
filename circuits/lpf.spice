* Loop filter

.subckt lpf vctrl vtune force0 force1 vdd vss

* filter
xr1a vctrl nr1a vss sky130_fd_pr__res_high_po w=0.69 l=18.4 ; R1 is three 9.2 kOhm units of the pump reference resistor's width, 2 % longer to centre the trimmed bandwidth after a cold-to-hot move
xr1b nr1a nr1b vss sky130_fd_pr__res_high_po w=0.69 l=18.4 ; R1 unit
xr1c nr1b nc1 vss sky130_fd_pr__res_high_po w=0.69 l=18.4 ; R1 unit, 27.6 kOhm in all
xc1a nc1 vss sky130_fd_pr__cap_mim_m3_1 w=81.25 l=81.25 ; C1 is four 13.25 pF plates, 53 pF, bottom plate on vss
xc1b nc1 vss sky130_fd_pr__cap_mim_m3_1 w=81.25 l=81.25 ; C1 is four 13.25 pF plates, 53 pF, bottom plate on vss
xc1c nc1 vss sky130_fd_pr__cap_mim_m3_1 w=81.25 l=81.25 ; C1 is four 13.25 pF plates, 53 pF, bottom plate on vss
xc1d nc1 vss sky130_fd_pr__cap_mim_m3_1 w=81.25 l=81.25 ; C1 is four 13.25 pF plates, 53 pF, bottom plate on vss
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 ; C2 1.5 pF, bottom plate on vss
xr3 vctrl vtune vss sky130_fd_pr__res_high_po w=0.35 l=19.1 ; R3 20 kOhm, narrow to keep its own capacitance off vtune
xc3 vtune vss sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25 ; C3 plate 0.26 pF; the oscillator's vtune input and wiring bring the fitted C3 to 0.69 pF at tt and 0.72 pF at ss, above C2/5, and the margin is judged with it

* force decode
xi0n f0b force0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xi0p f0b force0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice n
xi1n f1b force1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xi1p f1b force1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice n
* sel1
xsel1na sel1 f0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xsel1nb sel1 force1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xsel1pa sel1_m f0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice n
xsel1pb sel1 force1 sel1_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice n
* sel2
xsel2na sel2 force0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xsel2nb sel2 f1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xsel2pa sel2_m force0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice n
xsel2pb sel2 f1b sel2_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice n
* sel3
xsel3na sel3 f0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xsel3nb sel3 f1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xsel3pa sel3_m f0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice n
xsel3pb sel3 f1b sel3_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice n
* idle
xidlena idle force0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xidlenb idle force1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xidlepa idle_m force0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice n
xidlepb idle force1 idle_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, twice n
xsel1bn sel1b sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xsel1bp sel1b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice n
xsel2bn sel2b sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xsel2bp sel2b sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice n
xsel3bn sel3b sel3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xsel3bp sel3b sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice n
xonn on idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xonp on idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice n

* tap ladder, 36 units of 250 Ohm
xhead nhead idle vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 ; about 25 Ohm, 0.3 % of the ladder
xfoot nfoot on vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 ; about 15 Ohm
* Hold the idle ladder near half supply, so that every off switch sees a negative gate drive.
xrkt vdd nhead vss sky130_fd_pr__res_high_po w=0.35 l=500 ; 500 kOhm keep-alive, 2 uA
xrkb nfoot vss vss sky130_fd_pr__res_high_po w=0.35 l=500 ; matches xrkt
xrl1 nl1 nfoot vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; identical units, so every tap is an exact fraction of vdd
xrl2 nl2 nl1 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl3 nl3 nl2 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl4 nl4 nl3 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl5 nl5 nl4 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl6 nl6 nl5 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl7 nl7 nl6 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl8 nl8 nl7 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl9 nl9 nl8 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl10 nl10 nl9 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl11 tap1 nl10 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl12 nl12 tap1 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl13 nl13 nl12 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl14 nl14 nl13 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl15 nl15 nl14 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl16 nl16 nl15 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl17 tap2 nl16 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl18 nl18 tap2 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl19 nl19 nl18 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl20 nl20 nl19 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl21 nl21 nl20 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl22 nl22 nl21 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl23 tap3 nl22 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl24 nl24 tap3 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl25 nl25 nl24 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl26 nl26 nl25 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl27 nl27 nl26 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl28 nl28 nl27 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl29 nl29 nl28 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl30 nl30 nl29 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl31 nl31 nl30 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl32 nl32 nl31 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl33 nl33 nl32 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl34 nl34 nl33 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl35 nl35 nl34 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit
xrl36 nhead nl35 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 ; unit

* force switches
xsz1n nc1 sel1 tap1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; C1 side carries the 53 pF, drain shared to halve its leakage
xsz1p nc1 sel1b tap1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; twice n, so the switch is as strong at the high tap as at the low one
xsv1n vctrl sel1 tap1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16 ; vctrl side carries only C2 and C3
xsv1p vctrl sel1b tap1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; twice n
xsz2n nc1 sel2 tap2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; C1 side carries the 53 pF, drain shared to halve its leakage
xsz2p nc1 sel2b tap2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; twice n, so the switch is as strong at the high tap as at the low one
xsv2n vctrl sel2 tap2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16 ; vctrl side carries only C2 and C3
xsv2p vctrl sel2b tap2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; twice n
xsz3n nc1 sel3 tap3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; C1 side carries the 53 pF, drain shared to halve its leakage
xsz3p nc1 sel3b tap3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; twice n, so the switch is as strong at the high tap as at the low one
xsv3n vctrl sel3 tap3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16 ; vctrl side carries only C2 and C3
xsv3p vctrl sel3b tap3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; twice n

* estimated wire loads
cw_nc1 nc1 vss 5f
cw_nr1a nr1a vss 1f
cw_nr1b nr1b vss 1f
cw_f0b f0b vss 2f
cw_f1b f1b vss 2f
cw_sel1 sel1 vss 2f
cw_sel1_m sel1_m vss 1f
cw_sel2 sel2 vss 2f
cw_sel2_m sel2_m vss 1f
cw_sel3 sel3 vss 2f
cw_sel3_m sel3_m vss 1f
cw_idle idle vss 2f
cw_idle_m idle_m vss 1f
cw_sel1b sel1b vss 2f
cw_sel2b sel2b vss 2f
cw_sel3b sel3b vss 2f
cw_on on vss 3f
cw_nhead nhead vss 3f
cw_nfoot nfoot vss 3f
cw_nl1 nl1 vss 1f
cw_nl2 nl2 vss 1f
cw_nl3 nl3 vss 1f
cw_nl4 nl4 vss 1f
cw_nl5 nl5 vss 1f
cw_nl6 nl6 vss 1f
cw_nl7 nl7 vss 1f
cw_nl8 nl8 vss 1f
cw_nl9 nl9 vss 1f
cw_nl10 nl10 vss 1f
cw_tap1 tap1 vss 3f
cw_nl12 nl12 vss 1f
cw_nl13 nl13 vss 1f
cw_nl14 nl14 vss 1f
cw_nl15 nl15 vss 1f
cw_nl16 nl16 vss 1f
cw_tap2 tap2 vss 3f
cw_nl18 nl18 vss 1f
cw_nl19 nl19 vss 1f
cw_nl20 nl20 vss 1f
cw_nl21 nl21 vss 1f
cw_nl22 nl22 vss 1f
cw_tap3 tap3 vss 3f
cw_nl24 nl24 vss 1f
cw_nl25 nl25 vss 1f
cw_nl26 nl26 vss 1f
cw_nl27 nl27 vss 1f
cw_nl28 nl28 vss 1f
cw_nl29 nl29 vss 1f
cw_nl30 nl30 vss 1f
cw_nl31 nl31 vss 1f
cw_nl32 nl32 vss 1f
cw_nl33 nl33 vss 1f
cw_nl34 nl34 vss 1f
cw_nl35 nl35 vss 1f

.ends lpf
