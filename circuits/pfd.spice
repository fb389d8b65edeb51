* Phase-frequency detector

* Inverter
.subckt pfd_inv a y vdd vss wn=0.42 wp=0.84
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; sized per instance
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; sized per instance
.ends pfd_inv

* Resettable edge catcher, output low after a rising clock edge
.subckt pfd_half clk rst hold yb q vdd vss
* Precharge, opened by clock low and closed by reset or hold
xp1 x1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.14 as=0.24 pd=1.2 ps=2.26 ; precharge only needs the low half period
xp2 x2 rst x1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.14 as=0.14 pd=1.2 ps=1.2 ; series with the precharge
xp3 x hold x2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.14 pd=2.26 ps=1.2 ; series with the precharge
xn1 x rst vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; reset pull-down, wide so the loop's gate delay is short
xn2 x hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static hold, minimum
* Evaluate on the rising clock edge
xp4 yb x vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; reset pull-up, wide so the loop's gate delay is short
xn3 yb clk m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3 ; clock to output, two in series
xn4 m x vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58 ; clock to output, two in series
* Weak keepers, so yb never floats between edges
xp5 yb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, loses to the clock stack
xn5 yb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, loses to the reset pull-up
xp6 q yb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; keeper drive only
xn6 q yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; keeper drive only
* estimated wire loads
cw_x1 x1 vss 0.2f
cw_x2 x2 vss 0.2f
cw_x x vss 1f
cw_m m vss 0.2f
cw_q q vss 0.5f
.ends pfd_half

* Complementary outputs with matched delay
* The direct phase takes two inverters and the inverted phase an always-on
* pass gate and one inverter, so both edges leave together.
.subckt pfd_split a same inv vdd vss wn=1 wp=1 win=1 wip=1
xa a ab vdd vss pfd_inv wn=0.42 wp=0.84 ; light load on the catcher output
xs ab same vdd vss pfd_inv wn={wn} wp={wp} ; sized per instance
xtn a vdd at vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; delay of one inverter
xtp a vss at vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; delay of one inverter
xi at inv vdd vss pfd_inv wn={win} wp={wip} ; sized per instance
* estimated wire loads
cw_ab ab vss 0.5f
cw_at at vss 0.5f
.ends pfd_split

.subckt pfd ref fb hold up upb dn dnb vdd vss

* Square the input edges
xir1 ref refb vdd vss pfd_inv wn=0.42 wp=0.84 ; light load on the reference
xir2 refb clk_ref vdd vss pfd_inv wn=0.84 wp=1.68 ; drives two catcher gates
xif1 fb fbb vdd vss pfd_inv wn=0.42 wp=0.84 ; light load on the divider
xif2 fbb clk_fb vdd vss pfd_inv wn=0.84 wp=1.68 ; drives two catcher gates

* Edge catchers
xhup clk_ref rst hold ybup qup vdd vss pfd_half ; sized inside
xhdn clk_fb rst hold ybdn qdn vdd vss pfd_half ; sized inside

* Reset delay
* The loop holds three gates and this RC. The RC spreads less than the gates over process and
* supply, because the pfet capacitance leaves inversion earlier at a slow corner or low supply,
* so the gates are wide and the RC carries most of the delay. The resistor is res_xhigh_po,
* whose falling temperature coefficient offsets the pfet capacitance, which grows when hot.
xboth ybup ybdn rstn vdd vss pfd_nor2 ; sized inside
xrdel rstn rst vss sky130_fd_pr__res_xhigh_po w=0.35 l=0.96 ; about 7 kOhm, length centres the delay between ss at 125 C and ff at -40 C
xcdel vdd rst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; reset capacitance, in inversion below about 0.8 V

* Output phases
* The down phases get a stronger pull-up so the nfet switch pair crosses
* above mid-supply, and the up phases cross below it for the pfet pair. This
* shortens the time both switches of a pair are off.
xsup ybup upb up vdd vss pfd_split wn=1.26 wp=1.26 win=1.26 wip=1.26 ; drives a pfet switch, the window input and wiring
xsdn ybdn dnb dn vdd vss pfd_split wn=0.84 wp=2.52 win=0.84 wip=2.52 ; drives an nfet switch, the window input and wiring

* estimated wire loads
cw_refb refb vss 1f
cw_clk_ref clk_ref vss 2f
cw_fbb fbb vss 1f
cw_clk_fb clk_fb vss 2f
cw_ybup ybup vss 1.5f
cw_ybdn ybdn vss 1.5f
cw_qup qup vss 0.5f
cw_qdn qdn vss 0.5f
cw_rstn rstn vss 1f
cw_rst rst vss 2f
cw_up up vss 3f
cw_upb upb vss 2f
cw_dn dn vss 3f
cw_dnb dnb vss 2f
.ends pfd

* Two-input NOR
.subckt pfd_nor2 a b y vdd vss
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.75 as=1.45 pd=5.3 ps=10.58 ; two in series, wide so the loop's gate delay is short
xpb y b m vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=0.75 pd=10.58 ps=5.3 ; two in series, wide so the loop's gate delay is short
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; release edge only
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; release edge only
* estimated wire loads
cw_m m vss 0.2f
.ends pfd_nor2
