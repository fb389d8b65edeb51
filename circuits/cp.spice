* Charge pump

.subckt cp up upb dn dnb hold code0 code1 code2 icp_ref ib_cp vctrl vdd vss

* Complement the static inputs
xc0p code0b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; static, minimum
xc0n code0b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static, minimum
xc1p code1b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; static, minimum
xc1n code1b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static, minimum
xc2p code2b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; static, minimum
xc2n code2b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static, minimum
xhbp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; static, minimum
xhbn holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static, minimum

* Reference diode for icp_ref
xref icp_ref icp_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA, long for accurate code ratios

* Code legs
* Each leg carries its own mirror ratio and one series decode of the three
* code bits, so exactly one leg sets the pump current.
* code 0, 6.50 uA
xleg0 leg0a icp_ref vss vss sky130_fd_pr__nfet_01v8 w=2.76 l=2 ad=0.800 as=0.800 pd=6.10 ps=6.10 ; sets 6.50 uA from the 10 uA reference
xsel0a leg0b code0b leg0a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58 ; drop small against the leg
xsel0b leg0c code1b leg0b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.3 pd=2.3 ps=2.3 ; drop small against the leg
xsel0c gp code2b leg0c vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3 ; drop small against the leg

* code 1, 7.92 uA
xleg1 leg1a icp_ref vss vss sky130_fd_pr__nfet_01v8 w=3.29 l=2 ad=0.954 as=0.954 pd=7.16 ps=7.16 ; sets 7.92 uA from the 10 uA reference
xsel1a leg1b code0 leg1a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58 ; drop small against the leg
xsel1b leg1c code1b leg1b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.3 pd=2.3 ps=2.3 ; drop small against the leg
xsel1c gp code2b leg1c vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3 ; drop small against the leg

* code 2, 9.66 uA
xleg2 leg2a icp_ref vss vss sky130_fd_pr__nfet_01v8 w=3.89 l=2 ad=1.128 as=1.128 pd=8.36 ps=8.36 ; sets 9.66 uA from the 10 uA reference
xsel2a leg2b code0b leg2a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58 ; drop small against the leg
xsel2b leg2c code1 leg2b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.3 pd=2.3 ps=2.3 ; drop small against the leg
xsel2c gp code2b leg2c vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3 ; drop small against the leg

* code 3, 11.77 uA
xleg3 leg3a icp_ref vss vss sky130_fd_pr__nfet_01v8 w=4.62 l=2 ad=1.340 as=1.340 pd=9.82 ps=9.82 ; sets 11.77 uA from the 10 uA reference
xsel3a leg3b code0 leg3a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58 ; drop small against the leg
xsel3b leg3c code1 leg3b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.3 pd=2.3 ps=2.3 ; drop small against the leg
xsel3c gp code2b leg3c vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3 ; drop small against the leg

* code 4, 14.35 uA
xleg4 leg4a icp_ref vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=2 ad=1.595 as=1.595 pd=11.58 ps=11.58 ; sets 14.35 uA from the 10 uA reference
xsel4a leg4b code0b leg4a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58 ; drop small against the leg
xsel4b leg4c code1b leg4b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.3 pd=2.3 ps=2.3 ; drop small against the leg
xsel4c gp code2 leg4c vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3 ; drop small against the leg

* code 5, 17.50 uA
xleg5 leg5a icp_ref vss vss sky130_fd_pr__nfet_01v8 w=6.57 l=2 ad=1.905 as=1.905 pd=13.72 ps=13.72 ; sets 17.50 uA from the 10 uA reference
xsel5a leg5b code0 leg5a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58 ; drop small against the leg
xsel5b leg5c code1b leg5b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.3 pd=2.3 ps=2.3 ; drop small against the leg
xsel5c gp code2 leg5c vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3 ; drop small against the leg

* code 6, 21.33 uA
xleg6 leg6a icp_ref vss vss sky130_fd_pr__nfet_01v8 w=7.94 l=2 ad=2.303 as=2.303 pd=16.46 ps=16.46 ; sets 21.33 uA from the 10 uA reference
xsel6a leg6b code0b leg6a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58 ; drop small against the leg
xsel6b leg6c code1 leg6b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.3 pd=2.3 ps=2.3 ; drop small against the leg
xsel6c gp code2 leg6c vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3 ; drop small against the leg

* code 7, 26.00 uA
xleg7 leg7a icp_ref vss vss sky130_fd_pr__nfet_01v8 w=9.67 l=2 ad=2.804 as=2.804 pd=19.92 ps=19.92 ; sets 26.00 uA from the 10 uA reference
xsel7a leg7b code0 leg7a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58 ; drop small against the leg
xsel7b leg7c code1 leg7b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.3 pd=2.3 ps=2.3 ; drop small against the leg
xsel7c gp code2 leg7c vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3 ; drop small against the leg

