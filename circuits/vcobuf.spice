* Ring output buffer

.subckt vcobuf inp inn clk_div clk_out vdd vss

* ac coupling
xcp inp gp sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 20 fF, bottom plate on the buffer side
xcn inn gn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 20 fF, bottom plate on the buffer side

* self-biased inverters
xsp_p ap gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small load on the ring
xsp_n ap gp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small load on the ring
xsn_p an gn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small load on the ring
xsn_n an gn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small load on the ring
xrp gp ap vss sky130_fd_pr__res_high_po w=0.35 l=30 ; feedback bias, coupling corner near 200 MHz
xrn gn an vss sky130_fd_pr__res_high_po w=0.35 l=30 ; feedback bias, coupling corner near 200 MHz

* cross-coupled pair aligns the two phases
xlp_p an ap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, pulls edges together
xlp_n an ap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, pulls edges together
xln_p ap an vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, pulls edges together
xln_n ap an vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, pulls edges together

* output chain
xo0p o1 ap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; taper of three toward 200 fF
xo0n o1 ap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; taper of three toward 200 fF
xo1p o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; taper of three toward 200 fF
xo1n o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; taper of three toward 200 fF
xo2p clk_out o2 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; taper of three toward 200 fF
xo2n clk_out o2 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; taper of three toward 200 fF

* divider chain
xd0p d1 an vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the divider input and its wire
xd0n d1 an vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the divider input and its wire
xd1p clk_div d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the divider input and its wire
xd1n clk_div d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the divider input and its wire

* estimated wire loads (coupling-cap bottom plates at 15 %)
cw_gp gp vss 4.98f
cw_gn gn vss 4.98f
cw_ap ap vss 2.00f
cw_an an vss 2.00f
cw_o1 o1 vss 2.00f
cw_o2 o2 vss 3.00f
cw_d1 d1 vss 2.00f
.ends vcobuf
