* Window detector
.subckt window up dn late_clr wd0 wd1 iwd_ref ib_wd late vdd vss

* invert the inputs
xinu upb up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter, light load on the PFD outputs
xipu upb up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet for equal edges
xind dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter, light load on the PFD outputs
xipd dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet for equal edges

* detect one input high alone (xb = up xnor dn)
xnx1 xb up nx1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.0 ; two in series, so twice the inverter nfet
xnx2 nx1 dnb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.0 ps=2.26 ; two in series
xnx3 xb upb nx2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.0 ; two in series
xnx4 nx2 dn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.0 ps=2.26 ; two in series
xpx1 px1 up vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.24 as=0.49 pd=2.0 ps=3.94 ; two in series, pfet mobility
xpx2 px1 dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.24 as=0.49 pd=2.0 ps=3.94 ; two in series, pfet mobility
xpx3 xb upb px1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.24 pd=3.94 ps=2.0 ; two in series, pfet mobility
xpx4 xb dn px1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.24 pd=3.94 ps=2.0 ; two in series, pfet mobility
xnxi x xb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the steering switch and the reset pfet
xpxi x xb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet for equal edges

* decode the bound code into 12, 6, 4 or 3 ramp units
xnd1 ena wd1 nd1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.7 ; minimum gate, static input
xnd2 nd1 wd0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.7 ps=1.42 ; minimum gate, static input
xpd1 ena wd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum gate, static input
xpd2 ena wd0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum gate, static input
xnd3 enb wd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum gate, static input
xpd3 enb wd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum gate, static input
xnd4 end wd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum gate, static input
xnd5 end wd0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum gate, static input
xpd4 pd4 wd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.7 ; minimum gate, static input
xpd5 end wd0 pd4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.7 ; minimum gate, static input

* mirror the V/R reference in 5 uA units
* Every unit is the same W=2 L=2 device because the kit shifts the corner threshold with W
* and ignores mult for the current, so a wider device would not track the diode.
xmref1 iwd_ref iwd_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode, long for matching and low output conductance
xmref2 iwd_ref iwd_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode, second unit
xmu3a du3 iwd_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; always on, 3 units
xmu3b du3 iwd_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; always on, 3 units
xmu3c du3 iwd_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; always on, 3 units
xmu1a du1 iwd_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; codes 0 to 2, 1 unit
xmu2a du2 iwd_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; codes 0 and 1, 2 units
xmu2b du2 iwd_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; codes 0 and 1, 2 units
xmu6a du6 iwd_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; code 0, 6 units
xmu6b du6 iwd_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; code 0, 6 units
xmu6c du6 iwd_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; code 0, 6 units
xmu6d du6 iwd_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; code 0, 6 units
xmu6e du6 iwd_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; code 0, 6 units
xmu6f du6 iwd_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; code 0, 6 units
xsw3 sink vdd du3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; always on, matches the drop of the code switches
xsw1 sink ena du1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; code switch, drop of a few mV
xsw2 sink enb du2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; code switch, drop of a few mV
xsw6 sink end du6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; code switch, drop of a few mV at 30 uA

* steer the current into the ramp or into vdd
xsteer ramp x sink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; carries up to 60 uA with a small drop
xdump vdd xb sink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror of the ramp switch, keeps the sink node still between pulses
xreset ramp x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; resets 200 fF from ground in about 1 ns

* integrate on the ramp capacitor
* The gate-oxide part is placed beside the MIM because the oxide capacitance moves by 2 % over
* the corners against 11 % for the MIM, and R C alone spreads wider than the bound allows.
xcmim ramp vss sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 ; MIM part of the ramp, bottom plate (c1) on vss
xcmos vss ramp vss vss sky130_fd_pr__nfet_01v8 w=4 l=3.45 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gate-oxide part, inverted over the whole ramp (1.08 to 1.8 V)

* set the threshold at 0.6 vdd
xrt1 vdd rt1 vss sky130_fd_pr__res_high_po w=0.35 l=50 ; 50 kOhm unit, the divider draws 7 uA
xrt2 rt1 vth vss sky130_fd_pr__res_high_po w=0.35 l=50 ; same unit
xrb1 vth rb1 vss sky130_fd_pr__res_high_po w=0.35 l=50 ; same unit
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=50 ; same unit
xrb3 rb2 vss vss sky130_fd_pr__res_high_po w=0.35 l=50 ; same unit
xcvth vss vth vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds vth against kickback from the comparator input

* compare ramp and threshold
xmbias ib_wd ib_wd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode for the 10 uA constant-gm bias
xmtail tail ib_wd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; tail of 20 uA
xmin1 d1 ramp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input pair, wide for gm at 10 uA a side
xmin2 d2 vth tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input pair
xmld1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode load, low threshold for headroom at 1.71 V, limits the swing for speed
xmld2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode load
* The loads carry 5 uA each even with the pair fully steered, so the off side never has to
* come out of cut-off when the ramp reaches the threshold.
xmka1 d1 ib_wd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 uA keep-alive
xmka2 d2 ib_wd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 uA keep-alive

* convert to single-ended and square up
xmo1 n5 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the diode load, about 20 uA a side
xmo2 o2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the diode load
xmo3 n5 n5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror diode
xmo4 o2 n5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror output, pulls o2 low while the ramp is above vth
xnf1 fireb o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; squares up the second stage
xpf1 fireb o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; same threshold as the nfet
xnf2 fire fireb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; drives the latch set input
xpf2 fire fireb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet for equal edges

* hold late until late_clr, set dominant (qn = not (fire or (late and not late_clr)))
xnc clrb late_clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter
xpc clrb late_clr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet
xnl1 qn fire vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; set wins over the hold path
xnl2 qn late nl2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.7 ; hold path, two in series
xnl3 nl2 clrb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.7 ps=1.42 ; hold path
xpl1 pl1 fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; in series with the clear pair
xpl2 qn late pl1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.0 ; clear or hold low
xpl3 qn clrb pl1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.0 ; clear or hold low
xnq late qn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; output, drives the synchroniser and the hold path
xpq late qn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; twice the nfet

* estimated wire loads
cw_upb upb vss 1f
cw_dnb dnb vss 1f
cw_nx1 nx1 vss 0.5f
cw_nx2 nx2 vss 0.5f
cw_px1 px1 vss 0.5f
cw_xb xb vss 2f
cw_x x vss 2f
cw_nd1 nd1 vss 0.5f
cw_pd4 pd4 vss 0.5f
cw_ena ena vss 1f
cw_enb enb vss 1f
cw_end end vss 1f
cw_du3 du3 vss 1f
cw_du1 du1 vss 1f
cw_du2 du2 vss 1f
cw_du6 du6 vss 1f
cw_sink sink vss 3f
cw_ramp ramp vss 3f
cw_rt1 rt1 vss 1f
cw_rb1 rb1 vss 1f
cw_rb2 rb2 vss 1f
cw_vth vth vss 2f
cw_tail tail vss 1f
cw_d1 d1 vss 1f
cw_d2 d2 vss 1f
cw_n5 n5 vss 1f
cw_o2 o2 vss 1f
cw_fireb fireb vss 1f
cw_fire fire vss 1.5f
cw_clrb clrb vss 1f
cw_qn qn vss 1.5f
cw_nl2 nl2 vss 0.5f
cw_pl1 pl1 vss 0.5f
.ends window
