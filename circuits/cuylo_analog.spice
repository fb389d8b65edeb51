* Cuylo analog top
.subckt cuylo_analog ref_clk en settle band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ cp0 cp1 cp2 n0 n1 n2 n3 n4 force0 force1 hold realign late_clr wd0 wd1 clk_out fb late vlow vhigh
+ vdd vss

* bias
xbias en ib_vco ib_cp ib_wd icp_ref iwd_ref vdd vss bias

* detector and pump
xpfd ref_clk fb hold up upb dn dnb vdd vss pfd
xcp up upb dn dnb hold cp0 cp1 cp2 icp_ref ib_cp vctrl vdd vss cp
xwindow up dn late_clr wd0 wd1 iwd_ref ib_wd late vdd vss window

* filter
xlpf vctrl vtune force0 force1 vdd vss lpf

* drift monitor
xvmon vctrl en vlow vhigh vdd vss vmon

* oscillator and buffer
xvco vtune ib_vco en settle band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ outp outn vdd vss vco
xvcobuf outp outn clk_div clk_out vdd vss vcobuf

* feedback divider
xdivider clk_div ref_clk realign n0 n1 n2 n3 n4 fb vdd vss divider

* estimated wire loads between blocks (the ring outputs carry theirs inside the oscillator)
cw_ib_vco ib_vco vss 10f
cw_ib_cp ib_cp vss 10f
cw_ib_wd ib_wd vss 10f
cw_icp_ref icp_ref vss 10f
cw_iwd_ref iwd_ref vss 10f
cw_up up vss 4f
cw_upb upb vss 4f
cw_dn dn vss 4f
cw_dnb dnb vss 4f
cw_vctrl vctrl vss 8f
cw_vtune vtune vss 4f
cw_clk_div clk_div vss 8f
cw_fb fb vss 8f
cw_ref_clk ref_clk vss 8f
cw_fine0 fine0 vss 4f
cw_fine1 fine1 vss 4f
cw_fine2 fine2 vss 4f
cw_fine3 fine3 vss 4f
cw_fine4 fine4 vss 4f
cw_fine5 fine5 vss 4f
cw_fine6 fine6 vss 4f
cw_settle settle vss 4f
cw_vlow vlow vss 4f
cw_vhigh vhigh vss 4f
.ends cuylo_analog
