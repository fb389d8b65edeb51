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
* Feedback offsets by cycle: eight at 0, then +10 ps, -10 ps, +200 ps, -200 ps.
* The pump recovers from hold over about five cycles at ss and -40 C, so the
* measured cycles start at the eighth.
vref refs 0 pulse(0 {vdd} 5n 80p 80p 9.92n 20n)
rref refs ref 2k
vfb fbs 0 pwl(0 0 5n 0 5.08n {vdd} 15n {vdd} 15.08n 0
+ 25n 0 25.08n {vdd} 35n {vdd} 35.08n 0
+ 45n 0 45.08n {vdd} 55n {vdd} 55.08n 0
+ 65n 0 65.08n {vdd} 75n {vdd} 75.08n 0
+ 85n 0 85.08n {vdd} 95n {vdd} 95.08n 0
+ 105n 0 105.08n {vdd} 115n {vdd} 115.08n 0
+ 125n 0 125.08n {vdd} 135n {vdd} 135.08n 0
+ 145n 0 145.08n {vdd} 155n {vdd} 155.08n 0
+ 165.01n 0 165.09n {vdd} 175.01n {vdd} 175.09n 0
+ 184.99n 0 185.07n {vdd} 194.99n {vdd} 195.07n 0
+ 205.20n 0 205.28n {vdd} 215.20n {vdd} 215.28n 0
+ 224.80n 0 224.88n {vdd} 234.80n {vdd} 234.88n 0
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
tran 5p 245n
let half = v(vdd)[0]/2
meas tran wup trig v(up) val=$&half rise=8 targ v(up) val=$&half fall=8
meas tran wdn trig v(dn) val=$&half rise=8 targ v(dn) val=$&half fall=8
meas tran wup10 trig v(up) val=$&half rise=9 targ v(up) val=$&half fall=9
meas tran wdn10 trig v(dn) val=$&half rise=9 targ v(dn) val=$&half fall=9
meas tran q0 integ i(vvctrl) from=140n to=160n
meas tran qp10 integ i(vvctrl) from=160n to=180n
meas tran qm10 integ i(vvctrl) from=180n to=200n
meas tran qp200 integ i(vvctrl) from=200n to=220n
meas tran qm200 integ i(vvctrl) from=220n to=240n
meas tran upxon find v(up) when v(up)=v(upb) cross=15
meas tran upxoff find v(up) when v(up)=v(upb) cross=16
meas tran dnxon find v(dn) when v(dn)=v(dnb) cross=15
meas tran dnxoff find v(dn) when v(dn)=v(dnb) cross=16
meas tran upr when v(up)=$&half rise=8
meas tran upf when v(up)=$&half fall=8
meas tran dnr when v(dn)=$&half rise=8
meas tran dnf when v(dn)=$&half fall=8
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
