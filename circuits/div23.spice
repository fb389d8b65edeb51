* Divide-by-2/3 cell

.subckt div23 clk modin p parked fo modout vdd vss
* toggle: q1 next = not q1 and not q2
x1n10 a1 qb1 s11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3 ; 2-high stack, sized for the evaluate edge
x1n11 s11 qb2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26 ; 2-high stack, sized for the evaluate edge
x1p10 x1 qb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26 ; input pull-up, parallel
x1p11 x1 qb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26 ; input pull-up, parallel
x1pc1 a1 clk x1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=0.3 ; clocked pull-up in series, wider
x1pc2 b1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge
x1n2a b1 a1 y1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3 ; evaluate
x1nc2 y1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26 ; evaluate foot
x1p3 qb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; output pull-up, drives the next stack
x1nc3 qb1 clk z1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3 ; output clocked pull-down
x1n3 z1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26 ; output pull-down

* swallow: q2 next = q1 and modout and p
x2n10 a2 fo s21 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3 ; 3-high stack, sized for the evaluate edge
x2n11 s21 modout s22 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.126 pd=0.3 ps=0.3 ; 3-high stack, sized for the evaluate edge
x2n12 s22 p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26 ; 3-high stack, sized for the evaluate edge
x2p10 x2 fo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26 ; input pull-up, parallel
x2p11 x2 modout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26 ; input pull-up, parallel
x2p12 x2 p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26 ; input pull-up, parallel
x2pc1 a2 clk x2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=0.3 ; clocked pull-up in series, wider
x2pc2 b2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge
x2n2a b2 a2 y2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3 ; evaluate
x2nc2 y2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26 ; evaluate foot
x2p3 qb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; output pull-up, drives the next stack
x2nc3 qb2 clk z2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3 ; output clocked pull-down
x2n3 z2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26 ; output pull-down

* end of cycle: modout next = modin and not q1 and not q2
x3n10 a3 modin s31 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3 ; 3-high stack, sized for the evaluate edge
x3n11 s31 qb1 s32 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.126 pd=0.3 ps=0.3 ; 3-high stack, sized for the evaluate edge
x3n12 s32 qb2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26 ; 3-high stack, sized for the evaluate edge
x3p10 x3 modin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26 ; input pull-up, parallel
x3p11 x3 qb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26 ; input pull-up, parallel
x3p12 x3 qb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26 ; input pull-up, parallel
x3pc1 a3 clk x3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=0.3 ; clocked pull-up in series, wider
x3pc2 b3 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge
x3n2a b3 a3 y3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3 ; evaluate
x3nc2 y3 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26 ; evaluate foot
x3p3 qb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; output pull-up, drives the next stack
x3nc3 qb3 clk z3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3 ; output clocked pull-down
x3n3 z3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26 ; output pull-down

* outputs
xifon fo qb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives the next cell clock
xifop fo qb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives the next cell clock
ximon modout qb3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; drives the previous cell and the divider logic
ximop modout qb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; drives the previous cell and the divider logic

* low-side keepers
* A node held low by charge alone leaks up within about 30 ns at ff and 125 C, and the realign park
* stops the clock for up to 30 ns. The keepers of the a nodes act only while parked, because at
* speed they pull against the evaluating stage and the chain miscounts at 1.6 GHz at ss.
x1ka a1 b1 kc vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.063 pd=1.42 ps=0.3 ; holds a1 low while parked with clk high
x2ka a2 b2 kc vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.063 pd=1.42 ps=0.3 ; holds a2 low while parked with clk high
x3ka a3 b3 kc vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.063 pd=1.42 ps=0.3 ; holds a3 low while parked with clk high
xkclk kc clk kp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=0.3 ps=0.3 ; shared keeper foot
xkpark kp parked vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 ; shared keeper foot
x1kq qb1 fo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds qb1 low while clk is low
x2in q2 qb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper drive only
x2ip q2 qb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper drive only
x2kq qb2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds qb2 low while clk is low
x3kq qb3 modout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds qb3 low while clk is low

* estimated wire loads
cw_a1 a1 vss 1.5f
cw_a2 a2 vss 1.5f
cw_a3 a3 vss 1.5f
cw_b1 b1 vss 1.5f
cw_b2 b2 vss 1.5f
cw_b3 b3 vss 1.5f
cw_qb1 qb1 vss 1.5f
cw_qb2 qb2 vss 1.5f
cw_qb3 qb3 vss 1.5f
cw_s11 s11 vss 0.5f
cw_s21 s21 vss 0.5f
cw_s22 s22 vss 0.5f
cw_s31 s31 vss 0.5f
cw_s32 s32 vss 0.5f
cw_x1 x1 vss 0.5f
cw_x2 x2 vss 0.5f
cw_x3 x3 vss 0.5f
cw_y1 y1 vss 0.5f
cw_y2 y2 vss 0.5f
cw_y3 y3 vss 0.5f
cw_z1 z1 vss 0.5f
cw_z2 z2 vss 0.5f
cw_z3 z3 vss 0.5f
cw_fo fo vss 2f
cw_kc kc vss 0.5f
cw_kp kp vss 0.3f
cw_q2 q2 vss 0.5f
cw_modout modout vss 2f
.ends div23
