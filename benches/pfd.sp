* Detector reset delay and dead zone
.option reltol=1e-4 chgtol=1e-17

vdd vdd 0 {vdd}

* Bias stand-in
* The V/R reference is copied from the current of a res_high_po sample with
* half the supply across it, so icp_ref follows VDD/R as the bias block's does.
vhalf half 0 {vdd/2}
xrsense half sense 0 sky130_fd_pr__res_high_po w=0.35 l=86
vsense sense 0 0
fref pref 0 vsense 1
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpicp icp_ref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
iib pib 0 10u
xpib pib pib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpibo ib_cp pib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Clocks through 2 kOhm
* Feedback offsets by cycle: 0, 0, +10 ps, -10 ps, +200 ps, -200 ps.
vref refs 0 pulse(0 {vdd} 5n 80p 80p 9.92n 20n)
rref refs ref 2k
vfb fbs 0 pwl(0 0 5n 0 5.08n {vdd} 15n {vdd} 15.08n 0
+ 25n 0 25.08n {vdd} 35n {vdd} 35.08n 0
+ 45.01n 0 45.09n {vdd} 55.01n {vdd} 55.09n 0
+ 64.99n 0 65.07n {vdd} 74.99n {vdd} 75.07n 0
+ 85.2n 0 85.28n {vdd} 95.2n {vdd} 95.28n 0
+ 104.8n 0 104.88n {vdd} 114.8n {vdd} 114.88n 0)
rfb fbs fb 2k
vhold holds 0 pwl(0 {vdd} 1n {vdd} 1.08n 0)
rhold holds hold 2k

* Detector and pump at code 7
xpfd ref fb hold up upb dn dnb vdd 0 pfd
xcp up upb dn dnb hold vdd vdd vdd icp_ref ib_cp vctrl vdd 0 cp
vvctrl vctrl 0 0.85

* Window detector inputs
xwup 0 up wupo 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwupp vdd up wupo vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwdn 0 dn wdno 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwdnp vdd dn wdno vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.control
tran 5p 125n
let half = v(vdd)[0]/2
meas tran wup trig v(up) val=$&half rise=2 targ v(up) val=$&half fall=2
meas tran wdn trig v(dn) val=$&half rise=2 targ v(dn) val=$&half fall=2
meas tran wup10 trig v(up) val=$&half rise=3 targ v(up) val=$&half fall=3
meas tran wdn10 trig v(dn) val=$&half rise=3 targ v(dn) val=$&half fall=3
meas tran q0 integ i(vvctrl) from=20n to=40n
meas tran qp10 integ i(vvctrl) from=40n to=60n
meas tran qm10 integ i(vvctrl) from=60n to=80n
meas tran qp200 integ i(vvctrl) from=80n to=100n
meas tran qm200 integ i(vvctrl) from=100n to=120n
meas tran upxon find v(up) when v(up)=v(upb) cross=3
meas tran upxoff find v(up) when v(up)=v(upb) cross=4
meas tran dnxon find v(dn) when v(dn)=v(dnb) cross=3
meas tran dnxoff find v(dn) when v(dn)=v(dnb) cross=4
meas tran upr when v(up)=$&half rise=2
meas tran upf when v(up)=$&half fall=2
meas tran dnr when v(dn)=$&half rise=2
meas tran dnf when v(dn)=$&half fall=2
let lastrise = 0.5*(upr + dnr + abs(upr - dnr))
let firstfall = 0.5*(upf + dnf - abs(upf - dnf))
let reset_delay_ps = (firstfall - lastrise)*1e12
let width_step_ps = ((wup10 - wdn10) - (wup - wdn))*1e12
let gain = (qp200 - qm200)/400e-12
let deadzone_gain = ((qp10 - qm10)/20e-12)/gain
let up_cross_low_v = 0.5*(upxon + upxoff + abs(upxon - upxoff))
let dn_cross_high_v = 0.5*(dnxon + dnxoff - abs(dnxon - dnxoff))
print reset_delay_ps width_step_ps deadzone_gain up_cross_low_v dn_cross_high_v
.endc
.end
