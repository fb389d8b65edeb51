* Control voltage monitor testbench
* Gear integration, because trap rings on the vctrl source current for microseconds and the
* leakage is read from that current.
.option reltol=1e-4 chgtol=1e-18 abstol=1e-15 method=gear

* vctrl waypoints at 1.8 V, scaled with the supply
.param s={vdd/1.8}
.param vstart={0.50*s} vlo1={0.625*s} vlo2={0.675*s} vhi1={1.025*s} vhi2={1.075*s}
.param vmid={0.85*s} vtop={1.20*s}

* power the block through its own sense source
vsupply vdd 0 {vdd}
vsense vdd vdd_mon 0

* enable from 1 us to 136 us
ven en_source 0 pwl(0 0 1u 0 1.08u {vdd} 136u {vdd} 136.08u 0)
ren en_source en 2k

* drive vctrl as the loop filter does, through C2 and a source resistance
* Each threshold is crossed at 2 mV/us in both directions, between holds at 0.50, 1.20
* and 0.85 V (at 1.8 V), with en high and then low. vmon_post.py holds the same schedule.
vramp ramp 0 pwl(0 {vstart} 11u {vstart} 12u {vlo1} 37u {vlo2} 39u {vhi1} 64u {vhi2} 66u {vtop}
+ 70u {vtop} 72u {vhi2} 97u {vhi1} 99u {vmid} 103u {vmid} 105u {vlo2} 130u {vlo1} 132u {vstart}
+ 140u {vstart} 142u {vtop} 146u {vtop})
rramp ramp vctrl_net 2k
xc2 vctrl_net 0 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 ; C2 of the loop filter
vsctrl vctrl_net vctrl 0

xdut vctrl en vlow vhigh vdd_mon 0 vmon

* load each output with a synchroniser input (the D inverter of a dfrtp_1)
xsln syl vlow 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as in the cell
xslp syl vlow vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as in the cell
xshn syh vhigh 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as in the cell
xshp syh vhigh vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as in the cell

* estimated wire loads
cw_vctrl vctrl 0 4f
cw_vlow vlow 0 10f
cw_vhigh vhigh 0 10f
cw_en en 0 5f
cw_syl syl 0 1f
cw_syh syh 0 1f

.control
set num_threads=1

* print times in full, so that the stiff steps around each edge stay in order
set numdgt=15
tran 10n 146u 0 40n
wrdata vmon_tran.txt v(vctrl) v(en) v(vlow) v(vhigh) i(vsctrl) i(vsense)
.endc
.end
