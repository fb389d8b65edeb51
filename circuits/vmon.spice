* Control voltage monitor
.subckt vmon vctrl en vlow vhigh vdd vss

* invert the enable
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, static input
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet

* bias current, about 0.5 uA from vdd less one nfet threshold
xbsw nbr enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off with en low
xrbias nbr nbias vss sky130_fd_pr__res_xhigh_po w=0.35 l=340 ; 2.5 MOhm sets the bias, accuracy not needed
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror diode, long for matching
xnboff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds the nfet mirrors off with en low
xnpb pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; feeds the pfet mirror
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pfet mirror diode
xpboff pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds the pfet mirrors off with en low

* threshold ladder, taps at 0.645, 0.655, 1.045 and 1.055 V at 1.8 V
* The taps are fractions of vdd because the pump and the force taps scale with vdd too.
* Each pair of taps is 1/180 of vdd apart and sets the hysteresis.
xlhead ltop enb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 300 Ohm, 0.02 % of the ladder
xrtop ltop thp vss sky130_fd_pr__res_xhigh_po w=1.41 l=504.3 ; 745 kOhm, wide for matching
xrhh thp thm vss sky130_fd_pr__res_xhigh_po w=1.41 l=6.74 ; 10 kOhm, high hysteresis step
xrmid thm tlp vss sky130_fd_pr__res_xhigh_po w=1.41 l=264.0 ; 390 kOhm
xrhl tlp tlm vss sky130_fd_pr__res_xhigh_po w=1.41 l=6.74 ; 10 kOhm, low hysteresis step
xrbot tlm vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=436.6 ; 645 kOhm

* low comparator, pfet pair since its inputs sit near 0.62 V at 1.71 V
* vctrl drives the diode side, so its drain barely moves on a transition.
xlsel1n tlp lout lref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; upper tap while vlow is high
xlsel1p tlp loutb lref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; upper tap while vlow is high
xlsel2n tlm loutb lref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; lower tap while vlow is low
xlsel2p tlm lout lref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; lower tap while vlow is low
* The MIM holds lref while its switches change over, because their charge alone dips lref by
* 8 mV at ss and -40 C and undoes the hysteresis.
xclref lref vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; about 100 fF, settles through the ladder in about 40 ns
xltail ltail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tail, one bias unit
xltoff ltail enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds the pair off with en low, so no node under vctrl floats
xlin1a ld1 vctrl ltail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input pair, two units a side for offset
xlin1b ld1 vctrl ltail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input pair, second unit
xlin2a ld2 lref ltail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input pair
xlin2b ld2 lref ltail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input pair, second unit
xldoff ld1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds the drain under vctrl with en low
xlld1 ld1 ld1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror load, long so its offset counts less
xlld2 ld2 ld1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror load
* Equal keep-alive currents hold the diode near its operating point while vctrl is far off,
* so the drain under vctrl does not drift for microseconds after en rises.
xlka1 ld1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; keep-alive, a quarter unit
xlka2 ld2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; keep-alive, matches xlka1
xlcs lo2 ld2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; second stage, the mirror's W/L so it trips near the first stage's balance
xlsrc lo2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; second stage load, one bias unit
xloff lo2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; vlow low with en low
xli1n loutb lo2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; squares up the slow second stage
xli1p loutb lo2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; squares up the slow second stage
xli2n lout loutb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; tap select and output
xli2p lout loutb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet
xli3n vlowb lout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; output buffer
xli3p vlowb lout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet
xli4n vlow vlowb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; drives the synchroniser
xli4p vlow vlowb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet

* high comparator, nfet pair since its inputs reach 1.1 V at 1.89 V
xhsel1n thm hout href vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; lower tap while vhigh is high
xhsel1p thm houtb href vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; lower tap while vhigh is high
xhsel2n thp houtb href vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; upper tap while vhigh is low
xhsel2p thp hout href vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; upper tap while vhigh is low
xchref href vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; about 100 fF, as on lref
xhtail htail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tail, one bias unit
xhtoff htail en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds the pair off with en low, so no node under vctrl floats
xhin1a hd1 vctrl htail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input pair, two units a side for offset
xhin1b hd1 vctrl htail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input pair, second unit
xhin2a hd2 href htail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input pair
xhin2b hd2 href htail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input pair, second unit
xhdoff hd1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds the drain under vctrl with en low
xhld1 hd1 hd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror load, long so its offset counts less, low threshold for headroom at 1.71 V and -40 C
xhld2 hd2 hd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror load
xhka1 hd1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; keep-alive, a quarter unit
xhka2 hd2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; keep-alive, matches xhka1
xhcs ho2 hd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; second stage, the mirror's W/L so it trips near the first stage's balance
xhsnk ho2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; second stage load, one bias unit
xhoff ho2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; vhigh low with en low
xhi1n hout ho2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; squares up the slow second stage
xhi1p hout ho2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; squares up the slow second stage
xhi2n houtb hout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; tap select
xhi2p houtb hout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet
xhi3n vhigh houtb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; drives the synchroniser
xhi3p vhigh houtb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet

* estimated wire loads
cw_enb enb vss 1f
cw_nbr nbr vss 1f
cw_nbias nbias vss 2f
cw_pbias pbias vss 2f
cw_ltop ltop vss 1f
cw_thp thp vss 1f
cw_thm thm vss 1f
cw_tlp tlp vss 1f
cw_tlm tlm vss 1f
cw_lref lref vss 8f
cw_ltail ltail vss 1f
cw_ld1 ld1 vss 1f
cw_ld2 ld2 vss 1f
cw_lo2 lo2 vss 1f
cw_loutb loutb vss 1f
cw_lout lout vss 1.5f
cw_vlowb vlowb vss 0.5f
cw_href href vss 8f
cw_htail htail vss 1f
cw_hd1 hd1 vss 1f
cw_hd2 hd2 vss 1f
cw_ho2 ho2 vss 1f
cw_hout hout vss 1.5f
cw_houtb houtb vss 1.5f
.ends vmon
