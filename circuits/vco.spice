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

.subckt vco vtune ib_vco en settle band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 outp outn vdd vss

* enable
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static, minimum size
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, minimum size
xoff_tune pdt en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; shuts the tuning mirror, only fights leakage
xoff_fixed pfd en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; shuts the fixed mirror, and the header gate through xbypass, which is on while en is low
xoff_ref d1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the follower off, or the loop could hold itself on
xne pdt en vd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; opens the converter, well under 0.1 V drop when on

* bias input and its copy
xmb ib_vco ib_vco vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode load expected by the bias block
xmbm pb ib_vco vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1:1 copy
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; lvt and long, the copy runs at 0.2 V
xpbm d1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; feeds xm1, d1 sits at two vgs

* fixed reference, vgs of xm1 across xrr
xm1 d1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; near weak inversion, its falling vgs offsets the rising tuning current and widens the span when hot
xm2 pr d1 g1 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; follower closing the loop, lvt for headroom on d1
xrr g1 vss vss sky130_fd_pr__res_high_po w=0.35 l=30 ; about 30 kOhm
xcd d1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; dominant pole of the reference loop, also its noise filter
xprc pr vcasf prx vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=8 ad=18.56 as=20.88 pd=132.64 ps=148.8 ; with xprmc holds both drains at the same voltage whatever the supply
xpr prx pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; reference diode
xprm nrx pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 1:1 into the DAC diode
xprmc nr vcasf nrx vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=8 ad=18.56 as=20.88 pd=132.64 ps=148.8 ; cascode of the copy, as wide for its current as the ring cascode
xnd nr nr vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=80 ad=11.745 as=11.745 pd=161.16 ps=161.16 ; 80 unit fingers of 1 um, so one unit is 0.25 uA

* fine DAC, 336 fixed units plus the code
xdac_base dsum nr vss vss sky130_fd_pr__nfet_01v8 w=336 l=2 nf=336 ad=48.87 as=48.87 pd=673.2 ps=673.2 ; 336 units, so code 64 is 400 units and the reach is 16 % of the fixed share
xdac0 dac0 nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 ; 1 unit, and every unit is one 1 um finger, because 0.5 um units gave the top bit five times its share of a step
xdac1 dac1 nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.435 as=0.435 pd=5.16 ps=5.16 ; 2 units
xdac2 dac2 nr vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=0.725 as=0.725 pd=9.16 ps=9.16 ; 4 units
xdac3 dac3 nr vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=1.305 as=1.305 pd=17.16 ps=17.16 ; 8 units
xdac4 dac4 nr vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=16 ad=2.465 as=2.465 pd=33.16 ps=33.16 ; 16 units
xdac5 dac5 nr vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=32 ad=4.785 as=4.785 pd=65.16 ps=65.16 ; 32 units
xdac6 dac6 nr vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=64 ad=9.425 as=9.425 pd=129.2 ps=129.2 ; 64 units
xsw0 dsum fine0 dac0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switches only carry the branch current
xsw1 dsum fine1 dac1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xsw2 dsum fine2 dac2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xsw3 dsum fine3 dac3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xsw4 dsum fine4 dac4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice minimum for 4 uA
xsw5 dsum fine5 dac5 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.68 ps=3.68 ; scaled with the branch
xsw6 dsum fine6 dac6 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.06 ps=7.06 ; scaled with the branch

* DAC cascode
xdc pfd d1 dsum vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; cascode on d1, which sits at two vgs whatever the supply

* fixed mirror behind its filter
xpfc pfd vcasf pfx vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=1 nf=32 ad=69.6 as=71.775 pd=494.88 ps=509.91 ; copies the header's drain voltage onto xpfd, whose ratio drifted 35 % with temperature without it
xpfd pfx pfd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=1 nf=32 ad=69.6 as=71.775 pd=494.88 ps=509.91 ; same density as the header, 1:9
xrflt pfd pfg vss sky130_fd_pr__res_high_po w=0.35 l=1500 ; about 1.5 MOhm, so its own thermal noise falls off above 2.5 kHz, where the loop still suppresses it; at 60 kOhm it set 24 ps of jitter
xcflt pfg vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 ; with the header gates about 45 pF, referred to vdd so the gate follows supply steps

