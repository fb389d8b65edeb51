* Bias generator

.subckt bias en ib_vco ib_cp ib_wd icp_ref iwd_ref vdd vss

* enable inverter
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static load only
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice n for a centred threshold

* beta-multiplier core, K = 4
xm1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit diode, 16 um2 because its offset against xm2 scales the current
xm2a vbp vbn nrb vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four units against xm1 set K = 4
xm2b vbp vbn nrb vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; K unit
xm2c vbp vbn nrb vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; K unit
xm2d vbp vbn nrb vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; K unit
xrb nrb vss vss sky130_fd_pr__res_high_po w=0.69 l=24.2 ; 11.9 kOhm sets 10 uA at tt
xm3 na vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; unit pmos mirror, 10 uA at 0.2 V overdrive, 32 um2 for matching
xm3c vbn vbpc na vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit cascode
xm4 nb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; unit mirror
xm4c vbp vbpc nb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit cascode, low-voltage diode connection

* wide-swing cascode bias
xcbp vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/24 of unit at 1/4 current leaves 0.3 V across the mirrors
xcbn vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; quarter of xm1, 2.5 uA

* start-up
xs1 su enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, well under 1 uA
xs2 su vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; overpowers xs1 once vbn is up
xs3 vbp su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; kicks the mirror gate
xs4 vbpc su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; opens the cascodes during the kick
xs5 su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the kick off while disabled

* disable clamps
xd1 vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, only has to win against leakage
xd2 vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xd3 vg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xd4 vbpc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* half-supply divider, ten 9 kOhm units a side
xrd1 vdd ndt1 vss sky130_fd_pr__res_high_po w=0.69 l=18 ; ten units a side average out the unit mismatch
xrd2 ndt1 ndt2 vss sky130_fd_pr__res_high_po w=0.69 l=18 ; unit
xrd3 ndt2 ndt3 vss sky130_fd_pr__res_high_po w=0.69 l=18 ; unit
xrd4 ndt3 ndt4 vss sky130_fd_pr__res_high_po w=0.69 l=18 ; unit
xrd5 ndt4 ndt5 vss sky130_fd_pr__res_high_po w=0.69 l=18 ; unit
xrd6 ndt5 ndt6 vss sky130_fd_pr__res_high_po w=0.69 l=18 ; unit
xrd7 ndt6 ndt7 vss sky130_fd_pr__res_high_po w=0.69 l=18 ; unit
xrd8 ndt7 ndt8 vss sky130_fd_pr__res_high_po w=0.69 l=18 ; unit
xrd9 ndt8 ndt9 vss sky130_fd_pr__res_high_po w=0.69 l=18 ; unit
xrd10 ndt9 vhalf vss sky130_fd_pr__res_high_po w=0.69 l=18 ; unit
xrd11 vhalf ndb1 vss sky130_fd_pr__res_high_po w=0.69 l=18 ; unit
xrd12 ndb1 ndb2 vss sky130_fd_pr__res_high_po w=0.69 l=18 ; unit
xrd13 ndb2 ndb3 vss sky130_fd_pr__res_high_po w=0.69 l=18 ; unit
xrd14 ndb3 ndb4 vss sky130_fd_pr__res_high_po w=0.69 l=18 ; unit
xrd15 ndb4 ndb5 vss sky130_fd_pr__res_high_po w=0.69 l=18 ; unit
xrd16 ndb5 ndb6 vss sky130_fd_pr__res_high_po w=0.69 l=18 ; unit
xrd17 ndb6 ndb7 vss sky130_fd_pr__res_high_po w=0.69 l=18 ; unit
xrd18 ndb7 ndb8 vss sky130_fd_pr__res_high_po w=0.69 l=18 ; unit
xrd19 ndb8 ndb9 vss sky130_fd_pr__res_high_po w=0.69 l=18 ; unit
xrd20 ndb9 vss vss sky130_fd_pr__res_high_po w=0.69 l=18 ; unit

* ota, nmos input
xot ntail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of xm1, 10 uA tail for slew into the mirror gates
xoa nda vx ntail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt for input headroom at 0.86 V, 16 um2 for offset, long for a low gm per current
xob vg vhalf ntail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xoa
xola nda nda vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; half unit at half current, so nda sits at vg
xolb vg nda vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xola

