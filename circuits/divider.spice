* Programmable divider, 8 to 31

.subckt divider clk ref realign n0 n1 n2 n3 n4 fb vdd vss

* clock gate for realign
* The latch is open only while clk is low, so no gclk pulse is ever cut short.
xickb clk clkb vdd vss divider_inv_clk
xlgate en clk clkb enlb vdd vss divider_gate_latch
xggate clkb enlb gclk vdd vss divider_nor2_clk

* 2/3 cell chain
xcell0 gclk mod1 pb0 enlb fo0 mod0 vdd vss div23
xcell1 fo0 mod2 pb1 enlb fo1 mod1 vdd vss div23
xcell2 fo1 modin2 pb2 enlb fo2 mod2 vdd vss div23
xcell3 clk3 vdd pb3 enlb fo3 mod3 vdd vss div23

* range extension
* With n4 low, cell 3 also clocks on mod0, twice a cycle, so it starts every 4-cell cycle in the same state.
xnmodin2 mod3 c4b modin2b vdd vss divider_nor2
ximodin2 modin2b modin2 vdd vss divider_inv
xifo2 fo2 fo2b vdd vss divider_inv
xnclk3a mod0 pb4b clk3a vdd vss divider_nand2
xnclk3 fo2b clk3a clk3 vdd vss divider_nand2
xnp3 pb3r pb4 pb3b vdd vss divider_nand2
xip3 pb3b pb3 vdd vss divider_inv

* output latch, set at the end of the cycle and cleared six clocks before it
xnset mod0 fbq fbqb vdd vss divider_nor2
xnclr mod2 fbqb fbq vdd vss divider_nor2
xifb fbqb fb vdd vss divider_inv_out
xifbn fb fbn vdd vss divider_inv

* capture the ratio when fb falls, away from the reference edge
xrega0 n0 fbn na0b vdd vss divider_reg
xrega1 n1 fbn na1b vdd vss divider_reg
xrega2 n2 fbn na2b vdd vss divider_reg
xrega3 n3 fbn na3b vdd vss divider_reg
xrega4 n4 fbn na4b vdd vss divider_reg

* load the cells when mod0 falls, after cell 0 has read its bit
ximod0 mod0 mod0b vdd vss divider_inv
xregb0 na0b mod0b pb0 vdd vss divider_reg
xregb1 na1b mod0b pb1 vdd vss divider_reg
xregb2 na2b mod0b pb2 vdd vss divider_reg
xregb3 na3b mod0b pb3r vdd vss divider_reg
xregb4 na4b mod0b pb4 vdd vss divider_reg
xipb4 pb4 pb4b vdd vss divider_inv
* The modin switch of cell 2 takes n4 one load later than the cells, because cell 2 reads it a cycle earlier.
xregc4 pb4 mod0b c4b vdd vss divider_reg

* realign
* Armed on the falling ref edge after realign rises, parked at the cycle end with mod0 high,
* and released on the rising ref edge after the one that sampled realign high.
* These registers are static so that a stopped reference cannot leak them into a park.
xiref ref refb vdd vss divider_inv
xrega realign refb ra rab vdd vss divider_dff
xregg realign ref rg rgb vdd vss divider_dff
xregr rg ref rr rrb vdd vss divider_dff
xnarm ra rg armb vdd vss divider_nor2
xnpark armb rr park vdd vss divider_nor2
xnen mod0 park en vdd vss divider_nand2

* estimated wire loads
cw_armb armb vss 1.5f
cw_c4b c4b vss 1.5f
cw_clk3 clk3 vss 3f
cw_clk3a clk3a vss 1.5f
cw_clkb clkb vss 2f
cw_en en vss 1.5f
cw_enlb enlb vss 1.5f
cw_fbn fbn vss 5f
cw_fbq fbq vss 1.5f
cw_fbqb fbqb vss 1.5f
cw_fo0 fo0 vss 3f
cw_fo1 fo1 vss 3f
cw_fo2 fo2 vss 3f
cw_fo2b fo2b vss 1.5f
cw_fo3 fo3 vss 1.5f
cw_gclk gclk vss 4f
cw_mod0 mod0 vss 4f
cw_mod0b mod0b vss 5f
cw_mod1 mod1 vss 1.5f
cw_mod2 mod2 vss 1.5f
cw_mod3 mod3 vss 1.5f
cw_modin2 modin2 vss 1.5f
cw_modin2b modin2b vss 1.5f
cw_na0b na0b vss 1.5f
cw_na1b na1b vss 1.5f
cw_na2b na2b vss 1.5f
cw_na3b na3b vss 1.5f
cw_na4b na4b vss 1.5f
cw_park park vss 1.5f
cw_pb0 pb0 vss 1.5f
cw_pb1 pb1 vss 1.5f
cw_pb2 pb2 vss 1.5f
cw_pb3 pb3 vss 1.5f
cw_pb3b pb3b vss 1.5f
cw_pb3r pb3r vss 1.5f
cw_pb4 pb4 vss 1.5f
cw_pb4b pb4b vss 1.5f
cw_ra ra vss 1.5f
cw_rab rab vss 1.5f
cw_refb refb vss 1.5f
cw_rg rg vss 1.5f
cw_rgb rgb vss 1.5f
cw_rr rr vss 1.5f
cw_rrb rrb vss 1.5f
.ends divider