* Bias from ib_cp
xib ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA diode
xibt tn ib_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 20 uA tail of the nfet pair
xibp pb ib_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA into the pfet bias diode
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA pfet bias diode
xpbt tp pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 20 uA tail of the pfet pair
xibc gcp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA into the pfet cascode bias
xgcp gcp gcp vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=2 ad=0.7 as=0.7 pd=5.38 ps=5.38 ; weak diode, sets the pfet source headroom
xpbc gcn pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA into the nfet cascode bias
xgcn gcn gcn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; weak diode, sets the nfet source headroom

* Pfet master, low-voltage cascode diode
xpm pm gp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=2 ad=4.64 as=9.28 pd=16.58 ps=33.16 ; source, as the up output
xpmc gp gcp pm vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=12.58 ps=25.16 ; cascode, as the up output

* Pfet copy feeding the nfet master
xpc pc gp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=2 ad=4.64 as=9.28 pd=16.58 ps=33.16 ; source, as the up output
xpcc gn gcp pc vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=12.58 ps=25.16 ; cascode, as the up output

* Nfet master, low-voltage cascode diode
xnmc gn gcn nm vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16 ; cascode, as the down output
xnm nm gn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.16 ; source, as the down output

* Hold cuts the output cascodes only, so the masters keep running and the
* pump restarts within a few nanoseconds.
xhpn gcp holdb gcpo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; gate line only, no current
xhpp gcp hold gcpo vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; gate line only, no current
xhpu gcpo holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; turns the up cascode off
xhnn gcn holdb gcno vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; gate line only, no current
xhnp gcn hold gcno vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; gate line only, no current
xhnd gcno hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; turns the down cascode off

* Up output
xpu pu gp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=2 ad=4.64 as=9.28 pd=16.58 ps=33.16 ; source, wide for headroom at 1.2 V
xpuc xup gcpo pu vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=12.58 ps=25.16 ; cascode, wide for headroom at 1.2 V
xsuo vctrl upb xup vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low vt so it conducts at vctrl 0.5 V
xsud dump up xup vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches the output switch

* Down output
xnd nd gn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.16 ; source, wide for headroom at 0.5 V
xndc xdn gcno nd vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16 ; cascode, wide for headroom at 0.5 V
xsdo vctrl dn xdn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small to limit injected charge
xsdd dump dnb xdn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches the output switch

* Dump buffer
* Two single-stage amplifiers with complementary low-vt pairs share the
* output, because neither pair alone covers 0.5 to 1.2 V at 1.71 V supply.
xoan oan vctrl tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pair, area for offset
xobn dump dump tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pair, area for offset
xoal oan oan vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; low vt mirror load keeps the pair saturated at 1.2 V
xobl dump oan vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; low vt mirror load keeps the pair saturated at 1.2 V
xoap oap vctrl tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; pair, area for offset
xobp dump dump tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; pair, area for offset
xoapl oap oap vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror load
xobpl dump oap vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror load
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; holds the dump node during one-sided pulses, bottom plate on vss

* estimated wire loads
cw_code0b code0b vss 1f
cw_code1b code1b vss 1f
cw_code2b code2b vss 1f
cw_holdb holdb vss 1f
cw_leg0a leg0a vss 0.5f
cw_leg0b leg0b vss 0.5f
cw_leg0c leg0c vss 0.5f
cw_leg1a leg1a vss 0.5f
cw_leg1b leg1b vss 0.5f
cw_leg1c leg1c vss 0.5f
cw_leg2a leg2a vss 0.5f
cw_leg2b leg2b vss 0.5f
cw_leg2c leg2c vss 0.5f
cw_leg3a leg3a vss 0.5f
cw_leg3b leg3b vss 0.5f
cw_leg3c leg3c vss 0.5f
cw_leg4a leg4a vss 0.5f
cw_leg4b leg4b vss 0.5f
cw_leg4c leg4c vss 0.5f
cw_leg5a leg5a vss 0.5f
cw_leg5b leg5b vss 0.5f
cw_leg5c leg5c vss 0.5f
cw_leg6a leg6a vss 0.5f
cw_leg6b leg6b vss 0.5f
cw_leg6c leg6c vss 0.5f
cw_leg7a leg7a vss 0.5f
cw_leg7b leg7b vss 0.5f
cw_leg7c leg7c vss 0.5f
cw_tn tn vss 1f
cw_tp tp vss 1f
cw_pb pb vss 2f
cw_gcp gcp vss 2f
cw_gcn gcn vss 2f
cw_gcpo gcpo vss 1f
cw_gcno gcno vss 1f
cw_gp gp vss 5f
cw_gn gn vss 4f
cw_pm pm vss 1f
cw_pc pc vss 1f
cw_nm nm vss 1f
cw_pu pu vss 1f
cw_nd nd vss 1f
cw_xup xup vss 1f
cw_xdn xdn vss 1f
cw_dump dump vss 3f
cw_oan oan vss 1f
cw_oap oap vss 1f
.ends cp