* compensation on the mirror gate
xcg vg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF with the mirror gates gives 61 deg or more at every corner, bottom plate on vdd

* v/r reference branch
xmr nr vg vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; v/r mirror, 128 um2 because its match sets Icp R1
xmrc vx vbpc nr vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit cascode
xrr1 vx nrr1 vss sky130_fd_pr__res_high_po w=0.69 l=18 ; unit of 9 kOhm, shared with the loop filter's R1
xrr2 nrr1 nrr2 vss sky130_fd_pr__res_high_po w=0.69 l=18 ; unit
xrr3 nrr2 nrr3 vss sky130_fd_pr__res_high_po w=0.69 l=18 ; unit
xrr4 nrr3 nrr4 vss sky130_fd_pr__res_high_po w=0.69 l=18 ; unit
xrr5 nrr4 nrr5 vss sky130_fd_pr__res_high_po w=0.69 l=18 ; unit
xrr6 nrr5 nrr6 vss sky130_fd_pr__res_high_po w=0.69 l=18 ; unit
xrr7 nrr6 nrr7 vss sky130_fd_pr__res_high_po w=0.69 l=18 ; unit
xrr8 nrr7 nrr8 vss sky130_fd_pr__res_high_po w=0.69 l=18 ; unit
xrr9 nrr8 nrr9 vss sky130_fd_pr__res_high_po w=0.69 l=18 ; unit
xrr10 nrr9 vss vss sky130_fd_pr__res_high_po w=0.69 l=18 ; ten units, 90 kOhm for 10 uA at 0.9 V

* constant-gm outputs
xovco nvco vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; unit mirror
xovcoc ib_vco vbpc nvco vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit cascode
xocp ncp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; unit mirror
xocpc ib_cp vbpc ncp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit cascode
xowd nwd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; unit mirror
xowdc ib_wd vbpc nwd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit cascode

* v/r outputs
xoicp nicp vg vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; matches xmr
xoicpc icp_ref vbpc nicp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit cascode
xoiwd niwd vg vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; matches xmr
xoiwdc iwd_ref vbpc niwd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit cascode

* estimated wire loads
cw_enb enb vss 2f
cw_vbn vbn vss 3f
cw_vbp vbp vss 6f
cw_vbpc vbpc vss 8f
cw_na na vss 1f
cw_nb nb vss 1f
cw_nrb nrb vss 2f
cw_su su vss 1f
cw_vhalf vhalf vss 2f
cw_ndt1 ndt1 vss 1f
cw_ndt2 ndt2 vss 1f
cw_ndt3 ndt3 vss 1f
cw_ndt4 ndt4 vss 1f
cw_ndt5 ndt5 vss 1f
cw_ndt6 ndt6 vss 1f
cw_ndt7 ndt7 vss 1f
cw_ndt8 ndt8 vss 1f
cw_ndt9 ndt9 vss 1f
cw_ndb1 ndb1 vss 1f
cw_ndb2 ndb2 vss 1f
cw_ndb3 ndb3 vss 1f
cw_ndb4 ndb4 vss 1f
cw_ndb5 ndb5 vss 1f
cw_ndb6 ndb6 vss 1f
cw_ndb7 ndb7 vss 1f
cw_ndb8 ndb8 vss 1f
cw_ndb9 ndb9 vss 1f
cw_ntail ntail vss 1f
cw_nda nda vss 1f
cw_vg vg vss 6f
cw_xcg_bottom vdd vss 270f
cw_nr nr vss 1f
cw_vx vx vss 3f
cw_nrr1 nrr1 vss 1f
cw_nrr2 nrr2 vss 1f
cw_nrr3 nrr3 vss 1f
cw_nrr4 nrr4 vss 1f
cw_nrr5 nrr5 vss 1f
cw_nrr6 nrr6 vss 1f
cw_nrr7 nrr7 vss 1f
cw_nrr8 nrr8 vss 1f
cw_nrr9 nrr9 vss 1f
cw_nvco nvco vss 1f
cw_ncp ncp vss 1f
cw_nwd nwd vss 1f
cw_nicp nicp vss 1f
cw_niwd niwd vss 1f

.ends bias