* filter bypass for the first 1.4 us after en rises and while settle is high
* The filters alone would take about 120 us to bring the frequency within 1 %, far longer than the wait before band search.
xrdel en den vss sky130_fd_pr__res_high_po w=0.35 l=400 ; about 400 kOhm
xcdel den vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; about 5 pF, 2 us with xrdel
xdin_p denb den vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
xdin_n denb den vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
xdor_pa dor denb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; nor of the timer and settle, series pair
xdor_pb dsw settle dor vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair
xdor_na dsw denb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xdor_nb dsw settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xbypass pfd dsw pfg pfd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; well on pfd, so no junction leaks from vdd into pfg, where 10 nA would shift the header gate by 6 mV; 2 um because at 0.42 um a restart's fine step took 1 us to settle within 0.5 %
xphf_a ncas pfg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=540 l=1 nf=36 ad=78.3 as=80.475 pd=550.44 ps=565.47 ; eighth of the fixed header, 9 times xpfd in all, long against drain-voltage pull and wide to saturate near 0.15 V, split because the model bins stop below 1000 um
xphf_b ncas pfg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=540 l=1 nf=36 ad=78.3 as=80.475 pd=550.44 ps=565.47 ; eighth of the fixed header
xphf_c ncas pfg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=540 l=1 nf=36 ad=78.3 as=80.475 pd=550.44 ps=565.47 ; eighth of the fixed header
xphf_d ncas pfg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=540 l=1 nf=36 ad=78.3 as=80.475 pd=550.44 ps=565.47 ; eighth of the fixed header
xphf_e ncas pfg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=540 l=1 nf=36 ad=78.3 as=80.475 pd=550.44 ps=565.47 ; eighth of the fixed header
xphf_f ncas pfg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=540 l=1 nf=36 ad=78.3 as=80.475 pd=550.44 ps=565.47 ; eighth of the fixed header
xphf_g ncas pfg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=540 l=1 nf=36 ad=78.3 as=80.475 pd=550.44 ps=565.47 ; eighth of the fixed header
xphf_h ncas pfg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=540 l=1 nf=36 ad=78.3 as=80.475 pd=550.44 ps=565.47 ; eighth of the fixed header

* voltage-to-current converter for vtune
xnt vd vtune st vss sky130_fd_pr__nfet_01v8_lvt w=256 l=1 nf=16 ad=37.12 as=39.44 pd=264.64 ps=280.32 ; lvt keeps it on at 0.5 V, wide to stay near strong inversion there, long for low flicker noise
xrt st vss vss sky130_fd_pr__res_high_po w=0.35 l=19 ; sets the tuning share of the ring current
xpdtc pdt vcasf ptx vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=4 ad=11.6 as=13.775 pd=85.8 ps=101.16 ; copies the header's drain voltage onto xpdt
xpdt ptx pdt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=8 ad=17.4 as=19.575 pd=124.64 ps=139.68 ; lvt at low overdrive
xpht_a ncas pdt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=840 l=0.5 nf=56 ad=121.8 as=124.03 pd=856.2 ps=871.51 ; with xpht_b 14 times the diode, wide so it saturates near 0.12 V
xpht_b ncas pdt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=840 l=0.5 nf=56 ad=121.8 as=124.03 pd=856.2 ps=871.51 ; half of the tuning header

* cascode into the ring supply
xncb vcas ib_vco vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; about 40 uA from the bias input, since a bias from nr would hold the reference off at start-up, and 5 uA took 6 us to pull vcasf down from vdd
xpcb vcas vcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22 l=1 nf=2 ad=3.19 as=6.38 pd=23.58 ps=46.58 ; sets about 0.18 V across the headers, 22 um rather than 16 because the narrow 2 um diode it replaces ran at a lower vgs
xrcas vcas vcasf vss sky130_fd_pr__res_high_po w=0.35 l=1000 ; about 1 MOhm, with xccas and the cascode gates a corner near 3 kHz against the noise of xpcb and xncb
xcbypass vcas dsw vcasf vcas sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same timing as xbypass, well on vcas for the same leakage reason
xccas vcasf vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; about 5 pF to vdd, so vcasf still follows supply steps
xpc_a vring vcasf ncas vdd sky130_fd_pr__pfet_01v8_lvt w=720 l=1 nf=48 ad=104.4 as=106.6 pd=734.4 ps=749.6 ; eighth of the cascode, long because drain-induced barrier lowering at 0.35 um doubled the supply pushing
xpc_b vring vcasf ncas vdd sky130_fd_pr__pfet_01v8_lvt w=720 l=1 nf=48 ad=104.4 as=106.6 pd=734.4 ps=749.6 ; eighth of the cascode
xpc_c vring vcasf ncas vdd sky130_fd_pr__pfet_01v8_lvt w=720 l=1 nf=48 ad=104.4 as=106.6 pd=734.4 ps=749.6 ; eighth of the cascode
xpc_d vring vcasf ncas vdd sky130_fd_pr__pfet_01v8_lvt w=720 l=1 nf=48 ad=104.4 as=106.6 pd=734.4 ps=749.6 ; eighth of the cascode
xpc_e vring vcasf ncas vdd sky130_fd_pr__pfet_01v8_lvt w=720 l=1 nf=48 ad=104.4 as=106.6 pd=734.4 ps=749.6 ; eighth of the cascode
xpc_f vring vcasf ncas vdd sky130_fd_pr__pfet_01v8_lvt w=720 l=1 nf=48 ad=104.4 as=106.6 pd=734.4 ps=749.6 ; eighth of the cascode
xpc_g vring vcasf ncas vdd sky130_fd_pr__pfet_01v8_lvt w=720 l=1 nf=48 ad=104.4 as=106.6 pd=734.4 ps=749.6 ; eighth of the cascode
xpc_h vring vcasf ncas vdd sky130_fd_pr__pfet_01v8_lvt w=720 l=1 nf=48 ad=104.4 as=106.6 pd=734.4 ps=749.6 ; eighth of the cascode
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
.ends vco