.subckt divider_inv a y vdd vss
x1n y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, logic rate
x1p y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, logic rate
.ends divider_inv

.subckt divider_inv_clk a y vdd vss
x1n y a vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; clock phase for the gate latch
x1p y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; clock phase for the gate latch
.ends divider_inv_clk

.subckt divider_inv_out a y vdd vss
x1n y a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; fb drives the detector and lock logic, about 15 fF
x1p y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; fb drives the detector and lock logic, about 15 fF
.ends divider_inv_out

.subckt divider_nand2 a b y vdd vss
x1 y a sn vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.096 pd=1.86 ps=0.3 ; small logic gate, two in series
x2 sn b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.096 as=0.1856 pd=0.3 ps=1.86 ; small logic gate, two in series
x3 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; small logic gate
x4 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; small logic gate
* estimated wire loads
cw_sn sn vss 0.3f
.ends divider_nand2

.subckt divider_nor2 a b y vdd vss
x1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; small logic gate
x2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; small logic gate
x3 y a sp vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=0.3 ; small logic gate, two in series
x4 sp b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=0.3 ps=3.1 ; small logic gate, two in series
* estimated wire loads
cw_sp sp vss 0.3f
.ends divider_nor2

.subckt divider_nor2_clk a b y vdd vss
x1 y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives the clock of cell 0
x2 y b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives the clock of cell 0
x3 y a sp vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=0.756 pd=10.66 ps=0.3 ; drives the clock of cell 0, two in series
x4 sp b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=0.756 as=1.4616 pd=0.3 ps=10.66 ; drives the clock of cell 0, two in series
* estimated wire loads
cw_sp sp vss 0.3f
.ends divider_nor2_clk

.subckt divider_dff d ck q qb vdd vss
* local clock phase
xc1n ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, reference rate
xc1p ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, reference rate
* master, open while ck is low
xt1n m ckb d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum pass gate
xt1p m ck d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum pass gate
xm1n mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xm1p mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum
xm2n mf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
xm2p mf mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
xt2n m ck mf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper pass gate
xt2p m ckb mf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper pass gate
* slave, open while ck is high
xt3n s ck mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum pass gate
xt3p s ckb mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum pass gate
xs1n q s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives one gate load
xs1p q s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives one gate load
xs2n qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper and inverted output
xs2p qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper and inverted output
xt4n s ckb qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper pass gate
xt4p s ck qb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper pass gate
* estimated wire loads
cw_ckb ckb vss 1f
cw_m m vss 1f
cw_mb mb vss 1f
cw_mf mf vss 1f
cw_s s vss 1f
.ends divider_dff

.subckt divider_reg d ck qb vdd vss
xp1 x d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 ; slow data, minimum
xp2 a ck x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3 ; slow data, minimum
xn1 a d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xp3 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; precharge, minimum
xn2 b a y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3 ; minimum
xn3 y ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 ; minimum
xp4 qb b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives one gate or the next register
xn4 qb ck z vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3 ; minimum
xn5 z b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 ; minimum
* The output floats while ck is low, for up to 30 ns in the realign park, so a weak keeper holds it low.
xkn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper drive only
xkp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper drive only
xkq qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
* estimated wire loads
cw_x x vss 0.3f
cw_a a vss 1f
cw_b b vss 1f
cw_y y vss 0.3f
cw_z z vss 0.3f
cw_q q vss 0.3f
.ends divider_reg

.subckt divider_gate_latch d ck ckb qb vdd vss
xt1n l ckb d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pass gate, settles within half a clock
xt1p l ck d vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pass gate, settles within half a clock
xi1n qb l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives the gating nor
xi1p qb l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives the gating nor
xi2n lf qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
xi2p lf qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
xt2n l ck lf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper pass gate
xt2p l ckb lf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper pass gate
* estimated wire loads
cw_l l vss 1f
cw_lf lf vss 0.5f
.ends divider_gate_latch

