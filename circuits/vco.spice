* Ring oscillator with band bank

* Band bank on one ring node
.subckt vco_bank node band0 band1 band2 band3 vss
xc0 node bot0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 ; unit, bottom plate on the switch side
xc1 node bot1 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=5.35 ; 2 units, bottom plate on the switch side
xc2 node bot2 sky130_fd_pr__cap_mim_m3_1 w=5.35 l=5.35 ; 4 units, bottom plate on the switch side
xc3 node bot3 sky130_fd_pr__cap_mim_m3_1 w=5.35 l=10.85 ; 8 units, bottom plate on the switch side
xs0 bot0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; scales with the bit, 0.5 um a unit keeps the open junction small
xs1 bot1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; scales with the bit, 0.5 um a unit keeps the open junction small
xs2 bot2 band2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; scales with the bit, 0.5 um a unit keeps the open junction small
xs3 bot3 band3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; scales with the bit, 0.5 um a unit keeps the open junction small

* estimated wire loads (bottom plates at 15 % of each MIM)
cw_bot0 bot0 vss 2.77f
cw_bot1 bot1 vss 5.04f
cw_bot2 bot2 vss 9.58f
cw_bot3 bot3 vss 18.65f
.ends vco_bank

* Pseudo-differential delay stage
.subckt vco_stage inp inn outp outn vring vss
xpp outn inp vring vring sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; minimum length, the longer and lvt options lose a third of the slow-corner speed
xnp outn inp vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; lvt at twice minimum length for speed with less flicker noise
xpn outp inn vring vring sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; minimum length, the longer and lvt options lose a third of the slow-corner speed
xnn outp inn vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; lvt at twice minimum length for speed with less flicker noise
xpl outn outp vring vring sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; latch at a quarter of the inverter
xnl outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; latch at a quarter of the inverter
xpr outp outn vring vring sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; latch at a quarter of the inverter
xnr outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; latch at a quarter of the inverter
.ends vco_stage

.subckt vco vtune ib_vco en band0 band1 band2 band3 outp outn vdd vss

* enable
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static, minimum size
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, minimum size
xpde pd en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; shuts the header mirror, only fights leakage
xne pd en vd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; opens the converter, well under 0.1 V drop when on
xrde dsw en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; opens the divider, 3 kOhm against 200 kOhm

* bias input, terminated only
xmb ib_vco ib_vco vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode load expected by the bias block

* fixed reference at 0.6 vdd
xrd1 vdd vfix vss sky130_fd_pr__res_high_po w=0.35 l=80 ; 80 kOhm, 9 uA through the divider
xrd2 vfix dsw vss sky130_fd_pr__res_high_po w=0.35 l=120 ; 120 kOhm for the 0.6 ratio

* voltage-to-current converter
xnt vd vtune st vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; lvt keeps it on at 0.5 V, long for low flicker noise
xrt st vss vss sky130_fd_pr__res_high_po w=0.35 l=17 ; sets the tuning share of the ring current
xnf vd vfix sf vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; same type as xnt so offsets track
xrf sf vss vss sky130_fd_pr__res_high_po w=0.35 l=3.8 ; sets the fixed share of the ring current

* header mirror
xpd pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; lvt, low overdrive leaves headroom for the ring
xph vring pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=420 l=0.5 nf=28 ad=60.9 as=65.25 pd=428.1 ps=458.7 ; 14 times the diode
xdec vring vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; holds the ring supply over a cycle

* ring
xst1 b3 a3 outp outn vring vss vco_stage
xst2 outp outn a2 b2 vring vss vco_stage
xst3 a2 b2 a3 b3 vring vss vco_stage

* band bank on every ring node
xbank_outp outp band0 band1 band2 band3 vss vco_bank
xbank_a2 a2 band0 band1 band2 band3 vss vco_bank
xbank_a3 a3 band0 band1 band2 band3 vss vco_bank
xbank_outn outn band0 band1 band2 band3 vss vco_bank
xbank_b2 b2 band0 band1 band2 band3 vss vco_bank
xbank_b3 b3 band0 band1 band2 band3 vss vco_bank

* estimated wire loads
cw_enb enb vss 1f
cw_vfix vfix vss 2f
cw_dsw dsw vss 1f
cw_vd vd vss 2f
cw_st st vss 2f
cw_sf sf vss 2f
cw_pd pd vss 5f
cw_vring vring vss 20f
cw_outp outp vss 5f
cw_a2 a2 vss 5f
cw_a3 a3 vss 5f
cw_outn outn vss 5f
cw_b2 b2 vss 5f
cw_b3 b3 vss 5f
.ends vco
